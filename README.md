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
SystemVerilog synthesised to the kit's standard cells.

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
signoff/lowpass.toml`) in a clean clone of commit 4987f80, at tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, high passives) and ff_hot (ff, 1.98 V,
85 C, low passives). The sequencer's bench, its flow and the model rows are
not built yet. `signoff/pending` lists every row that is not met or not yet
measured.

| Row | Limit (specification) | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Gain at 1 kHz below DC gain | -6.5 to -5.5 dB | -5.83 dB | -5.96 dB | -5.78 dB | `response` |
| Output at 4 kHz below DC gain | at least 44 dB, tt | 48.48 dB | 48.49 dB | 48.49 dB | `response` |
| DC gain, 8 mismatch samples | -0.3 to +0.3 dB, tt | +0.009 to +0.071 dB | not run | not run | `dcgain` |
| Wake-up, cases 1 and 2 | at most 20 cycles | 5 / 6 cycles | 5 / 7 cycles | 5 / 6 cycles | `wake` |
| Wake-up, case 3 (2 ms supply ramp) | at most 20 cycles | 4 cycles | 4 cycles | 4 cycles | `wake` |
| Wake-up, case 1, 4 mismatch samples (own row) | at most 20 cycles | 10, 45, 27, 5 cycles (not met) | not run | not run | `wake` |
| Amplifier DC gain, worst position | at least 60 dB | 80.6 dB | 82.2 dB | 76.8 dB | `loop` |
| Amplifier phase margin, worst position | at least 60 deg | 79.1 deg | 83.3 deg | 75.4 deg | `loop` |
| CMFB phase margin, worst position | at least 60 deg | 94.0 deg | 96.7 deg | 90.4 deg | `loop` |
| Bias settling, worst of four cases | at most 10 us | 1.06 us | 1.19 us | 0.96 us | `startup` |
| Supply current, enabled | at most 80 uA, tt | 67.2 uA | 45.2 uA | 92.4 uA | `power` |
| Supply current, powered down, clock held high or low | at most 0.5 uA | 0.0017 uA | 0.0012 uA | 0.058 uA | `power` |
| THD at 200 Hz, model | at most -60 dB | not built | | | `model` |
| Model against transistors at 1 kHz | at most 0.2 dB | not built | | | `agreement` |
| Output noise, 20 Hz to 20 kHz (stretch) | at most 200 uVrms | not built | | | `noise` |
| Wake-up in at most 10 cycles (stretch) | at most 10 cycles | 5 / 6 cycles | 5 / 7 cycles | 5 / 6 cycles | `wake` |


## 3. Set-Up

Two commands do all set-up on a fresh machine of the project's kind, from the
repository's root:

| Command | What it does |
|---|---|
| `make` | builds the sequencer netlist and the capacitor arrays, then simulates the whole channel at tt (`response` bench) and prints its figures |
| `make check` | creates `.venv` with the Python packages, builds everything, runs the tests and then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

The long runs outside CI are make targets, and their results are recorded in
the design notes:

| Command | What it runs |
|---|---|
| `make crossings` | `loop`, `startup`, `wake` and `response` at the five crossings of the specification's ranges |
| `make mismatch-corners` | `dcgain` (DC gain and wake-up on eight mismatch samples) at ss_cold and ff_hot |
| `make slow-clock` | the wake sequence with an 8 ns clock edge at tt, ss_cold and ff_hot |

`JOBS` sets how many simulations run at once (4 by default), each on one
thread.

The project needs `signoff`, the sign-off command installed on the machine,
which judges the benches and prints a verdict on its last line. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`. The other tools are those of the machine image:
ngspice 45, Yosys with `read_slang`, Icarus Verilog, and the sky130A kit under
`$PDK_ROOT`. Python packages come from PyPI (`requirements.txt`), and all of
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
| `signoff/` | sign-off configuration, the copied limits, the pending list |
| `doc/` | datasheet, design review, design notes |

## 5. Simulation Cost

A whole-channel transient at tt (1 ms with a 1 kHz tone, ngspice 45, one
thread, `trtol=1`, nothing else running) took 636 s of analysis time, so about
10.6 CPU-minutes per simulated millisecond, with 32,667 time points over 60
clock periods (545 points a period). The same run with ngspice's default
`trtol` took 214 s but is not used, because the sequencer's flops then lose
state (Design Notes, section 2). With eight runs sharing the machine a
run takes about 40 % longer. The long benches set `minutes` from these
figures, and their simulated times are 2.8 ms (`response`), 2.0 ms for each of
eight samples (`dcgain`), 2.3 ms in each wake run (cases 1 and 2 together,
case 3, and case 1 alone on four mismatch samples) and 1.5 ms (`power`).

The whole of `.ci/run` in a clean clone of commit 4987f80, with an empty HOME
on this 8-core machine, took 4509 s (75 minutes), over the specification's
30-minute aim. Each wake run on a mismatch sample took about 35 CPU-minutes
when run by `signoff sim` with eight runs sharing the machine.
