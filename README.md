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

The table below gives each row of the specification with its figures. They
come from `.ci/run` (`signoff run signoff/lowpass.toml`) in a clean clone of
commit effa596 unless a row names another run, simulated in ngspice with the
kit's models at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high passives)
and ff_hot (ff, 1.98 V, 85 C, low passives), with 2 pF from each output to
ground, the largest load that the datasheet allows (Operating Conditions,
section 3). The six amplifiers are simulated as extracted from their drawn
layout (Magic, capacitance only); every other block is its schematic, so the
sign-off reports the channel rows as met on the schematic. The sequencer's
bench and its flow are not built yet. `signoff/pending` lists every row that
is not met or not yet measured.

| Row | Limit (specification) | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Gain at 1 kHz below DC gain | -6.5 to -5.5 dB | -5.98 dB | -5.97 dB | -5.98 dB | `response` |
| Output at 4 kHz below DC gain | at least 44 dB, tt | 48.66 dB | not judged | not judged | `response` |
| DC gain, 8 mismatch samples | -0.3 to +0.3 dB, tt | -0.033 to +0.047 dB | not run | not run | `dcgain` |
| Wake-up, cases 1 and 2 | at most 20 cycles | 6 / 7 cycles | 7 / 8 cycles | 7 / 8 cycles | `wake` |
| Wake-up, case 3 (2 ms supply ramp), CI of 6aefa52 | at most 20 cycles | 4 cycles | 4 cycles | 5 cycles | `make wake-ramp` |
| Wake-up, case 1, 8 mismatch samples (own row) | at most 20 cycles | 10 to more than 24 cycles, 5 of 8 samples over (not met) | not run | not run | `dcgain` |
| Ready after the output settles, cases 1 and 2 (own row) | margin at least 0 | 3 / 3 cycles | 2 / 2 cycles | 2 / 2 cycles | `wake` |
| Ready after the output settles, 8 mismatch samples (own row) | margin at least 0 | -14.5 to -1 cycles, 8 of 8 samples below (not met) | not run | not run | `dcgain` |
| Amplifier DC gain, worst position | at least 60 dB | 78.9 dB | 80.5 dB | 74.5 dB | `loop` |
| Amplifier phase margin, worst position | at least 60 deg | 80.4 deg | 84.1 deg | 77.0 deg | `loop` |
| CMFB phase margin, worst position | at least 60 deg | 94.6 deg | 96.2 deg | 91.4 deg | `loop` |
| Bias settling, worst of four cases | at most 10 us | 1.06 us | 1.19 us | 0.96 us | `startup` |
| Supply current, enabled | at most 80 uA, tt | 67.7 uA | not judged | not judged | `power` |
| Supply current, powered down, clock held high or low | at most 0.5 uA | 0.0018 uA | 0.0013 uA | 0.058 uA | `power` |
| Sequence faults: restarts, falls of `ready`, clock periods without `gclk` (own rows) | at most 0 | 0 in `response`, `wake`, `power`; 0 in each of 8 `dcgain` samples | 0 in `response`, `wake`, `power` | 0 in `response`, `wake`, `power` | all channel benches |
| THD at 200 Hz, model | at most -60 dB | -100.5 dB | -104.5 dB | -83.3 dB | `model` |
| Model against transistors at 1 kHz | at most 0.2 dB | 0.046 dB | 0.050 dB | 0.038 dB | `agreement` |
| Output noise, 20 Hz to 20 kHz, estimate (stretch) | at most 200 uVrms | 394 uVrms (not met) | 337 uVrms (not met) | 450 uVrms (not met) | `noise` |
| Wake-up in at most 10 cycles (stretch) | at most 10 cycles | 6 / 7 cycles | 7 / 8 cycles | 7 / 8 cycles | `wake` |
| Amplifier area, drawn | none | 7205 um2 (131 x 55 um) | | | `signoff run signoff/amp.toml` |
| Amplifier wiring capacitance, extracted, all nets / each output | none | 589 fF / 98.0 and 96.8 fF | | | Magic extraction |
| Amplifier systematic offset, extracted, no mismatch | none; target at most 550 uV, a tenth of the 5.5 mV random sigma (Design Notes 18.3) | 0.0023 uV | 0.0033 uV | 0.0043 uV | `amp_offset`, outside CI |

The output offset over the eight mismatch samples is -36.8 to +23.3 mV at
tt (same run). The extracted netlist has other devices than the schematic
(the drivers as four fingers, the input pair as two units a side), so its
eight samples are other dies than those of earlier runs. The supply
current at ss_cold and ff_hot, 46.8 and 92.8 uA, is printed by the same run
and not judged.

The next table sets the schematic beside the extracted amplifier at every
corner. Both columns are from commit c597fea: the extracted one is the
clean-clone run above, the schematic one `signoff sim
signoff/lowpass.toml response wake power loop --corner tt,ss_cold,ff_hot
--schematic`, run outside CI on the same commit (the schematics carry no
wire loads since this commit). Its gain rows were read with the window fit
that Design Notes section 20.1 replaced, which reads the gain at 1 kHz
about 0.02 dB high and the rejection at 4 kHz about 0.18 dB low.

| Figure | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|
| Amplifier DC gain, worst position | 80.6 dB | 78.9 dB | 82.2 dB | 80.5 dB | 76.8 dB | 74.5 dB |
| Amplifier phase margin, worst position | 79.2 deg | 80.4 deg | 83.4 deg | 84.1 deg | 75.5 deg | 77.0 deg |
| CMFB phase margin, worst position | 94.2 deg | 94.6 deg | 96.9 deg | 96.2 deg | 90.6 deg | 91.4 deg |
| Gain at 1 kHz below DC gain | -5.981 dB | -5.965 dB | -5.991 dB | -5.945 dB | -5.984 dB | -5.959 dB |
| Output at 4 kHz below DC gain | 48.26 dB | 48.49 dB | 48.52 dB | 48.50 dB | 48.50 dB | 48.58 dB |
| Wake-up, cases 1 / 2 | 5 / 6 cycles | 6 / 7 cycles | 6 / 8 cycles | 7 / 8 cycles | 4 / 5 cycles | 7 / 8 cycles |
| Wake-up, case 3 | 4 cycles | 4 cycles | 3 cycles | 4 cycles | 4 cycles | 5 cycles |
| Ready margin, cases 1 / 2 | 4 / 4 cycles | 3 / 3 cycles | 3 / 2 cycles | 2 / 2 cycles | 5 / 5 cycles | 2 / 2 cycles |
| Supply current, enabled | 67.6 uA | 67.7 uA | 46.8 uA | 46.8 uA | 92.7 uA | 92.8 uA |

The drawn drivers and input pair lower the DC gain by 1.7 to 2.3 dB (the
kit's models are binned by finger width), and the extracted wiring on the
CMFB's capacitor plates and on `cmc` lengthens the output common mode's
settling after the integrators' release, which adds one to three cycles to
the wake-up (Design Notes section 18.2). Every row stays met.

The model rows and the noise estimate come from the same run (Design Notes
section 19). The real-number model takes its amplifier and switch parameters
from block simulations at each corner. It meets the distortion row, but it
reads far less distortion than the transistors at every corner (Design Notes
section 19.2), so it misses the mechanism that makes the transistors'
distortion (`model_distortion` in `signoff/pending`). On the gain at 1 kHz
it agrees with the transistors within 0.050 dB at every corner. The noise is
an estimate from `.noise` and kT/C, carried to the output by the charge
equations, and the amplifiers make most of it.

In transistors, outside CI, the distortion of a full-scale 200 Hz tone (1 V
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
are in the design notes (sections 11 and 12). Every distortion figure
above is from the schematic; none was run on the extracted amplifier.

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
| `make wake-ramp` | case 3 of `wake`, a 2 ms supply ramp with `en` already high, at `RAMP_CORNERS` (tt, ss_cold and ff_hot by default); prints the cycles from the end of the ramp until the output settles, against the wake limit of 20 cycles |
| `make mismatch-corners` | `dcgain` (DC gain and wake-up on eight mismatch samples) at ss_cold and ff_hot |
| `make slow-clock` | the wake sequence with an 8 ns clock edge at tt, ss_cold and ff_hot |
| `make tone-long` | the channel (sequencer as RTL) with a full-scale 200 Hz tone at `TONE_CORNERS` (tt, ss_cold, ff_hot and ff, 1.98 V, 27 C by default), for `RECORD` (12.2 ms by default) at the distortion accuracy (`trtol=1`, `reltol=3e-4`); prints the sequence restarts, the distortion fitted over the record from 0.5 ms after the wake-up, and that of each one-period window from 2.5 ms after it, where the record holds one (from 7.7 ms) |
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
| `model/` | real-number SystemVerilog model of the channel |
| `hogback/` | charge-level section model, capacitor array generator, measurements, block characterisations of the model bench, noise estimate |
| `tests/` | Python and Icarus tests, planted faults |
| `layout/` | Magic script of the amplifier, layout picture script |
| `signoff/` | sign-off configurations of the channel and of the drawn amplifier, the copied limits, the pending list |
| `doc/` | datasheet, design review, design notes |

## 5. Simulation Cost

`response` and `dcgain` run the sequencer's RTL in Icarus through ngspice's
`d_cosim`, with the kit's output buffers as transistors; `wake`, `power`,
`startup` and the planted fault run the whole transistor sequencer with a
breakpoint guide at each clock edge while the clock runs, `xmu=0.25` and
`chgtol=1e-16` (Design Notes, sections 2, 8, 15 and 17). Every channel
bench runs with ngspice's default truncation-error tolerance and a 500 ns
maximum step, and simulates the six amplifiers as extracted. The table
gives each bench of the clean-clone run of commit effa596
(`CI=true HOME=$(mktemp -d) bash .ci/run` on this 8-core machine, with one
run of `make wake-ramp` beside it for its first 69 minutes): its simulated
time, its runs and the minutes of those runs, from each run's deck to the
last file of its folder. Each run is one ngspice process on one thread, so
its minutes are its CPU-minutes.

| Bench | Simulated time a run | Runs | Minutes, all runs | Minutes a run |
|---|---|---|---|---|
| `response` (RTL sequencer) | 2.2 ms | 3 | 104.3 | 33.3 to 37.6 |
| `dcgain` (RTL sequencer) | 2.45 ms | 8 | 297.1 | 33.3 to 38.7 |
| `wake` (cases 1 and 2) | 1.85 ms | 3 | 124.0 | 39.6 to 42.9 |
| `power` | 1.0 ms | 3 | 54.2 | 16.5 to 19.2 |
| `loop` | AC | 3 | 2.0 | 0.6 to 0.8 |
| `startup` | 0.1 ms | 3 | 0.3 | 0.1 |
| `model` (five block decks and the model) | DC, AC, 6 us step, 17 levels of two periods (three decks) | 3 | 9.0 | 2.4 to 3.3 |
| `agreement` (the `response` deck, then the block decks and the model) | 2.2 ms | 3 | 87.7 | 26.0 to 33.6 |
| `noise` (eleven `.noise` runs) | `.noise` | 3 | 0.3 | 0.1 |
| planted fault (`startup`) | 0.1 ms | one a corner | 7 s in all | |
| `signoff/amp.toml` (extraction, DRC, LVS, `loop`, planted layout fault) | AC | 3 | about 0.6 | |

The benches took 679 CPU-minutes in all, and `.ci/run` took 6270 s (105
minutes) on eight cores, against the CI machine's limit of 7200 s.
`signoff` starts the runs in the order of the specification's rows, so the
three `agreement` runs start about 68 minutes into the check, after
`dcgain`, `wake` and `power` have freed their cores, and end it. Case 3 of
`wake` (2.3 ms, 44 to 51 minutes a corner) runs outside CI as `make
wake-ramp`. On this machine the run of commit 6aefa52, with case 3 in CI
and a 2.8 ms record in `response` and `agreement`, took 7136 s and 755
CPU-minutes, and the same commit's run on the project's CI machine was
stopped at its 7200 s limit (Design Notes section 20). The run of commit
2023826, whose fit ended the record at 1.5 ms, took 4776 s and 578
CPU-minutes, but that fit read a channel with shifted poles too close to
the ideal channel (Design Notes section 20.1). Each run takes 2.3 to 2.9
times as long as in the run of commit c597fea (3084 s, 288 CPU-minutes),
because the machine's cores now run slower: the circuit is that of
c597fea, and so are the decks at ngspice's default accuracy, and a 0.15 ms
`response` deck at tt took 115 s of one core alone and 123 to 127 s with
six copies beside it, so the load of the run is not the cause. The figures
miss the targets: the project's aim of 30 minutes on eight cores and the
150 CPU-minutes that a two-core machine with its 120-minute limit needs
(`ci_time` in `signoff/pending`). `dcgain`, whose eight mismatch samples
the specification's row asks for, takes nearly half. The extracted
amplifiers cost about 15 % more a time point than their schematics
(`response` at tt side by side, 623 s against 718 s, Design Notes section
18.5), with the same number of time points within 5 %.

Earlier records: the clean-clone run of 39a9298 pinned to two cores
(`taskset -c 0,1`) took 8240 s and 261 CPU-minutes (`response` 49.4,
`dcgain` 100.3, `wake` 94.6, `power` 16.1); the RTL sequencer had cut
`response` and `dcgain` from 221 to 150 minutes in 4296a42. Since then
`chgtol=1e-16` (1e2eb44) added time points to `wake` and `power` (15 to
45 % in section 15's windows), and the runs of 1e2eb44 to 4586bb6 shared
the machine with long records, so they measured no cost. Against 39a9298
(two cores, under another load), `wake` rose by 22 minutes and `power` by
2 in the run of c597fea, which holds both `chgtol` and the extraction; `response` and `dcgain` moved by less than 4 minutes.
