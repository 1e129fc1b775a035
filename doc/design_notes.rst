============
Design Notes
============

Each design failure met so far is listed below with its cause
and its fix.

1. Channel Output Read After ph1 Fell
=====================================

A first switch-level check of the section cascade, with ideal phase sources,
read -4.5 dB at 1 kHz instead of -6.02 dB. The phase sources were not tied to
the clock pin, so ph1 fell before the reading instant. Once ph1 opens, the
resampler's flip switch is open and its amplifier drifts open loop. The
phases were aligned to the clock as the phase generator makes them, and the
same check then read -6.020 dB against -6.021 dB from the charge model. The
output is valid only while ph1 is high, and every bench reads it just before
the falling edge of ``clk``.

2. Sequencer Stuck in Reset Inside the Channel
==============================================

The first 1 ms channel run at tt gave a zero output. The integrator reset
never released, because the kit's flops lost their state at clock edges.
Tightening ngspice's truncation-error tolerance from 7 to 1 (``trtol=1``)
made the sequence correct, at three times the cost of a channel run. A clock
buffer (``clkbuf_4``) was also added at the sequencer's clock input, so every
flop and the clock gate take one sharp edge.

The cause was found later by saving the state register in a 0.25 ms run of
wake case 1 at tt with the default ``trtol`` (hand bench derived from
``wake.sp``). The state went from SETTLE to PRESET correctly, then to SETTLE
instead of CLOSE, and then alternated between SETTLE and an unused code,
because ``state_0`` and ``state_2`` missed a stable 1 on their D inputs. The
clock buffer's output was solved in one step of 1.1 ns from 0 to 1.75 V and
then rang by 0.1 V from step to step, the trapezoidal rule's numerical
ringing. The kit's cell netlists carry no junction areas or wiring, so the
flops' internal nodes hold almost no charge and the truncation-error control
does not see them switch. The fault is numerical, so the fix is in the
benches' time steps and not in the circuit.

The runs below were made with that deck, each a separate ``signoff sim`` run.

.. list-table:: Sequence in the channel, 0.25 ms of wake case 1
   :header-rows: 1

   * - Setting
     - Clock edge
     - Corners
     - Sequence
   * - default ``trtol``
     - 2 ns
     - tt
     - wrong, never reaches ``ready``
   * - ``method=gear``
     - 2 ns, 8 ns
     - tt
     - wrong (``ready`` one cycle early, or at 125 us)
   * - ``chgtol=1e-16`` or ``1e-15``
     - 2 ns
     - tt
     - correct
   * - ``chgtol=1e-16`` or ``1e-15``
     - 8 ns
     - tt
     - wrong
   * - kit cells with layout parasitics (``parasitics = "c"``)
     - 8 ns
     - tt
     - not applied by ``signoff sim``, so not a fix here
   * - breakpoint guide, 16 a clock edge
     - 2 ns
     - tt, ss_cold, ff_hot
     - correct
   * - breakpoint guide, 16 a clock edge
     - 8 ns
     - tt, ss_cold, ff_hot
     - correct, ``make slow-clock``
   * - breakpoint guide, 32 a clock edge
     - 2 ns, 8 ns
     - tt
     - correct
   * - breakpoint guide, 8 from a quarter of the edge
     - 2 ns
     - ss_cold
     - wrong

The fix is a guide source in ``benches/fixture.inc`` that is connected to no
node of the channel and places a breakpoint every sixteenth of the clock edge
and 3 ns after it, on both edges. ngspice then steps at most 0.3 ns (2 ns
edge) or 0.7 ns (8 ns edge) while the cells switch, and the default ``trtol``
serves elsewhere. With it the sequence reaches every state at tt, ss_cold
and ff_hot with 2 ns and 8 ns clock edges at the bench's clock driver
(``make slow-clock``: preset from 2.35 to 3.35 cycles after ``en``, release at
4.35 and ``ready`` at 8.35 cycles at all three corners with the 8 ns edge).

3. Start-Up Measurement Reported Stale Figures
==============================================

With the start-up device disabled, the ``startup`` bench's settling search
found no crossing and ngspice kept the previous case's value. The bench now
reports the whole case window as the settling time whenever the final mirror
current lies outside 0.5 to 2 uA, and presets each search to its window.

4. Reset Residue With Mismatch
==============================

The first ``dcgain`` run with eight mismatch samples at tt read -0.75 dB in
one sample, and its fit left 1.1 mV of residual. In that sample the output
read -212 mV at the first ph1 after the integrators were released, with the
input at +0.1 V a side. The DC gain fit had taken the filter to start from
rest. The fit now carries eight more columns, the ideal channel's responses
to an impulse at each of the first ph1 ends after release, which span every
state the reset can leave. On the same eight waveforms the residual fell to
0.02 to 0.04 mV and the DC gain to within +0.01 to +0.07 dB.

During reset the amplifier inputs are tied to VCMI and its outputs are
shorted by a transmission gate, so the amplifier is open loop. Its offset
drives second-stage current through the shorting switch, and the drop is
stored on the integrating capacitors. The hand bench ``reset_drop`` holds one
integrator in reset with a 5 mV input offset and stores 2.65 mV at tt and
13.7 mV at ss_cold. The OTA now shorts its first-stage outputs while
``int_rst`` is high, so the second stage carries equal currents, and the
stored drop fell to 0.009 mV at tt and 0.16 mV at ss_cold.

5. Wake-Up Limited by Amplifier Offsets
=======================================

Case 1 of the ``wake`` bench was run on four fixed-seed mismatch samples at
tt, without the power-down, so that the final value is read more than 2 ms
after release (own row ``wake_mismatch``). Before the reset fix of note 4 the
samples took 48, 30, 64 and 61 cycles, and after it 10, 45, 27 and 5 cycles,
against 5 cycles without mismatch. The fix added a device, so the two runs
drew different mismatch and the samples are not paired.

The remaining error is not left by the reset. The hand bench ``ota_offset``
gives a 5.5 mV standard deviation of the OTA input offset over 30 samples at
tt. The offsets move the output's final value (twice the first integrator's
offset in each section, once each resampler's), and the filter reaches that
value only through its own poles, with a 225 us time constant. The charge
model with offsets (``python3 -m hogback.section``) gives, per volt of
offset, an output error 15 cycles after release of 1.62 (section 1 first
integrator), 0.74, 0.46, 0.32, 1.27 and 0 (section 2 resampler), or 2.26 in
quadrature. With 5.5 mV a side that is about 12 mV of deviation, against a
5 mV limit. Chopping every amplifier but the last resampler was tried in an
uncommitted variant of the same model, with each offset changing sign every
period. The second integrator's offset then reaches the output as a ripple at
half the clock rate, and only 56 % of 400 random draws met the limit, against
18 % without chopping. (The 400-draw runs of note 7 give 33 % without
chopping, at the measured sigma. The 18 % came from an uncommitted variant
and could not be reproduced.) Offset-compensated integrators, or amplifier
offsets below about 0.7 mV, are needed, so the row stays listed in
``signoff/pending`` with its best figure.

6. Corner Temperature Overridden by the Benches
===============================================

The first clean-clone sign-off run reported that the ``startup`` deck ran at
27 C at ss_cold. The ``loop`` and ``startup`` decks carried their own
``.temp 27``, which overrode the corner's temperature, so their ss_cold and
ff_hot figures had been measured at 27 C. Both lines were removed, and both
benches were run again at each corner's temperature. With that rerun the
planted start-up fault is caught at every corner (bias settling 19.5, 19.5
and 16.5 us at tt, ss_cold and ff_hot, limit 10 us), once the supply-good
measure of the bench presets its value when ``bias_ok`` never rises.

7. Wake-Up Fix for Amplifier Offsets
====================================

With the input at common mode, the channel output settles after release to a
value set by the six amplifier offsets. It gets there only through the
filter's own poles, because the reset leaves every integrating capacitor
empty, while the offset-settled state needs charge on them. The charge model
was run with 400 fixed-seed draws of the six offsets (``python3 -m
hogback.offsets``) to choose a fix. The figure of merit is the share of draws
whose output is within 5 mV of its final value 15 periods after release
(cycle 20).

The offset sigma was measured with copies of the ``ota_offset`` hand bench at
each corner (30 fixed seeds, the kit's ``_mm`` sections). The split at tt comes
from runs in which only one group of devices draws mismatch. The second table
row set uses the upper 95 % bound of a sigma taken from 30 samples (1.28 times
the largest corner figure), because 30 samples set sigma to about 13 %.

.. list-table:: OTA input offset, hand bench ``ota_offset``
   :header-rows: 1

   * - Corner
     - Sigma (mV)
     - Mean (mV)
   * - tt, 1.80 V, 27 C
     - 5.56
     - 0.95
   * - ss, 1.62 V, -40 C
     - 5.39
     - 1.14
   * - ff, 1.98 V, 85 C
     - 5.53
     - 1.25
   * - tt, input pair alone
     - 4.61
     - 1.13
   * - tt, first-stage loads alone
     - 2.38
     - 0.24
   * - tt, every other device
     - 0.03
     - 0.02

The input pair and its loads set the offset. The kit's matching constant for
pfet_01v8_lvt (10.9 mV um) gives 5.4 mV for the 4 um by 2 um pair alone.

7.1 Candidates
--------------

Every candidate was run at each corner's sigma and at the bound. The figures
below are from ``python3 -m hogback.offsets`` (corner sigma / bound). The
period columns count clock periods after release, and "all" is the last period
at which any draw is outside 5 mV. None of the candidates moves the model's
gain at 1 kHz (-6.021 dB) or its rejection at 4 kHz (48.68 dB), because each
one acts only on the offsets or only during the first periods.

.. list-table:: Wake figures of each candidate, 400 draws
   :header-rows: 1

   * - Candidate
     - Within 5 mV at 15 (%)
     - 99 % within at period
     - All within at period
     - Final offset sigma (mV)
   * - none
     - 32.8 to 34.2 / 24.5
     - 48 / 51
     - 51 / 54
     - 17.2 / 22.0
   * - (a) CDS on both first integrators
     - 43.0 to 44.5 / 35.5
     - 49 / 51
     - 50 / 52
     - 8.1 / 10.3
   * - (b) autozeroed resamplers
     - 33.5 to 34.2 / 28.0
     - 48 / 51
     - 51 / 54
     - 15.4 / 19.7
   * - (a) and (b)
     - 45.5 to 46.2 / 38.0
     - 49 / 51
     - 50 / 52
     - 0.00 / 0.00
   * - (c) pair and loads 40 times the area
     - 99 (by construction)
     - 15
     - not run
     - 2.7
   * - (e) reset to the settled state, exact
     - 100 / 100
     - 0 / 0
     - 0 / 0
     - 17.2 / 22.0
   * - (e) C2 charged to its settled value only
     - 34.2 to 35.2 / 28.0
     - 51 / 52
     - 52 / 54
     - 17.2 / 22.0
   * - (f) boost, k = 6 for M = 14 periods
     - 100 / 100
     - 11 / 14
     - 14 / 14
     - 17.2 / 22.0
   * - (f) and (b)
     - 100 / 100
     - 11 / 14
     - 14 / 14
     - 15.4 / 19.7

Chopping (d) was not run again. The earlier chopped variant of the model met
the limit in 56 % of draws.

Correlated double sampling needs a phase in which the amplifier is free. The
first integrator is busy in both phases (it integrates in ph2 and holds for
I12 in ph1), so it can be compensated without a change of transfer function
only if I12 is doubled into two capacitors that alternate every period, each
sampling the first integrator at the end of ph2 and dumping in the next ph2.
The second integrator has no free phase at all (charge amplifier in ph1,
integrator in ph2) and cannot be compensated. The resampler is free in ph2.
The model leaves each compensated offset at 1/A0 (80 dB), with no storage
capacitor. Compensation takes the offsets out of the final value, but the
state still has to move to a new balance through the same poles, so the wake
share barely changes.

The autozeroed resampler would run its input pair at the output common mode
(VCMO) instead of VCMI. At ss_cold (1.62 V, -40 C) the hand bench with the
inputs at VDD/2 leaves the tail 75 mV of VSD, against the 120 mV it needs to
stay saturated (325 mV at tt, 582 mV at ff_hot).

The exact settled state of a section with input u is v2 = 2 e1 - u on the
second integrator (S01 equals S21) and v1 = (S22 v2 - (alpha beta / (alpha +
beta) + I12 + S22) e2) / I12 on the first, where e1 and e2 are the
integrators' offsets. C2 alone can be charged to its share by a reset in which
the first amplifier has S01 to VCMI and S21 as feedback, but C1 needs a second
charge-redistribution step through I12 and S22 while the first amplifier sits
in unity feedback, and section 2 needs section 1's settled output during its
own reset. No single reset configuration reaches the state, and C2 alone gains
nothing.

The sigma for 99 % at 15 periods is 0.88 mV, 6.3 times below the measured
sigma. Larger pairs and loads therefore need about 40 times their area (about
65 times at the bound), some 1,300 um^2 an amplifier, and each input device
would carry about 1.8 pF of gate capacitance at the virtual ground, more than
C1.

7.2 Choice
----------

Only the boost (f) meets the limit at every corner's sigma and at the bound,
and it leaves the OTA unchanged. For the first M = 14 periods after release
every integrator input branch (S01, S21, N02, alpha, beta, I12 and S22)
carries k = 6 times its capacitance, so the poles run about six times faster.
The offset-settled state depends only on capacitor ratios, which the boost
keeps, so the state reached in the boost is the final one. Each of those
branches would get a second array of 5 times its units with its own
switches, parked with both plates on their references while ``boost`` is
low, and the sequencer would assert ``boost`` from the release for 14
periods, with ``ready`` at cycle 20.

The boost was not built. It adds about 142 units a side to section 1 and 284
to section 2, about 85 pF in all, more than twice the arrays' 37 pF, and
about 1,000 more devices, which would raise the cost of every channel run. The second amplifier's ph1 load grows by the same factor, so its
settling during the boost must be checked at ss_cold first. That is a change
of the plan, for its own design review, so ``wake_mismatch`` and
``ready_margin_mismatch`` stay in ``signoff/pending`` with the figures of the
transistor run (section 8).

The attempts so far are the reset that shorts the first-stage outputs (note
4, transistors), chopping (note 5, model) and the candidates above (model).

8. Simulation Cost and Accuracy
===============================

With the breakpoint guide of note 2 in every channel bench, ``trtol=1`` was
dropped and the default tolerance used. Most time points of a channel run
fall within 5 ns of a clock edge, where the phases switch and the guide
places its breakpoints (about 155 of 280 points a clock period in a
``response`` run with a 500 ns maximum step), so the maximum step of 100 ns
mattered little. It was
raised to 500 ns. The ``response`` deck was run at tt with each setting in
the same session, four runs sharing the machine (``signoff sim``, one thread
each).

.. list-table:: Setting against ``trtol=1``, bench ``response`` at tt
   :header-rows: 1

   * - Setting
     - gain_1k (dB)
     - reject_4k (dB)
     - CPU (s)
   * - ``trtol=1``, maximum step 100 ns (reference)
     - -5.8355
     - 48.507
     - 3287
   * - ``trtol=1``, maximum step 500 ns
     - -5.8384
     - 48.511
     - 2790
   * - default ``trtol``, maximum step 100 ns
     - -5.8549
     - 48.539
     - 1918
   * - default ``trtol``, maximum step 250 ns
     - -5.8547
     - 48.545
     - 1648
   * - default ``trtol``, maximum step 500 ns (chosen)
     - -5.860
     - 48.551
     - 1468

On the same deck (500 ns maximum step) the default tolerance moves the gain
at 1 kHz by 0.022 dB and the rejection at 4 kHz by 0.040 dB against
``trtol=1``, so both miss the 0.02 dB that was set for this comparison, the
rejection by 0.02 dB. Both
stay far inside their limits (-6.5 to -5.5 dB, at least 44 dB), and the
default tolerance costs about half the CPU time (1468 s against 2790 s), so
it was kept. The
wake counts of ``wake`` at tt with a 500 ns maximum step were 5 and 6 cycles
(cases 1 and 2) and 4 (case 3) with the default tolerance, as in the first
cut's sign-off run, and 5, 8 and 4 with ``trtol=1``. In the ``trtol=1`` run
of case 2, ``ready`` rose 10.95 cycles after the enable against 7.95 in the
default run and 8.35 in case 1, so that run's whole sequence started three
cycles late. ``bias_ok`` and the state register were not saved in these
runs, so the cause was not found, and the wake counts are not equal as was
asked of this comparison.

The benches' windows were also cut to what their figures need. ``power``
averages each state over its last 0.1 ms after 0.25 ms in it (1.0 ms in
all). ``wake`` reads case 1 until the power-down at 0.45 ms and case 2 until
1.85 ms. The mismatch samples of the wake case moved into ``dcgain``, whose
input sits at common mode for the first 0.45 ms, so one run of 2.45 ms gives
both the DC gain and the wake-up count of a sample, in place of 2.0 ms and
2.3 ms. The final value of that count is the offset that the DC gain fit
gives, and the count of a sample that has not settled by 0.45 ms is printed
as the window plus one cycle, a lower bound, with ``settled_in_window = 0``.
A first version held each input step for only 0.7 ms and fitted from 0.3 ms
on. Its DC gain moved from -0.08 to +0.02 dB on one sample as the start of
the fit moved from 0.3 to 0.8 ms, because 0.7 ms is about three time
constants of the filter and the fit could trade the gain against the
transient columns. The steps are now 1.1 ms and 0.9 ms long, as in the
first cut, and the fit starts 0.5 ms after the first step.

9. Gain at 1 kHz Above the Ideal
================================

The channel reads -5.83 dB at 1 kHz at tt against -6.02 dB from the charge
model. Both sections were run alone with the real bias, references and phase
generator, with 0.1 V DC and a 0.2 V, 1 kHz tone, and each section's gain
against its DC gain was compared with the charge model fed with the same input
samples (hand decks, not committed). The contributors are listed below.

.. list-table:: Contributors to the gain error at 1 kHz, tt
   :header-rows: 1

   * - Contributor
     - Error (dB)
     - Run
   * - capacitor ratios as the kit's cap_mim_m3_1 model builds them
     - +0.006
     - ngspice capacitance of a unit and each piece, then the model
   * - amplifier DC gain of 80 dB
     - -0.010
     - model
   * - charge of the C2 transmission gate, sections 1 and 2
     - +0.090, +0.042
     - sections with real amplifiers and switches; the model matches with
       3.0 fF/V a side (+0.089, +0.045)
   * - continuous input against a held staircase
     - -0.005
     - sections with both inputs
   * - filter not fully settled in the ``response`` window
     - +0.01 to +0.02
     - model with the bench's stimulus and window
   * - bottom-plate parasitic of beta, 6 fF
     - -0.003
     - model
   * - not explained
     - about +0.04
     -

The arrays realise the design ratios, so there is no ratio error to remove.
The error comes from the transmission gate that connects the bottom plate of
C2 to the second amplifier's output in ph2. C2's top plate never leaves the
virtual ground, so the channel charge that the gate leaves on the floating
plate when it opens depends on the output voltage and is kept by the charge
amplifier each cycle. It acts as an S22 about 3 fF smaller a side, 1.0 %
less damping in section 1 and 0.5 % in section 2. With ideal amplifiers and
only that gate ideal the error falls to -0.008 dB. The gate's channel charge
follows the process corner as the channel's figures do (-5.96 dB at ss_cold,
-5.78 dB at ff_hot). A half-size dummy gate on each C2 bottom plate, driven
on the opposite phase, is the fix to try when the channel is next changed.
The 0.5 dB window is met at every corner with this error.

10. Reference Levels Against Supply
===================================

``vref`` divides the supply, so VCMO is VDD/2 and VCMI is 5/18 of VDD: 0.45 V
at 1.62 V, 0.50 V at 1.8 V and 0.55 V at 1.98 V. The level is kept
ratiometric. A fixed 0.5 V needs a reference independent of the supply,
which the channel does not have (its bias is a beta multiplier), and the
ratio suits both ends of the supply. At 1.62 V the lower VCMI leaves the tail
of the PMOS input pair 50 mV more headroom than 0.5 V would (0.36 V of VSD at
ss_cold with 0.5 V, hand bench ``ota_op``), and the NMOS virtual-ground
switches keep the same overdrive share of the supply. The filter's transfer
depends on capacitor ratios alone, so neither level sets the gain. Both
levels are given against supply in the datasheet's operating conditions.

11. Crossings
=============

Each block's shortest bench was run once at the crossings of the
specification's ranges (``make crossings``, schematic, ``signoff sim`` with
four runs at once). The worst figure of each row at each crossing is given
below. The passives are those of the process corner except where the name
says otherwise.

.. list-table:: Crossing figures, schematic
   :header-rows: 1

   * - Row
     - ss, 1.62 V, 85 C
     - ff, 1.62 V, 85 C
     - ff, 1.98 V, -40 C
     - ss, 1.62 V, -40 C, low passives
     - ff, 1.98 V, 85 C, high passives
   * - Gain at 1 kHz (dB)
     - -5.878
     - -5.825
     - not measured
     - -5.690
     - -5.873
   * - Rejection at 4 kHz (dB)
     - 48.52
     - 48.21
     - not measured
     - 46.42
     - 48.55
   * - Wake-up, cases 1 and 2 (cycles)
     - 6
     - 6
     - 6
     - 8
     - 6
   * - Wake-up after a 2 ms supply ramp (cycles)
     - 16
     - 4
     - 4
     - 2
     - 4
   * - Ready margin (cycles)
     - 3
     - 3
     - 4
     - 1
     - 4
   * - Amplifier DC gain (dB)
     - 79.97
     - 76.16
     - 81.14
     - 82.25
     - 76.81
   * - Amplifier phase margin (deg)
     - 78.3
     - 75.1
     - 79.5
     - 76.3
     - 81.4
   * - CMFB phase margin (deg)
     - 94.6
     - 90.2
     - 93.0
     - 89.7
     - 97.0
   * - Bias settling (us)
     - 1.20
     - 1.02
     - 0.92
     - 1.00
     - 1.16

Every measured row holds at every crossing. The ``response`` run at ff,
1.98 V and -40 C had not finished after 90 minutes, the bench's time-out,
while the same bench took about 25 minutes at the other crossings, so the
gain at 1 kHz there is not measured and stays listed in ``signoff/pending``.
The ``wake`` run at that crossing finished, so the channel works there. The
slow supply ramp at ss, 1.62 V and 85 C settles 16 cycles after the end of
the ramp, against 4 at ss_cold, which is the least margin to the 20-cycle
limit found. Low passives at ss move the gain at 1 kHz to -5.69 dB, within
0.19 dB of the window's edge. Its cause was not analysed, and that crossing
is the first to check after any change of the switches or the arrays.

12. Mismatch Samples at ss_cold and ff_hot
==========================================

``make mismatch-corners`` ran ``dcgain`` on the eight fixed-seed mismatch
samples at ss_cold and ff_hot (schematic, ``signoff sim``, six runs at once,
beside the clean-clone CI run). Samples 5 to 8 at ff_hot were stopped before
they finished, to free the machine for CI, so ff_hot has four samples. The
figures of each finished run, read from its post output, are given below.
A wake-up count of 25 is the lower bound of a sample that had not settled
within the 0.45 ms common-mode window.

.. list-table:: DC gain and wake-up on mismatch samples, schematic
   :header-rows: 1

   * - Sample
     - ss_cold DC gain (dB)
     - ss_cold wake (cycles)
     - ss_cold ready margin
     - ff_hot DC gain (dB)
     - ff_hot wake (cycles)
     - ff_hot ready margin
   * - 1
     - reset itself
     -
     -
     - +0.003
     - 11
     - -2
   * - 2
     - +0.007
     - 25
     - -15.5
     - +0.002
     - 25
     - -14.5
   * - 3
     - +0.016
     - 25
     - -14.5
     - +0.017
     - 25
     - -14.5
   * - 4
     - -0.017
     - 5
     - 4
     - +0.022
     - 7
     - 2
   * - 5
     - reset itself
     -
     -
     - stopped
     -
     -
   * - 6
     - reset itself
     -
     -
     - stopped
     -
     -
   * - 7
     - +0.027
     - 25
     - -14.5
     - stopped
     -
     -
   * - 8
     - -0.012
     - 9
     - 0
     - stopped
     -
     -

The DC gain holds in every measured sample. The wake-up misses as at tt,
from the amplifier offsets of note 7. In samples 1, 5 and 6 at ss_cold the
integrator reset rose again at 1.50, 1.63 and 1.67 ms, with ``en`` high and
the supply steady at 1.62 V, and the sequence ran again, so ``bias_ok`` fell
during operation. Its supply-good threshold is 1.57 V at ss_cold without
mismatch (bench ``startup``), 50 mV below the supply, and mismatch can take
it to the supply. The post refuses such a run, because it finds two
integrator releases. The cause was not analysed further, and it is listed in
``signoff/pending``.
