# Hogback-Crossover Lowpass Channel

Hogback-Crossover is the lowpass channel of a switched-capacitor band-split
network for a microcontroller's audio front end, in SKY130 at 1.8 V. It is a
fourth-order Linkwitz-Riley lowpass, -6 dB at 1 kHz and falling 24 dB per
octave, clocked at 60 kHz and fully differential. Two modified Fleischer-Laker
type-F biquads in cascade each carry a resampler, so input and output are both
valid in ph1 (``clk`` high). During power-down the integrating capacitors are
held in reset and the common-mode feedback capacitors keep their operating
charge, so the channel wakes in a few clock cycles. Every block is
hand-written SPICE at transistor level, and the wake-up sequencer is
SystemVerilog synthesised to the kit's standard cells. The amplifier with
its common-mode feedback (``AMP``) is drawn in Magic from the kit's device
generators, and the channel benches simulate its six instances as
extracted.

## 1. Block Diagram

The channel is built as shown below. Leaf blocks are in capitals.

```
            +------------------------------- channel -------------------------------+
 inp, inn ->| section1: AMP int1, AMP int2, CAPARRAY1, AMP resampler, TGATE, VGSW    |
            |     |                                                                  |
            |     v                                                                  |
            | section2: AMP int1, AMP int2, CAPARRAY2, AMP resampler, TGATE, VGSW    |-> outp, outn
 clk ------>| SEQUENCER --gclk--> PHASEGEN --> ph1, ph1e, ph2, ph2e and complements  |
 en ------->|   ^ bias_ok    int_rst, cmfb_preset, cmfb_hold, bias_en                |-> ready
            |   +--- BIAS (beta multiplier, start-up, bias_ok)    VREF (vcmi, vcmo)  |
            +-----------------------------------------------------------------------+
```

## 2. Results

The table below gives each row of the specification with its figures. Every
transistor figure comes from the schematic (no block is drawn yet), simulated
in ngspice with the kit's models by `.ci/run` (`signoff run
signoff/lowpass.toml`) in a clean clone of commit 4586bb6, at tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, high passives) and ff_hot (ff, 1.98 V,
85 C, low passives). The sequencer's bench, its flow and the model rows are
not built yet. `signoff/pending` lists every row that is not met or not yet
measured.

| Row | Limit (specification) | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Gain at 1 kHz below DC gain | -6.5 to -5.5 dB | -6.01 dB | -5.98 dB | -6.00 dB | `response` |
| Output at 4 kHz below DC gain | at least 44 dB, tt | 48.53 dB | not judged | not judged | `response` |
| DC gain, 8 mismatch samples | -0.3 to +0.3 dB, tt | -0.037 to +0.042 dB | not run | not run | `dcgain` |
| Wake-up, cases 1 and 2 | at most 20 cycles | 5 / 6 cycles | 7 / 8 cycles | 5 / 6 cycles | `wake` |
| Wake-up, case 3 (2 ms supply ramp, own row) | at most 20 cycles | 4 cycles | 3 cycles | 4 cycles | `wake` |
| Wake-up, case 1, 8 mismatch samples (own row) | at most 20 cycles | 5 to more than 24 cycles, 6 of 8 samples over (not met) | not run | not run | `dcgain` |
| Ready after the output settles, cases 1 and 2 (own row) | margin at least 0 | 4 / 4 cycles | 2 / 2 cycles | 4 / 4 cycles | `wake` |
| Ready after the output settles, 8 mismatch samples (own row) | margin at least 0 | -14.5 to +4 cycles, 6 of 8 samples below (not met) | not run | not run | `dcgain` |
| Amplifier DC gain, worst position | at least 60 dB | 80.6 dB | 82.2 dB | 76.8 dB | `loop` |
| Amplifier phase margin, worst position | at least 60 deg | 79.1 deg | 83.3 deg | 75.4 deg | `loop` |
| CMFB phase margin, worst position | at least 60 deg | 94.0 deg | 96.7 deg | 90.4 deg | `loop` |
| Bias settling, worst of four cases | at most 10 us | 1.06 us | 1.19 us | 0.96 us | `startup` |
| Supply current, enabled | at most 80 uA, tt | 67.6 uA | not judged | not judged | `power` |
| Supply current, powered down, clock held high or low | at most 0.5 uA | 0.0017 uA | 0.0013 uA | 0.058 uA | `power` |
| Sequence faults: restarts, falls of `ready`, clock periods without `gclk` (own rows) | at most 0 | 0 in `response`, `wake`, `power`; 0 in each of 8 `dcgain` samples | 0 in `response`, `wake`, `power` | 0 in `response`, `wake`, `power` | all channel benches |
| THD at 200 Hz, model | at most -60 dB | not built | | | `model` |
| Model against transistors at 1 kHz | at most 0.2 dB | not built | | | `agreement` |
| Output noise, 20 Hz to 20 kHz (stretch) | at most 200 uVrms | not built | | | `noise` |
| Wake-up in at most 10 cycles (stretch) | at most 10 cycles | 5 / 6 cycles | 7 / 8 cycles | 5 / 6 cycles | `wake` |

The output offset over the eight mismatch samples is -11.6 to +28.5 mV at tt
(same run). The dummy gates of commit 4586bb6 draw their own mismatch, so its
eight samples need not be the dies of earlier runs. The `loop` and `startup` rows read the same worst figures as in
the run of 39a9298, and neither their blocks nor their decks changed; their
per-corner figures above are from that run. That clean-clone run (3140 s)
shared the machine with two long section records and, for its first half,
three channel records, so its time is no cost record (section 5).

The specification judges distortion on the model, which is not built. In
transistors, outside CI, the distortion of a full-scale 200 Hz tone (1 V
peak-to-peak differential) is set by the switches' channel charge (Design
Notes sections 16 and 17). With the narrow top-plate switches of commit
e1d9a91, section 1 with section 2 as its load reads -70.1 dB at ss_cold at
section 2's output (`make section-tone RECORD=6.2m ACCURACY=1`, fitted
distortion, schematic), against -57.0 dB before. With the dummy gates on C2's bottom plates as well
(commit 4586bb6) the same bench reads -80.5 dB at ss_cold, -60.8 dB at tt
and -65.1 dB at ff_hot; the bench was not run at tt and ff_hot without the
dummy gates, so their effect at those corners is not known. The channel was recorded with `make tone-long`
(6.2 ms, fitted) only on commit e1d9a91, before the dummy gates: -65.4 dB at
ss_cold, -63.0 dB at tt and -70.2 dB at ff_hot, against -54.9, -62.1 and
-66.3 dB in a channel run of commit 4cc8128. The channel's records of
4586bb6 have not been run (`tone_distortion` in `signoff/pending`). The
crossings of the supply, temperature and passive ranges, and the mismatch
samples at ss_cold and ff_hot, were run outside CI on earlier circuits and
are in the design notes (sections 11 and 12).

## 3. Set-Up

Two commands do all set-up on a fresh machine of the project's kind, from the
repository's root:

| Command | What it does |
|---|---|
| `make` | builds the sequencer netlist, the capacitor arrays and the amplifier layout, then simulates the whole channel at tt (`response` bench) and prints its figures |
| `make check` | creates `.venv` with the Python packages, builds everything, runs the tests and then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

The long runs outside CI are make targets, and their results are recorded in
the design notes:

| Command | What it runs |
|---|---|
| `make crossings` | `loop`, `startup`, `wake` and `response` at the five crossings of the specification's ranges |
| `make mismatch-corners` | `dcgain` (DC gain and wake-up on eight mismatch samples) at ss_cold and ff_hot |
| `make slow-clock` | the wake sequence with an 8 ns clock edge at tt, ss_cold and ff_hot |
| `make tone-long` | the channel (sequencer as RTL) with a full-scale 200 Hz tone at `TONE_CORNERS` (tt, ss_cold, ff_hot and ff, 1.98 V, 27 C by default), for `RECORD` (12.2 ms by default) at the distortion accuracy (`trtol=1`, `reltol=3e-4`); prints the sequence restarts and the distortion of each one-period window from 2.5 ms after the wake-up |
| `make section-tone` | the same tone through section 1 alone, loaded by section 2, with the controls from sources, at `SECTION_CORNERS` (ff_hot by default) and `ACCURACY` (0 ngspice's defaults, 1 the distortion accuracy, 2 the reference); prints the distortion of both sections' outputs window by window, the virtual grounds' common mode and the second integrator's input-pair headroom |
| `make tone-reference` | the channel's tone at ss_cold with `trtol=1` and `reltol=1e-4`, the reference that the other settings are checked against |

`JOBS` sets how many simulations run at once (4 by default), each on one
thread.

The project needs `signoff`, the sign-off command installed on the machine,
which judges the benches and prints a verdict on its last line. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`. The other tools are those of the machine image:
ngspice 45, Yosys with `read_slang`, Icarus Verilog, Magic (which draws the
amplifier in `make layout`, part of every build), and the sky130A kit under
`$PDK_ROOT`. `make layout-plot` redraws the layout picture of the datasheet
with KLayout's Python module (`PYTHON_EXE`). Python packages come from PyPI (`requirements.txt`), and all of
them are served.

## 4. Repository

The repository is laid out as follows.

| Path | Content |
|---|---|
| `spice/` | one block a file, with `section.spice` and `channel.spice` above them |
| `rtl/`, `flow/` | wake-up sequencer and its synthesis |
| `benches/` | ngspice decks of the sign-off benches and hand-run block benches |
| `hogback/` | charge-level section model, capacitor array generator, measurements |
| `tests/` | Python and Icarus tests, planted faults |
| `layout/` | Magic script of the amplifier, layout picture script |
| `signoff/` | sign-off configurations of the channel and of the drawn amplifier, the copied limits, the pending list |
| `doc/` | datasheet, design review, design notes |

## 5. Simulation Cost

`response` and `dcgain` run the sequencer's RTL in Icarus through ngspice's
`d_cosim`, with the kit's output buffers as transistors; `wake`, `power`,
`startup` and the planted fault run the whole transistor sequencer with a
breakpoint guide at each clock edge while the clock runs, and `xmu=0.25`
(Design Notes, sections 2, 8 and 15). Every channel bench runs with ngspice's
default truncation-error tolerance and a 500 ns maximum step. The table gives
each bench of the clean-clone run of commit 39a9298 pinned to two cores
(`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on this 8-core
machine, with other simulations on the other six cores): its
simulated time, its runs and the minutes of those runs, from each run's deck
to the last file of its folder. Each run is one ngspice process on one
thread, and two ran at a time, so its minutes are its CPU-minutes.

| Bench | Simulated time a run | Runs | Minutes, all runs | Minutes a run |
|---|---|---|---|---|
| `response` (RTL sequencer) | 2.8 ms | 3 | 49.4 | 14.5 to 19.2 |
| `dcgain` (RTL sequencer) | 2.45 ms | 8 | 100.3 | 11.0 to 13.4 |
| `wake` | 1.85 ms (cases 1, 2), 2.3 ms (case 3) | 6 | 94.6 | 10.5 to 13.3 (cases 1, 2), 18.9 to 20.1 (case 3) |
| `power` | 1.0 ms | 3 | 16.1 | 5.1 to 5.8 |
| `loop` | AC | 3 | 0.5 | 0.1 to 0.2 |
| `startup` | 0.1 ms | 3 | 0.3 | 0.1 |
| planted fault (`startup`) | 0.1 ms | one a corner | 8 s in all | |

The benches took about 261 CPU-minutes in all, against a target of 150, and
`.ci/run` took 8240 s (137 minutes) on two cores, against the target of 100
minutes and over the 120-minute limit of a two-core machine, so CI does not
yet land there (`ci_time` in `signoff/pending`). The clean-clone run of
4296a42 took 306 CPU-minutes: the RTL sequencer cut `response` and `dcgain`
from 221 to 150 minutes, while `wake` rose from 69 to 95 minutes, most of it
in case 3 (about 12 to 20 minutes a run), for a reason not yet analysed.

The refactor of commit 87c2ebe (one search for the integrator releases, the
same generated netlist) was then run once more as a clean clone on all eight
cores with nothing else running: `.ci/run` took 2370 s (40 minutes) against
the specification's 30-minute aim, the benches about 238 CPU-minutes, and
every row of the sign-off table (worst, least and greatest figure) came out
the same as in the two-core run.

Commit 58d05ce changed the sections (beta reset to the references, six
switches more a section) and the figures of the channel benches. Its
clean-clone run (`CI=true HOME=$(mktemp -d) bash .ci/run`, eight cores)
passed in 3440 s while five long simulations shared the machine, and that
of commit c88b6c9 (README, datasheet and pending rows only) in 4375 s with
the same figures in every row. Commit 8b16933 (N02's top-plate switch, two
switches more a section) passed its clean-clone run in 3542 s, with 258
CPU-minutes of user time in all, while three long section simulations
shared the machine. None of these is a cost record, and the table above, from 39a9298, has not been measured again; `ci_time` stays
open with the figures of 39a9298.

Commit 1e2eb44 sets `chgtol=1e-16` in the benches that run the transistor
sequencer (`wake`, `power`, the planted fault), which section 15 of the
design notes found to cost 15 to 45 % more time points there. Its
clean-clone run on eight cores passed in 3141 s while five long section and
channel records shared the machine (13 simulations on 8 cores at times),
and that of commit 4586bb6 (the dummy gates) in 3140 s beside two section
records and, for its first half, three channel records, so the added cost
was not measured. In the run of 4586bb6, from
each run's deck to its last file, `wake` took 122.5 minutes in all (18.5 to
22.2 a run), `power` 25.6, `dcgain` 119.3 and `response` 52.5, all inflated
by the sharing.
