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

The table below gives each row of the specification with the figure of the
last recorded run. All transistor figures come from the schematic (no block is
drawn yet), from `signoff sim signoff/lowpass.toml BENCH --corner tt` at tt
(1.8 V, 27 C) unless another corner is named. `signoff/pending` lists every
row that is not met or not yet measured.

RESULTS_TABLE

## 3. Set-Up

Two commands do all set-up on a fresh machine of the project's kind, from the
repository's root:

| Command | What it does |
|---|---|
| `make` | builds the sequencer netlist and the capacitor arrays, then simulates the whole channel at tt (`response` bench) and prints its figures |
| `make check` | creates `.venv` with the Python packages, builds everything, runs the tests and then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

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
eight samples (`dcgain`), 2.3 ms for two channels (`wake`) and 1.5 ms
(`power`).
