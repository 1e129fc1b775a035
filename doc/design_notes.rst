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

The fix is a guide source (now ``benches/guide.inc``) that is connected to no
node of the channel and places a breakpoint every sixteenth of the clock edge
and 3 ns after it, on both edges. ngspice then steps at most 0.3 ns (2 ns
edge) or 0.7 ns (8 ns edge) while the cells switch, and the default ``trtol``
serves elsewhere. With it the sequence reaches every state at tt, ss_cold
and ff_hot with 2 ns and 8 ns clock edges at the bench's clock driver
(``make slow-clock``: preset from 2.35 to 3.35 cycles after ``en``, release at
4.35 and ``ready`` at 8.35 cycles at all three corners with the 8 ns edge).

The boost counter of section 7 later lost counts in wake case 2. Its state
went from 7 to 11 on one edge, and ``ready`` never rose. A hand deck of the
sequencer alone with the bench's clock and guide (not committed) showed that
ngspice had placed only two time points within 8 ns of that clock edge, and
the same at 2 or 3 of about 110 edges per run. The clock source and the
guide each put their next breakpoint only when a time point lands on their
last one. Both sources put one at the start of every period, ngspice merges
breakpoints closer than its minimum, and the source whose breakpoint was
dropped then loses the rest of that edge. Setting that minimum to 1e-14 s
made it worse (20 edges lost), and a guide of 32 points a clock edge did not
help. The clock source now starts its edge 1 ns after the period start, off
every guide breakpoint, and the same deck then kept at least 87 time points
at every edge of the run and counted the boost correctly in both cases. The
delay was taken out with the boost in commit 4296a42 and has been put back in
``benches/fixture.inc``, because a merged breakpoint can cut the clock edge
of any flop in the sequencer, not only the boost counter's.

The ``dcgain`` runs on eight mismatch samples that followed, with the boost
in the channel, still restarted the sequence in one or two samples a run (one
of eight at tt with the first supply-good fix of section 14, two of eight
with the first cut's bias), 0.1 to 0.3 us after a clock edge, and a
``response`` run at tt read a fit residual of 0.75 mV rms, ten times its
usual size. A 0.36 ms rerun of one of those samples that saved the bias
block's nodes reset at the same instant with ``bias_ok`` at 1.80 V
throughout, and a rerun that also saved the sequencer's nodes did not reset
at all. The cause is numerical, in the kit's cell netlists, which carry
neither junction nor wiring capacitance. The sequencer's netlist was
therefore given an estimated wire load on every net, as routed logic would
have (1 fF plus 1 fF a pin, 14 fF on the reset line), and the first rerun no
longer reset. Sample 7 of the clean-clone CI run of commit 36faa2b still
restarted with these loads (section 13.3).

That first estimate was withdrawn with the boost in commit 4296a42. The wire
loads are back in the generated netlist with an estimate from wire length,
15 um plus 10 um for each pin on the net at 0.15 fF/um (met1 and met2 with
fringe). A one-pin net carries 3.75 fF and a two-pin net 5.25 fF. The
reruns above and the counter runs below were made with the first estimate.

With the wire loads, ``make slow-clock`` (8 ns clock edge) still found the
boost count wrong at ff_hot. The binary counter went from 4 to 0 on one edge,
stopped for three edges and started again, with 94 or more time points at
every edge, while tt and ss_cold were correct. The count was made a
seven-stage Johnson counter, held empty through the reset, whose stages take
the one before them directly, as the reset synchroniser's do, with a gate
only at the first stage and at ``boost_q``. It fills and empties once in the
14 periods after the release. With it ``make slow-clock`` gave the release
at 4.35 cycles, ``ready`` at 18.35 and the end of ``boost`` at 18.85 at tt,
ss_cold and ff_hot. The cause of the lost counts was not found. The Johnson
counter was withdrawn with the boost in commit 4296a42. In the clean-clone
CI run of commit 36faa2b the boost flop of a mismatch sample at tt still fell
before its count ended, so ``ready`` rose at 8.35 cycles (section 13.3).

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
   * - (g) boost of S01, S21, I12 and S22 only, k = 6 for M = 14 periods
     - 100 / 100
     - 11 / 14
     - 13 / 14
     - 17.2 / 22.0
   * - (h) C1 and C2 divided by 6 for 10 periods
     - 90.0 to 93.0 / 78.8
     - 48 / 52
     - 53 / 56
     - 17.2 / 22.0

Rows (g) and (h) come from the model of commit 36faa2b. Their options were
taken out of ``hogback.offsets`` with the boost in commit 4296a42, so the
model in the tree no longer prints them.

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

Only the boosts (f) and (g) meet the limit at every corner's sigma and at the
bound, and both leave the OTA unchanged. For the first M = 14 periods after
release a boost multiplies integrator input branches by k = 6, so the poles
run about six times faster. The offset-settled state depends only on
capacitor ratios, which the boost keeps, so the state reached in the boost
is the final one when every branch is boosted and nearly the final one
otherwise.

In the boost (f) every integrator input branch (S01, S21, N02, alpha, beta,
I12 and S22) carries k = 6 times its capacitance. Each of those branches
would get a second array of 5 times its units with its own switches, parked
with both plates on their references while ``boost`` is low, and the
sequencer would assert ``boost`` from the release for 14 periods, with
``ready`` at cycle 20.

The boost (f) was not built. It adds about 142 units a side to section 1 and
284 to section 2, about 85 pF in all, more than twice the arrays' 37 pF and
most of it in beta, and about 1,000 more devices, which would raise the cost
of every channel run. The second amplifier's ph1 load grows by the same
factor, so its settling during the boost must be checked at ss_cold first.
That is a change of the plan, for its own design review, so
``wake_mismatch`` and ``ready_margin_mismatch`` stay in ``signoff/pending``
with the figures of the transistor run (section 8).

Boosting only the four branches whose top plates are switched (g) leaves
alpha, beta and N02 alone. Their charge amplifier then settles the first
integrator about 0.28 e2 away from its final state, which the periods after
the boost remove. (g) needs 8.69 mV of sigma for 99 % (the worst period from
15 on), 1.6 times the measured sigma and 1.2 times the bound, and costs
23.9 pF.

Dividing the integrating capacitors (h) costs no capacitance, but the part
of C1 or C2 that is set aside must hold a charge while it is out of the
loop. Its plate can be held on VCMI but not on the amplifier's own virtual
ground, which sits at the offset, so it comes back with an error of (1 -
1/k) of the offset on each integrator. That error settles through the slow
poles again, and (h) needs 3.1 mV of sigma.

(g) was built after its own design review (Design Review, section 4). Each
boosted branch had a boost capacitor of five times its units with its own
four switches, driven by phases that ``boost`` gated. With ``boost`` low,
both plates sat on their references. The sequencer held ``boost`` high
through the reset and for 14 periods after the release, and ``ready`` rose
with the end of the count, 18.35 cycles after the enable. The boost ended by
opening switches only, which moves no charge but the switches' own channel
charge. The transistor figures are given in section 13.

The boost (g) was withdrawn in commit 4296a42, because its sequencer did not
run reliably. In the clean-clone CI run of commit 36faa2b the boost flop of
a mismatch sample at tt fell before its count ended, so ``ready`` rose at
8.35 cycles, and another sample restarted its sequence, so the DC gain row
was not measured on it.
The boost had also slowed the wake without mismatch from 5 to 8 or 9 cycles
and moved the rejection at 4 kHz from 48.55 to 50.3 dB for a reason not
found. Section 13.3 gives the figures of each run.

The attempts so far are the reset that shorts the first-stage outputs (note
4, transistors), chopping (note 5, model), the candidates above (model) and
the boost (g), in transistors and then withdrawn.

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

8.1 Sequencer RTL in the Analog Benches
---------------------------------------

A review of commit d4bb88c found that CI's benches took about 306
CPU-minutes, so CI on a two-core machine would need about 155 minutes
against its 120-minute limit, and that the transistor sequencer with the
breakpoint guide that serves its flops is about half the cost of a bench
whose figures are analog. ``response`` and ``dcgain`` therefore run the
sequencer's RTL in Icarus through ngspice's ``d_cosim``
(``benches/sequencer_rtl.inc``, ``channel_rtl``), with the kit's output
buffers kept as transistors, and without the guide. ``wake``, ``power``,
``startup`` and the planted fault keep the whole transistor sequencer. The
RTL is compiled from ``rtl/sequencer.sv`` with the kit's functional cell
models (``build/sequencer.vvp``, ``flow/sequencer.mk``). Once a circuit holds
an XSPICE device, ngspice cuts the truncation-error tolerance to 1 for the
whole circuit, which doubled the time points of the analog core, so the
include sets ``xtrtol=7``, the default that the other benches use.

The first full run (``response`` at tt, 2.8 ms) printed 23 ``time reversal
... in Icarus Shim VPI`` errors, so ``signoff`` refused it. ``d_cosim``
applies an output of the RTL at its time plus the model's ``delay``
parameter (1 ns by default). When ngspice's accepted step ends more than
``delay`` after that time, ``d_cosim`` cuts the step back, and if ngspice
then rejects the shortened step as well, ngspice's time falls behind
Icarus's, which cannot go back. The outputs come 3 to 5 ns after each clock
edge (the kit models' unit delays), and in a run with a 20 ns ``delay`` the
step that spanned them ended up to 14.5 ns after them. The same deck at tt
gave 23 errors with 1 ns, 17 with 5 ns and none with 20 ns. ``delay`` is set
to 100 ns, seven times the longest such step seen, so every output of the
RTL reaches the drivers 100 ns after its clock edge, against about 1 ns with
the transistor sequencer. That shifts every phase by 100 ns against the
clock pin and the input. The filter samples a continuous input, so the shift
moves no figure beyond the scatter below. ``response`` at tt, ss_cold and
ff_hot and ``dcgain`` on the eight samples at ss_cold and samples 1 and 2 at
tt then ran without an error (``signoff sim``, outside CI).

The figures below compare the decks at tt (``signoff sim ... response
--corner tt``, schematic, each a separate run, up to 17 runs sharing the
machine). The transistor deck is the ``response`` deck of commit 1a155b8
with the transistor sequencer and the guide. These runs came before the
wire loads between blocks and before ``xmu`` was lowered (section 15); the
transistor deck was not run again at a 490 ns maximum step, so the scatter
below is read from the RTL deck and from CI's transistor figures.

.. list-table:: ``response`` at tt, transistor sequencer against RTL
   :header-rows: 1

   * - Deck
     - gain_1k (dB)
     - reject_4k (dB)
     - dc_gain (dB)
     - Time points
   * - transistor sequencer, guide, maximum step 500 ns
     - -5.8698
     - 48.356
     - -0.0104
     - 53570
   * - RTL, ``delay`` 20 ns, maximum step 500 ns
     - -5.8395
     - 48.458
     - +0.0018
     - 28082
   * - RTL, ``delay`` 100 ns, maximum step 500 ns (chosen)
     - -5.9028
     - 48.602
     - -0.0038
     - 28329
   * - RTL, ``delay`` 100 ns, maximum step 490 ns
     - -5.8579
     - 48.351
     - -0.0152
     - 28530

The chosen deck differs from the transistor deck by 0.033 dB at 1 kHz and
0.25 dB at 4 kHz, and so misses the 0.02 dB asked for this comparison. The
same RTL deck moves by 0.045 dB and 0.25 dB when only its maximum step moves
from 500 to 490 ns, and the transistor deck moved from -5.860 and 48.551 dB
(clean-clone CI of commit 4296a42) to -5.870 and 48.356 dB with the
sequencer's wire loads and the clock source's 1 ns delay, neither of which
acts on the signal path. With the default truncation-error tolerance these
two figures therefore scatter by about 0.05 dB and 0.25 dB from one time-step
pattern to the next, more than the comparison's 0.02 dB, and the difference
between the decks lies within that scatter. Both figures stay far inside
their limits (-6.5 to -5.5 dB, at least 44 dB) in every run.

The DC gain on mismatch samples cannot be compared sample by sample. The
fixed-seed draws follow the netlist's devices, so taking the sequencer's 412
transistors out gives each sample other draws: sample 1 at tt has an output
offset of +5.0 mV with the transistor sequencer and +19.7 mV with the RTL,
sample 2 -19.6 mV and -12.4 mV. Their DC gains are -0.0415 and +0.0038 dB
against -0.0303 and +0.0017 dB, 0.011 and 0.002 dB apart, and every one lies
within 0.05 dB of 0 dB, inside the limit of 0.3 dB.

8.2 Guide Only While the Clock Runs
-----------------------------------

The guide of section 2 was a repeating source, so it kept placing sixteen
breakpoints at each clock edge through the power-down of ``power`` and of
wake case 2, where the clock is held and no flop switches. In ``power`` at tt the
0.69 ms with the clock held took 9453 of the run's 15225 time points, more
than the 0.31 ms in which the channel runs (5772), and in wake case 2 the
power-down took 13276 of 29540.
``benches/guide.inc`` is now a subcircuit of eight pulse sources with a
count of periods, which gives the same sixteen breakpoints a clock edge
after each edge, and each deck places one guide for each stretch in which
its clock runs. It also puts no breakpoint at the period start, where the
repeating source's corner met the stimulus sources' corners at whole
periods (0.45 ms and 1.45 ms in ``wake``).

.. list-table:: ``wake`` and ``power`` at tt, repeating guide against guides while the clock runs
   :header-rows: 1

   * - Bench
     - Figures, repeating guide
     - Figures, guides while the clock runs
     - Time points
   * - ``wake`` cases 1 and 2
     - 5 and 6 cycles, ready 8.35 and 0.01 cycles after the enable,
       one restart (below)
     - 5 and 6 cycles, ready 8.35 and 8.95 cycles, no restart
     - 29540 and 20117
   * - ``wake`` case 3
     - 4 cycles
     - 4 cycles
     - 35854 and 35168
   * - ``power``
     - 67.193 uA on, 0.0016277 and 0.001684 uA off
     - 67.193 uA on, 0.0016286 and 0.0016834 uA off
     - 15225 and 8579

The wake counts are equal. In the run with the repeating guide, the
integrator reset fell and ``ready`` rose at the enable of case 2
(1.4511 ms), with the clock held, and the reset rose again 11 ns later, so
the sequence ran once more and ``ready`` read 0.01 cycles. Section 15 gives
this and a like event in ``dcgain``.

8.3 A Shorter DC Gain Record
----------------------------

``dcgain`` is eight runs of 2.45 ms. A record of 1.55 ms with only the +D
step was tried offline on the RTL records of samples 1 and 2 at tt, by
fitting them cut at 1.55 ms or 1.35 ms and from 0.15, 0.25 or 0.35 ms on
(pre-step samples give the offset). The DC gain moved by 0.06 to 1.97 dB
from the full record's, because with one step the fit trades the gain
against the free-response columns, as the first version of section 8 did.

The two steps were then kept and only the tail after the -D step cut, on the
records of samples 1 to 3 at tt from the clean-clone CI run of commit
39a9298 (schematic, offline, ``hogback.post.dcgain`` on the record cut at 2.2, 2.0,
1.9, 1.8 or 1.7 ms, fitted from 0.95, 0.7 or 0.5 ms). At 2.2 ms the DC gain
moved by up to 0.14 dB from the full record's, at 2.0 ms by up to 1.74 dB,
and shorter records moved it further. Even the full record gives -0.025 to
+0.017 dB on these samples as the start of the fit moves from 0.95 to
0.5 ms, so the fit needs the whole tail after the -D step to part the gain
from the offset and the slow free responses. The record stays 2.45 ms.

8.4 The KLU Solver
------------------

ngspice here is built with the KLU sparse solver, but uses Sparse 1.3 by
default. The first 0.3 ms of CI's ``response`` deck at tt (RTL, 2893 time
points) took 102 s of CPU with Sparse 1.3; with ``.options klu`` the same
deck had used 215 s and not yet finished when it was stopped (``ngspice
-b`` on the run folder's deck, both runs on one core). Most of a time
point's cost is the evaluation of about 850 transistors, not the solve, and
KLU was not taken.

8.5 Cost in CI
--------------

The clean-clone CI run of commit 39a9298, pinned to two cores, took 8240 s,
and its benches about 261 CPU-minutes (README section 5), against 306 for
4296a42. ``response`` and ``dcgain`` fell from 221 to 150 CPU-minutes with
the RTL sequencer, about a third, not the half that the review's 0.3 ms
window suggested, because the analog core's points remain: 2893 points in
the first 0.3 ms at tt (about 160 a clock period) at about 35 ms each.
``wake`` rose from 69 to 95 CPU-minutes, 19 to 20 minutes for each run of
case 3 against at most 12.8 before, and that rise is not yet analysed. Both
targets, 150 CPU-minutes and 100 minutes on two cores, are missed, and so is
the 120-minute limit of a two-core machine (``ci_time`` in
``signoff/pending``).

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
Commit 4586bb6 adds those dummy gates for the distortion (section 17.2),
and the gain at 1 kHz then reads -6.01 dB at tt, -5.98 dB at ss_cold and
-6.00 dB at ff_hot in its clean-clone run.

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
     - -5.763 (a)
     - -5.690
     - -5.873
   * - Rejection at 4 kHz (dB)
     - 48.52
     - 48.21
     - 48.55 (a)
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

Every row holds at every crossing. The ``response`` run at ff, 1.98 V and
-40 C had not finished after 90 minutes, the bench's time-out, while the
same bench took about 25 minutes at the other crossings. A review found 415
time points a clock period there against 288 at tt, just after each clock
edge and after ph1 falls, where that corner's amplifiers and phases switch
fastest. (a) It was then run alone to its end on the ``response`` deck of
commit 1a155b8, with the sequencer's RTL (section 8.1), once the outside
runs had four times CI's time-outs: ``signoff sim build/outside.toml
response --corner ff_1v98_cold --samples 0``, schematic, 52 minutes on one
core with seven other runs on the machine. It gave -5.763 dB at 1 kHz,
48.55 dB at 4 kHz, a DC gain of +0.011 dB and no restart. The other
columns of the two ``response`` rows come from the transistor sequencer's
deck of the earlier run, whose figures at tt lie within 0.05 dB of the RTL
deck's (section 8.1). The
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
during operation. Its supply-good threshold was then 1.57 V at ss_cold
without mismatch (bench ``startup``, before the fix of section 14), 50 mV
below the supply, and mismatch can take it to the supply. The post refuses
such a run, because it finds two integrator releases. The cause was not
analysed further, and it is listed in ``signoff/pending``. The supply-good
fix of section 14, withdrawn with the boost in commit 4296a42, has been
restored, and its runs on eight mismatch samples at ss_cold are recorded in
that section.

13. Wake-Up Boost in Transistors
================================

The boost (g) of section 7 was built as planned, with 24 pF of boost
capacitors, 16 boost switches a section, six gated phases from kit nand and
inverter cells in block ``phasegate`` and a boost count in the sequencer. It
was taken out of the tree in commit 4296a42 until its sequencer runs
reliably, for the reasons given in section 13.3.

13.1 Mismatch Samples
---------------------

The runs on the mismatch samples are given below. Each is a run of the
schematic at tt with the eight fixed-seed mismatch samples of bench
``dcgain``, made by ``signoff sim`` unless the row names a clean-clone CI
run. Adding devices changes the mismatch draw of every sample, so the
samples are not the same circuits as those of the first cut.

.. list-table:: Wake-up and ready margin on the mismatch samples at tt
   :header-rows: 1

   * - Run
     - Wake-up (cycles)
     - Ready margin (cycles)
   * - first cut, no boost (clean-clone CI of b670925)
     - 10, >24, >24, 5, >24, >24, >24, 11
     - -1, -14.5, -14.5, 4, -14.5, -14.5, -14.5, -2
   * - boost, first supply-good fix of section 14
     - 14, 5, 11, 8, 11, 11, 7, reset itself
     - 5, 14, 8, 11, 8, 8, 12, reset itself
   * - boost, first cut's bias
     - 11, reset itself, 11, 12, 13, 10, reset itself, 12
     - 8, reset itself, 8, 7, 6, 9, reset itself, 7
   * - final boost design (clean-clone CI of 36faa2b)
     - 13, 11, 10, 12, 13, >24, reset itself, 10
     - -1 in sample 3, -14.5 in sample 6, the others not recorded here

In the first two boost runs every measured sample woke within the 20-cycle
limit, and ``ready`` rose after the output had settled in each of them. The
samples that reset themselves are the numerical fault of section 2, which
the wire loads of the sequencer's netlist were added to remove. The final
design (Johnson counter, the first wire loads of section 2 and the
supply-good fix of section 14) was run on the same samples by the
clean-clone CI run of commit 36faa2b, whose faults are given in section
13.3.

13.2 Response and Wake Without Mismatch
---------------------------------------

The boost also moved the response with the boost capacitors parked. In the
clean-clone CI run of commit 36faa2b the gain at 1 kHz was -6.04, -6.05 and
-6.00 dB at tt, ss_cold and ff_hot, against -5.86, -5.88 and -5.84 dB in
that of commit b670925, and the rejection at 4 kHz was 50.3 dB at all three
(48.55 dB at tt before, 48.68 dB in the charge model). Both rows held, but
the rejection was 1.6 dB above the ideal filter's, which the parked
capacitors alone should not cause. The cause was not analysed.

Without mismatch the boost made the wake-up slower. Wake case 1 took 8
cycles at tt, 9 at ss_cold and 7 at ff_hot, against 5, 8 and 5 before, and
case 2 took 9, 11 and 8 (bench ``wake``, ``signoff sim``, schematic). The
output common mode stepped by about 26 mV at tt and 43 mV at ss_cold at the
release and recovered by a factor of about 0.68 a cycle, the refresh ratio
of the switched-capacitor common-mode feedback, so it took four to six
cycles to come within 10 mV. The boost capacitors of S21 and S22 load the
second amplifier's outputs with six times the common-mode charge during the
first periods, which fits the step. The cause was not analysed further. The
specification's 20-cycle row held at every corner, but case 2 at ss_cold
missed the stretch row of 10 cycles, and ``ready`` rose at cycle 19 in every
wake.

13.3 Withdrawal
---------------

The boost was withdrawn in commit 4296a42, because its sequencer did not
run reliably in the clean-clone CI run of commit 36faa2b. The faults of that
run and the open points of section 13.2 are listed below.

* In sample 3 ``ready`` rose at 8.35 cycles, when the sequence reached its
  last state, so ``boost_q`` had fallen before the count ended. ``ready``
  rose one cycle before the output settled (margin -1). The same happened
  in wake case 2 at ss_cold (``ready`` at 7.95 cycles). Sample 6 did not
  settle within the 24 cycles of the window. Its ready margin of -14.5
  cycles is the margin that the first cut, with ``ready`` at 8.35 cycles,
  gave every sample that had not settled.
* Sample 7 restarted its sequence during the run, and the post refused it
  ("expected one integrator release, saw 2"). The DC gain on eight samples,
  a binding row of the sign-off, was therefore not measured on that sample,
  and the CI run failed.
* Without mismatch the wake-up slowed from 5 to 8 or 9 cycles, with a
  common-mode step of 26 to 43 mV at the release (section 13.2).
* The rejection at 4 kHz moved from 48.55 to 50.3 dB with the boost
  capacitors parked, which was not explained (section 13.2).

``boost`` and the counter were not saved in that run, so the cause of the
early end and of the restart was not found. The kit cells' flops are still
not reliable in ngspice with the default truncation-error tolerance, and
``trtol=1``, the first cut's setting, is the first thing to try when the
boost returns.

The boost woke every measured sample but sample 6 of that CI run within 5 to
14 cycles in transistors (section 13.1), against more than 24 cycles in five
of eight samples of the first cut. The supply-good fix of section 14, the
1 ns clock delay of section 2 and the wire loads of section 2 were taken out
with the boost, although none of them depends on it. All three have been
restored, the wire loads with a new estimate.

14. Supply-Good Threshold at ss_cold
====================================

The drop of ``bias_ok`` in section 12 fits the supply-good threshold. Bench
``startup`` at ss_cold with eight fixed-seed mismatch samples (``signoff sim
... startup --corner ss_cold --samples 8``) gave 1.540 to 1.595 V, a sigma of
19 mV, so six sigma reach 1.68 V, above the lowest supply of 1.62 V. The
comparator also had no hysteresis beyond about 10 mV, so a supply near the
threshold could toggle it. The supply-good branch is two diode-connected
nfets and a string of poly resistors, and the threshold is two gate-source
voltages plus the string's drop at the trip current. Hand decks of the bias
block with a 200 us supply ramp up and down (not committed) gave the
thresholds below.

.. list-table:: Supply-good threshold, rising and falling, 200 us ramp
   :header-rows: 1

   * - Resistor string
     - tt
     - ss_cold
     - ff_hot
   * - 12 segments (first cut)
     - 1.448 / 1.439 V
     - 1.549 / 1.542 V
     - 1.361 / 1.350 V
   * - 9 segments
     - 1.399 / 1.390 V
     - 1.510 / 1.503 V
     - 1.303 / 1.292 V
   * - 6 segments
     - 1.350 / 1.342 V
     - 1.471 / 1.464 V
     - 1.245 / 1.235 V
   * - 6 segments, two shorted while ``bias_ok`` is high (first fix)
     - 1.350 / 1.312 V
     - 1.471 / 1.440 V
     - 1.245 / 1.200 V
   * - 12 segments, pull-down 1.5, and 2.0 while ``bias_ok`` is high (chosen)
     - 1.346 / 1.271 V
     - 1.472 / 1.412 V
     - 1.233 / below 1.2 V

A first fix cut the string to six segments and let ``bias_ok`` short two of
them. Bench ``startup`` then read 1.475 to 1.521 V over the eight mismatch
samples at ss_cold, but one of eight ``dcgain`` samples at tt reset itself
at 0.617 ms, 0.27 us after a clock edge, so through ``bias_ok``. The
``running`` comparator shares the reference current, which that fix doubled
at a steady supply and raised by half again once ``bias_ok`` was high. Its
pull-down then came within reach of its pull-up (its output 84 mV below the
supply at tt against 32 mV before), and the loop through the short can turn
``bias_ok`` off again. That fix was withdrawn.

The chosen fix leaves the reference current alone and acts on the
supply-good comparator only. Its pull-down mirror is 1.5 times the reference
current, so it trips at two thirds of the former current, and while
``bias_ok`` is high a switched half adds another 0.5. The hand decks give
1.346 / 1.271 V at tt and 1.472 / 1.412 V at ss_cold (rising / falling), and
1.233 V rising at ff_hot, whose falling threshold lies below the ramp's
1.2 V. Bench ``startup`` reads 1.39, 1.51 and 1.29 V on its 20 us ramp at
tt, ss_cold and ff_hot, and 1.474 to 1.528 V over the eight mismatch samples
at ss_cold (sigma 16 mV). The rising threshold is therefore six sigma below
1.62 V and the falling one 60 mV lower. The ``running`` comparator's output
is where it was before.

A second cause fits the same runs. The resets came at 1.50, 1.63 and
1.67 ms, that is 90, 98 and 100 clock periods, and section 2 describes clock
edges that ngspice crossed in one step at such periods. ``bias_ok`` was not
saved in those runs, so which cause acted was not found. Both are fixed.

Every figure above comes from runs of the schematic made before commit
4296a42, which withdrew this fix with the boost although the fix does not
depend on it. The fix has been restored in the bias block unchanged.

The restored fix was run again (``signoff sim``, schematic, outside CI).
Bench ``startup`` at ss_cold with the eight mismatch samples read a
supply-good threshold of 1.474 to 1.528 V (sigma 16 mV) and a bias settling
of at most 1.19 us, as before the withdrawal. ``dcgain`` on the same eight
samples at ss_cold, with the sequencer's RTL of section 8.1, counted no
restart in any sample (``restarts = 0``) over its 2.45 ms at a steady
1.62 V, with DC gains of -0.026 to +0.090 dB. The RTL takes ``bias_ok``
from the transistor bias block through a threshold at half the supply, so a
drop of ``bias_ok`` would have rerun the sequence there as in the
transistor sequencer.

15. Sequence Restarts in the Running Channel
============================================

A review of commit d4bb88c ran the channel at ss_cold with a 1 V
peak-to-peak differential tone at 200 Hz from the start. The integrator
reset rose again at 1.125 and 4.458 ms of 7.2 ms, with ``en`` and
``bias_ok`` steady, so the wake sequence ran twice more, and the last 5 ms,
from which distortion is read, held a restart. The same tone at ff, 1.98 V,
27 C restarted four times in 11 ms. A rerun that saved the sequencer's nodes
showed ``state[3]`` step from 0 to 1.49 V within one 0.9 ns time step,
205 ns after a clock edge, with the clock high and the reset line steady: the
register left READY for an unused code, and the default branch restarts the
sequence. That is ngspice settling a latch into its other state, because the
flops' nodes carried only the devices' own capacitance. The same window ran
clean with ``trtol=1`` and ``reltol=1e-4``, with ``method=gear``, and with
5 fF on each of the sequencer's 42 nets.

The netlist generator now puts an estimated wire load on every net of the
sequencer (section 2 gives the estimate), and the review's 7.2 ms at ss_cold
ran without a restart with 5 fF a net. The guide stays: with the wire loads
and no guide the review lost clock edges and released the integrators 14
cycles late.

Every channel bench now counts the restarts, the rises of ``int_rst`` after
the first release with ``en`` high, prints the count first, and holds it at
zero by an own row (``restarts_response``, ``restarts_dcgain``,
``restarts_wake``, ``restarts_power``). The first count read ``en`` at the
instant of the rise, and counted the power-downs of ``power`` and of wake
case 2 as restarts: the sequencer's gate switches while the pin still reads
above half the supply (0.35 us before it in ``power`` at tt). ``en`` is now
read 5 us after the rise, after the benches' 2 us ramp, and a test holds
that case.

Two restarts of another kind were found while checking the decks of
section 8, both at a release of the reset with no clock edge near. In wake
case 2 at tt with the repeating guide, the reset fell and ``ready`` rose at
the enable, and the reset rose again 11 ns later. In ``dcgain`` with the
transistor sequencer, sample 2 at tt, the reset fell at the enable and the
sequence ran once more (a rerun of 0.12 ms with the guides of section 8.2
showed ``state_1`` rise to 0.97 V at 61.12 us and stay there until the next
clock edge). In that rerun ``bias_ok`` went from 0.008 to 1.35 V in one
7 ns step, and ``bias_ok`` and the flops' reset line then alternated by
0.05 and 0.13 V from step to step, the trapezoidal rule's ringing of note 2.
The net from the bias block to the sequencer had no wire load. With an
estimated 30 fF on it the same rerun released cleanly in both samples. The
channel's nets between blocks then got estimated wire loads
(``spice/channel.spice``): 30 fF from the bias block and to the phase
generator, 60 fF for the control lines and phases that run along both
sections. With all of them the rerun failed again in both samples
(``state_2`` rose at 61.09 us in sample 1, and ``state_0`` to ``state_2`` at
61.15 us in sample 2), so the load had only moved the time steps. The
ringing itself was then damped: with ``xmu`` at 0.45 or 0.40 (0.5 is the
pure trapezoidal rule, 0 backward Euler) both samples released cleanly, the
reset line settled within four steps, and the runs took the same number of
time points (1960 to 2004 against 1983 to 1998). ``benches/guide.inc``, which
every bench with the transistor sequencer includes, sets ``xmu=0.4``. The
benches with the sequencer's RTL have no flop solved as transistors and keep
the trapezoidal rule. The wire loads between blocks stay, as the
specification asks for estimated wire loads on schematics.

With ``xmu`` at 0.4 and every wire load in place, ``wake`` at tt still
counted one restart in case 12 (``signoff sim signoff/lowpass.toml wake
--corner tt --at case=12``, transistor sequencer, schematic). A rerun that
saved the sequencer's nodes showed it at the first enable: ``bias_ok`` rose
from 0.16 to 1.29 V in one 9 ns step at 61.09 us, the flops' reset line
then rang by +-0.03 V from step to step, and at 61.104 us ``state_3``, and
with it ``int_rst``, read 0.021 V for one 3.6 ns step before it came back to
1.67 V and rang about 1.8 V. The register stood in its reset code before and
after, and the sequence ran on to its release at 133.34 us as it should, but
the dip counted as a release and its end as a restart. With the clock low a
flop whose set is let go holds its state, so the dip is the simulator's and
not the circuit's. It stays hidden from the step control because the
truncation-error test on a charge adds ``chgtol`` (1e-14 C by default),
which is more than the whole charge of a flop's node of a few femtofarads.

Three remedies were tried on the first 0.15 ms of the same deck, one run
each, all at the same deck otherwise:

.. list-table:: ``state_3`` at the first release of the reset, wake case 12
   :header-rows: 1

   * - Setting
     - Corner
     - Maximum step
     - Time points in 0.15 ms
     - ``state_3`` dips
   * - ``xmu=0.4`` (as before)
     - tt
     - 500 ns
     - 2435
     - yes, one step at 0.021 V
   * - ``xmu=0.4``, ``chgtol=1e-16``
     - tt
     - 500 ns
     - 3538
     - no
   * - ``xmu=0.3``
     - tt
     - 500 ns
     - 2466
     - no
   * - ``xmu=0.25``
     - tt
     - 490, 500 and 510 ns
     - 2498, 2487, 2473
     - no
   * - ``xmu=0.25``
     - ss_cold, ff_hot
     - 500 ns
     - 2593, 2389
     - no
   * - ``xmu=0.4``
     - ss_cold
     - 500 ns
     - 2580
     - no

The smaller ``chgtol`` lets the step control see the flops, which is the
cause, but costs 45 % more time points, about 30 CPU-minutes more in CI's
``wake`` alone. ``xmu=0.25`` damps the reset line's ringing within three
steps (+-0.015 V after the edge against +-0.03 V for five steps at 0.4), and
the steps then grow at once, so it costs 2 % more points. It held at three
maximum steps and three corners, and ``benches/guide.inc`` now sets it. It
damps every node of the benches that include the guide (``wake``,
``power``, the planted fault and the long tone records), which adds
numerical loss to the amplifiers' settling; those benches read wake counts,
supply currents and restart counts, and the long tone records are checked
against a run at reference accuracy with the same setting (section 8).
The full figures of these benches with ``xmu=0.25`` come from the
clean-clone CI run named in the README, section 5.

The long tone records (``make tone-long``, commit 39a9298, transistor
sequencer with the wire loads, the guide and ``xmu=0.25``, schematic,
``signoff sim build/outside.toml tone ... --at record=7m``, four runs at
once, 84 to 94 minutes each) ran a 1 V peak-to-peak differential tone at
200 Hz from the start for 7 ms. None of them restarted the sequence. The
distortion is fitted over one 5 ms period of the tone, nine harmonics, to
the ph1 reads; the last period ends at the record's last read, about 2 to
7 ms. The window that ends at 6 ms starts 0.9 ms after the release and
still holds the start-up transient of the tone, so it reads about -49 dB at
every corner and is not a distortion figure.

.. list-table:: Full-scale 200 Hz tone, 7 ms, transistor sequencer
   :header-rows: 1

   * - Corner
     - Restarts
     - THD, last period (dB)
     - Fundamental (mV)
     - Third harmonic (uV)
   * - tt
     - 0
     - -79.74
     - 499.62
     - 43.3
   * - ss_cold
     - 0
     - -79.68
     - 499.43
     - 25.9
   * - ff_hot
     - 0
     - -62.04
     - 499.52
     - 294.4
   * - ff, 1.98 V, 27 C
     - 0
     - -80.67
     - 499.74
     - 33.3

At ff_hot the third harmonic is seven to eleven times that of the other
corners, and the transistors there sit only 2 dB inside the -60 dB limit
of the specification's distortion row (a row judged on the model); the issue
on distortion at ff_hot takes it up. These are the
transistor figures that the model's distortion is later compared with.

The same tone at ss_cold was run at reference accuracy, ``trtol=1`` and
``reltol=1e-4`` with the same guide and ``xmu`` (``make tone-reference
RECORD=2m``, commit 39a9298, schematic, 106 minutes for 2 ms with 165668
time points against 39573 for the same 2 ms of the default run). Its post
failed as it must, because 2 ms hold no whole period of the tone after the
wake-up, so the two records were compared offline on their ph1 reads. Neither
restarted the sequence, and both released the integrators at 100.0 us. The
reads differ by at most 0.15 mV up to 0.5 ms, 0.77 mV from 0.5 to 1 ms and
1.99 mV (1.68 mV rms) from 1 to 2 ms, where the output stands at 0.28 to
0.5 V, so about 0.4 % of the output. A fit of that difference over 1 to 2 ms
to the default output, its slope and a constant leaves 22 uV rms, but one
fifth of a period cannot part a gain error from a time shift and an offset,
so its parts are not given. The reference covers 2 of the 7 ms, because a
7 ms record at that accuracy would take about six hours of one core; the
harmonics were therefore not compared, and the distortion figures above
carry that difference of settings unchecked. This is larger than the 25 uV
that the review found over 0.3 ms with the guide removed, and the next
issue, on distortion at ff_hot, takes it up with a record long enough for
one period.

In the clean-clone CI run of commit 39a9298, wake case 2 at ss_cold took 9
cycles with a ready margin of 0, against 6 cycles and 4 in the run of
4296a42, and both the release of the integrators and ``ready`` came one
clock period earlier after the enable than at tt. A rerun of the same deck
that saved the sequencer's nodes (``signoff sim signoff/lowpass.toml wake
--corner ss_cold --at case=12``, one run a setting, schematic) showed why: at
the release of the reset at 1.4513 ms, with no clock edge near, ``state_0``
and ``state_1`` rose with ``bias_ok`` and the reset line, so the register
left its reset code for the code of the next state without a clock edge and
skipped one state of the sequence. It is the same fault as the dip at tt
above, in another flop, and it is no restart, so the restart count does not
see it.

.. list-table:: Wake case 2 at ss_cold against ``xmu``
   :header-rows: 1

   * - Setting
     - Register at the release
     - ``int_rst`` falls (ms)
     - Ready (cycles)
     - Wake-up (cycles)
     - Ready margin (cycles)
     - Time points
   * - ``xmu=0.25`` (CI's deck)
     - jumps a state
     - 1.5167
     - 7.95
     - 9
     - 0
     - 20981
   * - ``xmu=0.4``
     - holds
     - 1.5333
     - 8.95
     - 6
     - 4
     - 20466
   * - ``xmu=0.5``
     - holds
     - 1.5333
     - 8.95
     - 9
     - 1
     - 20507

``xmu`` thus moves the fault from flop to flop and from corner to corner
rather than removing it: 0.4 dips at tt in case 1, 0.25 jumps a state at
ss_cold in case 2. The pure trapezoidal rule holds the register here, yet
wakes in 9 cycles against 6 with 0.4, so the count of case 2 at ss_cold also
moves with the integration's damping, which is not analysed. The attempts on
this release are three: the wire load on ``bias_ok`` and the nets between
blocks, ``xmu=0.4``, and ``xmu=0.25``. The cause stays that the
truncation-error test does not see a flop's node of a few femtofarads
(``chgtol`` above). ``reset_release`` in ``signoff/pending`` keeps it open,
and the figures of case 2 at ss_cold in the README carry it.

The cause itself was then tried on the same two windows, outside CI and not
yet taken into the benches (``signoff sim``, schematic, one run each): with ``chgtol=1e-16`` the truncation-error test
sees the flops' charge. Case 1 at tt (first 0.15 ms, ``xmu=0.25``) released
cleanly in 3595 time points against 2487 without it, and case 2 at ss_cold
(first 1.6 ms) held the register at the release with ``xmu`` at 0.25, 0.4
and 0.5 alike, in 22800, 22782 and 21520 points, against 20981 for the whole
1.85 ms of CI's deck. With the smaller ``chgtol`` the pure trapezoidal rule
serves again, at about 15 to 45 % more time points in the benches with the
transistor sequencer. That is the next attempt for ``reset_release``, to be
checked over every wake case and corner and against the cost of
``ci_time``.

16. Distortion at ff_hot and the Second Integrator's Virtual Ground
===================================================================

A review of commit d4bb88c found the channel's distortion at ff_hot
growing from -69.0 dB in the one-period window that ends at 7 ms to
-58.9 dB at 12 ms (a full-scale 200 Hz tone from the start, read at the end
of ph1), and the second integrator's virtual ground of section 1 sitting at
0.624 V at the end of ph2 and 0.978 V at the end of ph1, with vcmi at
0.550 V. Every run below is a schematic run, one thread a run, on the
section alone unless it says otherwise: ``make section-tone``
(``benches/section_tone.sp``) drives section 1 with the tone and its
controls from sources, loads it with section 2 as in the channel, and saves
the floating plates, the common mode of every virtual ground and the second
integrator's amplifier nodes. It reads both sections' outputs at the end of
ph1, where the next stage samples them; section 2's output is the
channel's.

16.1 The virtual ground moved with beta's common-mode charge
------------------------------------------------------------

Beta, the second integrator's large feedback capacitor (18.4 units in
section 1, 36.8 in section 2, as large as C2), had its top plate wired to the
virtual ground and its bottom plate on the output in ph1 and shorted to the
virtual ground in ph2. In ph2 it therefore held no charge, and at each ph1
its bottom plate moved from the virtual ground (about 0.5 V) to the output's
common mode (vcmo, 0.9 V at 1.8 V), so its top plate drew the common-mode
charge beta (vcmo - vcmi) from the virtual ground. The amplifier's common-mode
feedback holds the output, not the input, so that charge came out of the
virtual ground's own capacitance and lifted it by about 0.36 V in every ph1;
the I12 and S22 plates, reset to vcmi, brought it back in ph2. The first
integrator has no such branch and stays at vcmi in both phases.

The review's example, the bottom plate on vcmo in ph2 as alpha's is, holds
the common mode, but it makes beta a second alpha: its top plate then goes
from beta (0 - v) at the end of ph1 to 0 in ph2 while it stays on the virtual
ground, so C2 integrates beta's charge as well as alpha's, and the section's
transfer function changes. That follows from charge conservation on the
virtual ground alone and was not built; one of its runs was started and
stopped before it produced a figure.

Beta is now reset to the references in ph2, as a switched capacitor with
both plates switched: its top plate goes to the virtual ground on ph1e and
to vcmi on ph2e, its bottom plate to the output on ph1 and to vcmo on ph2
(``spice/section.spice``). In ph2 it then holds no differential charge, as
the short left it, and it leaves the virtual ground with its ph1 charge as
the short's bottom plate cancelled it, so the section's differential
function is unchanged, and the charge model (``hogback.section``) holds
without change. Its common-mode charge, beta (vcmi - vcmo), is the one that
the virtual ground and the output hold in ph1, so the virtual ground no
longer moves. The top plate's switch is in series with beta in the ph1
charge amplifier's feedback, and two of the virtual-ground switches in
parallel halve that resistance. The change adds six switches a section.

The input pair's headroom shows what the move cost. At ss, 1.62 V, -40 C
(``make section-tone`` at ss_cold with ``accuracy=0``, 1 ms, read from
0.5 ms, the second integrator of section 1, commit 2e817f2 against the
change), the virtual ground stood at 816 mV at the end of ph1 before the
change, the tail source had 80 mV between its drain and the supply and sat
23 mV below its saturation voltage, so the input pair's tail current fell in
every ph1. After the change the virtual ground stands at 454 mV in ph1 and
446 mV in ph2 (vcmi 450 mV), the tail source keeps at least 418 mV and
315 mV above its saturation voltage at the end of both phases, and the input
devices at least 486 mV.

.. list-table:: Second virtual ground of section 1, ends of the last period, 12.2 ms, ``accuracy=0``
   :header-rows: 1

   * - Corner
     - vcmi (mV)
     - End of ph1 (mV)
     - End of ph2 (mV)
   * - ff_hot, before the change
     - 549.7
     - 978.2
     - 622.6
   * - ff_hot
     - 549.6
     - 561.5
     - 542.2
   * - tt
     - 499.6
     - 506.4
     - 494.2
   * - ss_cold
     - 449.6
     - 453.5
     - 445.5

Every corner now holds the virtual ground within 12 mV of vcmi at the end of
both phases. Right after the edges it still swings, by the switches' charge,
to 0.27 to 0.62 V at ff_hot in the last period (0.25 to 0.98 V before).

16.2 The simulator's accuracy
-----------------------------

The review left two readings of the growth open: a node that drifts, or the
simulator's accuracy. Five settings were run on the first 0.5 ms of the same
deck at ff_hot (commit 2e817f2 with the section bench, one run each; the
variants are hand edits of the generated deck's option line), and each
one's reads at the end of ph1 from 0.1 ms on were compared, read by read,
with the reference run's (``trtol=1``, ``reltol=1e-4``):

.. list-table:: Read error against the reference, ff_hot, 0.1 to 0.5 ms
   :header-rows: 1

   * - Setting
     - Time points
     - Minutes
     - Section 1 output, largest (uV)
     - Section 2 output, largest (uV)
     - First integrator, largest (uV)
   * - ngspice's defaults (``trtol=7``, ``reltol=1e-3``)
     - 4183
     - 1.4
     - 1332
     - 149
     - 3470
   * - defaults, maximum step 100 ns
     - 7850
     - 1.7
     - 1132
     - 153
     - 1696
   * - ``trtol=1``
     - 12311
     - 4.2
     - 253
     - 82
     - 266
   * - ``reltol=1e-4``
     - 14318
     - 4.4
     - 184
     - 43
     - 126
   * - ``trtol=1``, ``reltol=3e-4``
     - 19406
     - 5.8
     - 37
     - 9
     - 21
   * - reference, ``trtol=1``, ``reltol=1e-4``
     - 27535
     - 7.7
     -
     -
     -

At the defaults a read errs by up to 1.3 mV in section 1 and 0.15 mV at the
channel output, while a distortion of -70 dB on a 0.5 V tone is 158 uV of
harmonics in all. So a distortion figure at -70 dB read at the defaults is
made as much by the solver as by the circuit, and the window-to-window
scatter of the records below (up to 6.4 dB at ss_cold) shows it. The smaller
maximum step does not help; the truncation-error test (``trtol``) and the
relative tolerance do. ``trtol=1`` with ``reltol=3e-4`` comes within 9 uV of
the reference at the channel output at three quarters of its cost; it is
the distortion accuracy (``accuracy=1``), the default of ``benches/tone.sp``
and ``benches/section_tone.sp``, and the only benches whose figures are
distortions. ``accuracy=2`` is the reference and ``accuracy=0`` ngspice's
defaults. The tone bench now runs the sequencer as its RTL, as ``response``
and ``dcgain`` do, because a distortion figure reads the analog core and the
transistor sequencer tripled the cost of a record (3.6 against about 13
minutes a millisecond at the defaults, ``response`` against the 7 ms records
of section 15); with an XSPICE device in the circuit ngspice takes
``xtrtol`` as its truncation-error tolerance, so the deck sets it with
``trtol``.

16.3 The growth at ff_hot
-------------------------

Before the change (commit 2e817f2 with the section bench, ``accuracy=0``,
ff_hot, 12.2 ms), the section showed no growth: section 2's output read
-61.82, -62.05, -61.82, -61.82 and -61.58 dB in the windows that end at 8 to
12 ms (third harmonic 388 uV in the last period), and section 1's -62.47 to
-62.12 dB. The channel of commit 39a9298 read -62.04 dB in its last period
at ff_hot (section 15), the same level. So the growth from -69 to -59 dB
that the review saw at commit d4bb88c is not in the circuit of commit
2e817f2 at the section level over 12.2 ms at the defaults; what they show is
a distortion near -62 dB at ff_hot (the reference reads -55.0 dB, 16.5).

.. list-table:: Distortion of section 2's output (the channel's), one-period windows, ``accuracy=0``, 12.2 ms
   :header-rows: 1

   * - Corner
     - 8 ms
     - 9 ms
     - 10 ms
     - 11 ms
     - 12 ms
     - Third harmonic, last period (uV)
   * - ff_hot, before the change
     - -61.82
     - -62.05
     - -61.82
     - -61.82
     - -61.58
     - 388
   * - ff_hot
     - -67.28
     - -67.56
     - -68.49
     - -68.33
     - -68.71
     - 177
   * - tt
     - -73.51
     - -71.27
     - -70.17
     - -70.16
     - -69.73
     - 96
   * - ss_cold
     - -65.59
     - -68.47
     - -71.84
     - -71.99
     - -70.37
     - 12.7

After the change the third harmonic at ff_hot fell from 388 to 177 uV at
the defaults. These records are at
ngspice's defaults, whose read errors (16.2) are of the size of these
harmonics: at ss_cold a third harmonic of 12.7 uV comes with -65.6 to
-72.0 dB of distortion, so most of that is the solver's, and tt drifts by
3.8 dB over five windows.

16.4 Where the windows start
----------------------------

``make tone-long`` reads the distortion of every one-period window after the
wake-up, each ending on a whole millisecond. The windows used to start 20
cycles after the release of the integrators, and the first of them read
about -49 dB at every corner (section 15). That is the filter's own
response to the tone's start, not distortion: on the charge model
(``hogback.section``, both sections, the tone applied at the release) the
difference from the steady response falls to -75 dB of the tone 2 ms after
the release, -85 dB after 2.5 ms and -106 dB after 3 ms, and a one-period
window that starts 1 ms after the release reads -49.5 dB from it alone,
one that starts 2.5 ms after it -102 dB. The windows now start 150 cycles
(2.5 ms) after the last release, so a 12.2 ms record holds the windows that
end at 8 to 12 ms and the last period.

16.5 The long records at the distortion accuracy
------------------------------------------------

Five records of 12.2 ms were started at ``accuracy=1`` or at the reference,
one thread each, sharing the machine with two clean-clone CI runs: the
section before the change at ff_hot at the reference and at ``accuracy=1``,
the section after the change at ff_hot at ``accuracy=1``, and ``make
tone-long TONE_CORNERS=tt,ss_cold,ff_hot`` (commit 58d05ce, the channel with
the sequencer's RTL).

Only the reference run of the section before the change finished within
the session (commit 2e817f2 with the section bench, ff_hot, 673514 time
points against 101012 at the defaults, 202 CPU-minutes). It tells the two
readings apart:

.. list-table:: Section before the change, ff_hot, 12.2 ms, section 2's output
   :header-rows: 1

   * - Setting
     - Windows that end at 8 to 12 ms (dB)
     - Last period (dB)
     - Fundamental (mV)
     - Third harmonic (uV)
   * - ngspice's defaults
     - -61.82, -62.05, -61.82, -61.82, -61.58
     - -61.62
     - 499.54
     - 388
   * - reference (``trtol=1``, ``reltol=1e-4``)
     - -55.04 in each
     - -55.04
     - 505.93
     - 892

At the reference the distortion does not grow: the five windows agree to
0.01 dB, so the growth that the review saw, and the window-to-window scatter
of the default records, are the solver's. But the circuit itself distorted
more than the defaults showed, -55.0 dB against the specification's -60 dB
(a row judged on the model), with 892 uV of third harmonic, and section 1's
output read -59.1 dB in each window. The virtual ground sat at 974 mV at the
end of ph1 and 623 mV at the end of ph2 there as well, so that cause stands
at both accuracies, and the change of 16.1 removes it. The defaults also
read the fundamental 1.3 % (0.11 dB) low against the reference, and the
reads differ by up to 6.1 mV (4.5 mV rms) at section 2's output after
2.6 ms, so the gain figures of ``response`` at the defaults carry an error of
that order that has not been checked (``tone_reference`` in
``signoff/pending``).

The section after the change was then run at ``accuracy=1`` at the three
corners over 12.2 ms (``make section-tone ACCURACY=1
SECTION_CORNERS=ff_hot,tt,ss_cold``, commit 58d05ce's circuit, one thread a
run, sharing the machine with other long runs, up to ten processes on eight
cores at times, 134 CPU-minutes a run). The distortion
does not grow at any corner, but it is the circuit's and it is far above the
target: the change of 16.1 holds the virtual ground, and it left the
distortion where it was.

.. list-table:: Section after the beta reset, ``accuracy=1``, 12.2 ms, section 2's output (dB)
   :header-rows: 1

   * - Corner
     - 8 ms
     - 9 ms
     - 10 ms
     - 11 ms
     - 12 ms
     - Third harmonic, last period (uV)
     - Section 1's output, every window (dB)
   * - ff_hot
     - -56.31
     - -56.30
     - -56.32
     - -56.31
     - -56.31
     - 780
     - -60.49 to -60.51
   * - tt
     - -63.08
     - -63.16
     - -63.21
     - -63.15
     - -63.20
     - 324
     - -65.69 to -65.82
   * - ss_cold
     - -61.83
     - -61.86
     - -61.87
     - -61.87
     - -61.89
     - 378
     - -67.03 to -67.09

At ff_hot the section read -55.04 dB at the reference before the change and
-56.31 dB at ``accuracy=1`` after it. The defaults had read -65.6 to -73.5 dB
at these corners (16.3): they understate the distortion by 4 to 12 dB, and
their window-to-window scatter is the solver's. The cause lies elsewhere,
and 16.7 finds it; the beta reset stands on its own as the fix of the
virtual ground and the input pair's headroom at ss_cold.

``make tone-long TONE_CORNERS=tt,ss_cold,ff_hot`` on that circuit was
started again with these records and stopped after 194 minutes, at 9.2 to
10.2 ms of its 12.2 ms, to leave the machine to the clean-clone CI run of
the next change (16.7); its windows were never read. The channel's records
at 12.2 ms therefore remain to be run, on the circuit of 16.7.

16.6 A fitted distortion for one period
---------------------------------------

A window read needs the filter's start-up transient to have died out, so a
12.2 ms record gives five windows for 134 CPU-minutes at ``accuracy=1``. The
post now also fits the distortion to the whole record from 0.5 ms after the
release (``thd_fit_db`` of ``tone``, ``s1_thd_fit_db`` and
``s2_thd_fit_db`` of ``section_tone``, ``hogback.post.fitted_distortion``):
the reads are fitted as the ideal channel's response (charge model) to the
tone's sine and cosine, which take the gain and phase of the fundamental,
the eight free responses that the DC gain fit uses for whatever state the
release left, an offset, and the harmonics 2 to 9. The start-up transient
then belongs to the fit instead of spoiling it, and one period after
0.5 ms is enough. Checks on the records above:

- the reference record of the section before the change (ff_hot): -55.09 dB
  from its first 6.2 ms, -55.05 dB from all 12.2 ms, against -55.04 dB in
  every window;
- the section after the change at ``accuracy=1``: -56.31, -63.06 and
  -61.85 dB from 12.2 ms at ff_hot, tt and ss_cold, within 0.15 dB of every
  window; a separate 6.2 ms run at ff_hot reads -56.30 dB.

Shorter fits (two fifths to four fifths of a period) are ill-conditioned and
read nonsense, so a record needs at least 6.2 ms, and a shorter one fails.
``make section-tone RECORD=6.2m`` is therefore the bench for a design
attempt (68 CPU-minutes a corner); the records at 12.2 ms remain the ones
that show whether a distortion grows.

16.7 The input switch of N02
----------------------------

Three variants of the section were run at ff_hot with a 1 kHz tone of the
same amplitude, whose period is five times shorter (``section_tone`` with
``tone=1000``, 2 ms, ``accuracy=1``, 15 to 24 minutes a run). The
variants are hand edits of a scratch copy of ``spice/tgate.spice`` or
``spice/section.spice``, not committed: every transmission gate and
virtual-ground switch replaced by an ideal switch of ngspice (2 and
4 kohm on, no channel charge), and only N02's two input switches replaced
by it. The reads of section 1's output were fitted as in 16.6 with the
harmonics of 1 kHz, by a script outside the repository.

.. list-table:: Section 1's output, ff_hot, 1 kHz, 2 ms, ``accuracy=1``
   :header-rows: 1

   * - Circuit
     - Distortion (dB)
     - Third harmonic (uV)
   * - commit 6def0fc (the beta reset)
     - -68.3
     - 140
   * - every switch ideal
     - -80.8
     - 30
   * - N02's input switches ideal
     - -79.4
     - 34
   * - N02 with a top-plate switch (below)
     - -84.7
     - 13

The amplifiers are not the cause, the switches are, and N02's input
switches alone make nearly all of it. N02 is the one branch that broke the
rule of bottom-plate sampling: its top plate was wired to the second
virtual ground for good, and its input switch opened on ph1e while the
amplifier still held that virtual ground through alpha. The channel charge
of a transmission gate follows the voltage it passes, and not linearly,
since the NMOS's threshold moves with its source (body effect), so each
ph1 put a charge that is a nonlinear function of the input onto the virtual
ground and through the ph1 charge amplifier into C2.
The static transfer of the amplifier alone was also measured (a DC sweep of
the ``ota`` with its ``cmfb`` and a common-mode servo as in ``loop``, by a
scratch deck): its gain falls by 2.5 % between 0 and 0.5 V of differential
output at ff_hot; by an estimate of the finite-gain error that this leaves
on the virtual ground, not by a run, that is worth microvolts of harmonics,
not hundreds.

The fix gives N02 a virtual-ground switch on its top plate that opens on
ph1e, and moves its input switch to ph1, as every other
branch has it. In ph2 both plates float, so N02 still delivers N02 (v(k) -
v(k-1)) in each ph1 and the charge model is unchanged; the input switch's
charge now lands on a plate whose other side floats, and leaves the
virtual ground alone. It adds two switches a section.

Its records at 200 Hz follow in 16.8.

16.8 The records of the N02 top-plate switch
--------------------------------------------

The section with N02's top-plate switch (commit 8b16933's
``spice/section.spice`` with the benches of commit 6def0fc) was run over
6.2 ms at ``accuracy=1`` at the three corners (``make section-tone
RECORD=6.2m ACCURACY=1``, 77 CPU-minutes a run, the three together in
99 minutes on a machine shared with a clean-clone CI run), and read with
the fitted distortion of 16.6:

.. list-table:: Fitted distortion, 200 Hz, ``accuracy=1`` (dB)
   :header-rows: 1

   * - Corner
     - Section 2's output, beta reset (12.2 ms)
     - Section 2's output, N02 top-plate switch (6.2 ms)
     - Section 1's output, beta reset
     - Section 1's output, N02 top-plate switch
   * - ff_hot
     - -56.31
     - -68.34
     - -60.49
     - -70.64
   * - tt
     - -63.06
     - -61.88
     - -65.66
     - -66.15
   * - ss_cold
     - -61.85
     - -56.98
     - -67.02
     - -60.26

The change takes 12 dB off ff_hot, where N02's input switch dominated, but
leaves tt where it was and makes ss_cold 4.9 dB worse, with a large fifth
harmonic there (178 uV in section 1's output, third 447 uV). The worst
corner moves from -56.3 dB (ff_hot) to -57.0 dB (ss_cold); the target of
-70 dB is missed at every corner but ff_hot's section 1. The rise at
ss_cold is not explained yet. One reading that fits it is still the
charge of a switch: the top-plate switch's own channel charge, constant in
itself, divides between the virtual ground and N02 in a ratio set by the
input switch's on-resistance in series with N02, which follows the input
and is highest near mid-supply at ss, 1.62 V, -40 C. Neither this nor the
second integrator's other unswitched plates (C2's, alpha's) has been tested
by a run. The change stays in as the rule of bottom-plate sampling that
every other branch follows; the third attempt is to find the source at tt
and ss_cold with the same switch variants at those corners.

A first step of it was run at tt with the 1 kHz tone (2 ms, ``accuracy=1``,
the same scratch variants and fit as in 16.7): section 1's output reads
-75.5 dB with commit 8b16933's switches and -87.6 dB with every switch
ideal, so at tt too the switches, not the amplifiers, make the distortion
that is left. At ss_cold with the 1 kHz tone section 1's output reads
-65.5 dB with the beta reset alone (commit 6def0fc), -76.2 dB with N02's
top-plate switch and -92.6 dB with every switch ideal; the fifth harmonic
rose from 5 to 42 uV with the top-plate switch while the third fell from
190 to 36 uV. So at 1 kHz the change helps at ss_cold as well; why it does
not at 200 Hz is not known. The fifth harmonic that it adds points at a
sharper nonlinearity than a body effect gives, which fits the charge split
above (a transmission gate's resistance has its peak near mid-supply at ss,
1.62 V, -40 C). A smaller top-plate switch, which carries less channel
charge to split, is the next variant to run.

17. Switch Sizes for the Distortion
===================================

With N02's top-plate switch (section 16.8) the section's distortion at
ss_cold was -57.0 dB, and a channel run of commit 4cc8128 (the sequencer's
RTL, 7.2 ms, the last period fitted) read -54.9 dB at ss_cold, -62.1 dB at
tt and -66.3 dB at ff_hot. The target of this work is -70 dB at every
corner at the channel's output in transistors, so that the model's row
keeps 10 dB of margin. Every switch made ideal reads -80 dB or better
(section 16.7), so what is left is switch charge.

17.1 Where the charge is kept
-----------------------------

A branch keeps the charge that is on its top plate when the top-plate
switch opens on the early phase. That switch's own channel charge is
constant, because both of its ends sit at vcmi, but it divides between
vcmi (or the virtual ground) and the branch capacitor, whose other plate is
still held through the bottom-plate gate. The share that the branch keeps
follows that gate's resistance, and the gate passes the signal, so the kept
charge is a nonlinear function of the signal. The branches whose bottom
plate carries the signal when the top plate opens are S01 (the input, ph1e),
N02 (the input, ph1e), I12 (the first integrator, ph1e), S21 and S22 (the
second integrator, ph2e) and the resampler's Cr (the second integrator,
ph2e). In the second integrator, N02's switch opened on ph1e with beta's,
so the share of N02's switch charge that reached the virtual ground had
alpha alone as feedback and went whole into C2. A review of commit 4cc8128
listed these as items E1 to E5 (design review, section 7).

17.2 Runs
---------

Each item was added in turn to a copy of the section (``make section-tone
RECORD=6.2m ACCURACY=1``, 200 Hz, 1 V peak-to-peak differential, fitted
distortion of section 16.6, schematic, one thread a run, up to thirteen
runs on the 8-core machine). The variants are hand edits of scratch copies,
and the harmonics were read with the same fit by a script outside the
repository. The row with E1, E4 and E2 is commit e1d9a91, and the row
that adds E3 to them is commit 4586bb6.

.. list-table:: Fitted distortion at ss_cold, 200 Hz, 6.2 ms, ``accuracy=1``
   :header-rows: 1

   * - Circuit
     - Section 1's output (dB)
     - Section 2's output (dB)
     - Third harmonic, section 2 (uV)
     - Fifth harmonic, section 2 (uV)
   * - commit 8b16933 (section 16.8)
     - -60.26
     - -56.98
     -
     -
   * - E1: first integrator's top-plate switches 0.42 um
     - -65.41
     - -61.91
     - 381
     - 117
   * - E1 and E4: every top-plate switch but beta's 0.42 um
     - -72.40
     - -68.69
     - 182
     - 18
   * - E1, E4 and E2: beta's top plate opens on ph1 (kept)
     - -73.66
     - -70.12
     - 155
     - 4
   * - E1, E4, E2 and E5: signal gates' PMOS 7 um
     - -55.44
     - -52.23
     - 1206
     - 209
   * - E1, E4, E2, E5 and E3: dummy gates on C2's bottom plates
     - -56.04
     - -52.80
     - 1135
     - 149
   * - E5 alone on commit 8b16933
     - -55.83
     - -52.47
     - 1172
     - 205
   * - E1, E4, E2 and E3 (kept)
     - -80.10
     - -80.48
     - 24
     - 35
   * - E1, E4, E2 and E5 with the NMOS 16.3 um, as much gate area as the PMOS
     - -67.22
     - -63.92
     - 296
     - 113

The narrow top-plate switches (E1, E4) take 11.7 dB off section 2's output
and nearly all of the fifth harmonic, and opening beta's top plate with the
main phase (E2) takes another 1.4 dB. The dummy gates on C2's bottom plates
(E3) then take 10.4 dB more, to -80.5 dB, with 24 uV of third harmonic
against 155 uV. C2's top plate never leaves the virtual ground, so the
charge that its gate leaves on the bottom plate at the end of ph2 is kept
(section 9), and that charge follows the second integrator's full output.
The same charge made the channel's gain at 1 kHz read 0.11 to 0.19 dB above
the charge model's -6.02 dB (section 9, clean-clone runs of 8b16933 and
e1d9a91); with the dummy gates it reads -6.01,
-5.98 and -6.00 dB at tt, ss_cold and ff_hot (clean-clone run of 4586bb6).
Read on top of E5 the same dummies moved the figure by 0.6 dB only, because
E5's own distortion hid them.

The wider PMOS of the signal gates (E5) makes the distortion worse by
18 dB, alone or with the other items, so it was not kept. With every item,
E5 included, tt read -54.04 dB and ff_hot -72.13 dB at section 2's output.
A gate whose NMOS has as much gate area as the 7 um PMOS recovers 11.7 dB of
the 18, so most of the loss comes from the difference between the two
halves' channel charge, which the equal-area gate cancels at mid-swing. That
charge lands on a plate whose other side floats, which bottom-plate
sampling makes harmless to first order, and what carries the rest of it to
an integrator was not found. The phases were read at ss_cold with and
without the wider gates (scratch copies of the section deck, 0.12 ms,
``accuracy=0``): with them ph1b rose 0.4 ns later, and the 146 ns
non-overlap was unchanged, so the phase drivers are not the cause.

17.3 The channel's records
--------------------------

The channel of commit e1d9a91 (E1, E4 and E2, without the dummy gates) was
recorded with ``make tone-long TONE_CORNERS=ss_cold,tt,ff_hot RECORD=6.2m``
(the sequencer's RTL, ``accuracy=1``, the tone from the start, schematic,
one thread a run, sharing the machine with the runs above and two
clean-clone CI runs). A record of 6.2 ms holds no one-period window that
starts 2.5 ms after the release, and the post of ``tone`` needs one, so it
stopped with an error. Each record was read instead with the fitted
distortion of section 16.6 (``hogback.post.fitted_distortion``) by a script
outside the repository. No sequence restart was counted.

.. list-table:: Channel output, commit e1d9a91, 200 Hz, 6.2 ms, fitted
   :header-rows: 1

   * - Corner
     - Distortion (dB)
     - Second harmonic (uV)
     - Third harmonic (uV)
     - Fifth harmonic (uV)
   * - tt
     - -62.95
     - 8.7
     - 354.5
     - 26.4
   * - ff_hot
     - -70.20
     - 10.3
     - 143.7
     - 54.2
   * - ss_cold
     - -65.37
     - 5.7
     - 264.7
     - 48.4

Against the review's channel run of commit 4cc8128 (-54.9 dB at ss_cold,
-62.1 dB at tt and -66.3 dB at ff_hot) the narrow switches and beta's timing
gained 10.5 dB at ss_cold and 3.9 dB at ff_hot, but left tt where it was,
and the channel reads 4.7 dB worse than the section at ss_cold. The target
of -70 dB was met at ff_hot alone.

The dummy gates (commit 4586bb6) came after these records. The section with
them was run at the two other corners as well (``make section-tone
RECORD=6.2m ACCURACY=1``, fitted, schematic):

.. list-table:: Section of commit 4586bb6, 200 Hz, 6.2 ms, ``accuracy=1``
   :header-rows: 1

   * - Corner
     - Section 1's output (dB)
     - Section 2's output (dB)
     - Third harmonic, section 2 (uV)
     - Fifth harmonic, section 2 (uV)
   * - ss_cold
     - -80.10
     - -80.48
     - 24
     - 35
   * - tt
     - -64.57
     - -60.82
     - 454
     - 19
   * - ff_hot
     - -68.02
     - -65.08
     - 277
     - 24

The section of commit e1d9a91, without the dummy gates, was not run at tt
and ff_hot, so whether the dummies help or hurt there is not known. The
half-size dummy cancels the gate's charge when half of it goes to each side,
and that split can move with the corner, so a dummy that is right at
ss_cold can overcompensate at ff_hot. The gain at 1 kHz, which the same
charge moved, came to within 0.02 dB of the charge model at all three
corners. The channel's records of commit 4586bb6 were not run within this
work. The target of -70 dB at the channel's output is therefore not shown,
the worst known figure of the final circuit being -60.8 dB at tt on the
section bench, and ``tone_distortion`` stays in ``signoff/pending`` with
these figures. This was the row's third attempt. The next runs are the
section with and without the dummy gates at tt and ff_hot, and then the
channel's records.

17.4 A flop at the release of its reset
---------------------------------------

The first clean-clone run of the narrow switches (commit e1d9a91,
``CI=true HOME=$(mktemp -d) bash .ci/run``, eight cores shared with five
section and channel records) failed ``restarts_wake`` at tt. In wake case
2, 4 ns after ``en`` rose at 1450.894 us, ``int_rst`` fell for 4.9 ns and
rose again, with the clock held high, and the rise counted as a restart.
This is the fault of section 15: a flop whose set is let go with no clock
edge near holds its state, and only the simulator moves it, because the
truncation-error test on a charge adds ``chgtol`` (1e-14 C), more than the
whole charge of a cell's node. The sequencer was not changed; the new
switches only changed the time steps. ``benches/guide.inc`` now sets
``chgtol=1e-16`` with ``xmu=0.25`` in every bench that runs the transistor
sequencer, the remedy that held both failing windows of section 15. The
second clean-clone run (commit 1e2eb44) counted no restart, no fall of
``ready`` and no missing ``gclk`` period in any bench, and its wake counts
are in the README.

18. Amplifier Layout
====================

The amplifier (``amp``, the OTA with its CMFB) is drawn by
``layout/amp.tcl`` from the kit's device generators, 131 x 55 um, and the
channel benches and ``loop`` simulate its extraction (capacitance only)
since this change. ``signoff run signoff/amp.toml`` passed DRC in the
kit's KLayout deck and Magic's full rules, LVS and its phase-margin row at
the three corners, and caught the planted layout fault. The estimated wire
loads left ``ota.spice`` and ``cmfb.spice``.

18.1 The loop break inside a drawn block
----------------------------------------

``loop`` broke both loops between the OTA's outputs and all that they
drive, the CMFB included, by instantiating ``ota`` and ``cmfb`` apart. The
drawn ``amp`` is one flat netlist in which that boundary is a single net,
so the common-mode loop could no longer be opened at a port. Exposing the
OTA outputs and the CMFB inputs as separate ports would have put a loop
break into the block's interface. ``loop`` is now a command bench
(``hogback/loop.py``) that writes ``amp_loop``, a copy of whichever ``amp``
netlist the run is given, in which the output terminals of the OTA's own
devices move to ports of their own. In the extracted netlist a device
belongs to the OTA when another of its nets is one of the OTA's
(``xota_*``) or it is a thick-oxide PMOS from ``vdd`` with its gate on
``cmc`` (the second-stage sources); every CMFB device on an output also
touches a CMFB net, and any other device stops the run. Wiring capacitance
stays on the outputs. On the schematic at tt the bench reads the old
deck's DC gain, 80.65 dB, and phase margins of 79.15 deg and 94.23 deg
against the old deck's 79.08 deg and 94.01 deg, which included the
removed wire loads (``ngspice -b`` on the deck and schematics of commit
0278a8c).

18.2 Figures that moved after extraction
----------------------------------------

``signoff sim signoff/lowpass.toml loop --corner tt,ss_cold,ff_hot``, with
and without ``--schematic``, worst position (the schematic without wire
loads):

==========================  ==============  ==============  ==============
Figure                      tt              ss_cold         ff_hot
==========================  ==============  ==============  ==============
DC gain, schematic          80.65 dB        82.25 dB        76.81 dB
DC gain, extracted          78.88 dB        80.50 dB        74.53 dB
Phase margin, schematic     79.15 deg       83.36 deg       75.46 deg
Phase margin, extracted     80.38 deg       84.09 deg       77.02 deg
CMFB margin, schematic      94.23 deg       96.90 deg       90.63 deg
CMFB margin, extracted      94.62 deg       96.19 deg       91.44 deg
==========================  ==============  ==============  ==============

The DC gain fell by 1.8 to 2.3 dB with no resistance extracted, so it is
no wiring effect. The drivers are drawn as one device of four 5 um fingers
and the input pair as two 2 um units a side, and the kit's models are
binned by finger width. The schematic with its drivers as four 5 um
devices read 79.49 dB at tt, so the drivers give 1.2 dB of the 1.8 dB; the
input pair's units were not run alone. The gain stays 14 dB above the
specification's 60 dB, and the schematic keeps its single devices, which
LVS matches against the merged fingers. The phase margins rose by up to
1.6 deg.

The extraction is not symmetric in one place. The ``outp`` track of the
OTA runs 1 um from the ``inp`` gate track, which couples 1.72 fF from
``inp`` to ``outp`` against 0.035 fF from ``inn`` to ``outn``, 0.1 to
0.4 % of the feedback capacitors of section 1 (C1 1.389 pF, Cr 0.4 pF).
The outputs carry 98.0 fF and 96.8 fF of wiring.

The channel benches moved as below: the extracted column is the
clean-clone run of commit c597fea (``.ci/run``), the schematic column
``signoff sim signoff/lowpass.toml response wake power loop --corner
tt,ss_cold,ff_hot --schematic`` on the same commit, outside CI.

==========================  ===============  ===============  ===============
Figure, schematic / extr.   tt               ss_cold          ff_hot
==========================  ===============  ===============  ===============
Gain at 1 kHz               -5.981 / -5.965  -5.991 / -5.945  -5.984 / -5.959
Rejection at 4 kHz          48.26 / 48.49    48.52 / 48.50    48.50 / 48.58
Wake-up, case 1, cycles     5 / 6            6 / 7            4 / 7
Wake-up, case 2, cycles     6 / 7            8 / 8            5 / 8
Wake-up, case 3, cycles     4 / 4            3 / 4            4 / 5
Ready margin, cases 1, 2    4, 4 / 3, 3      3, 2 / 2, 2      5, 5 / 2, 2
Supply current, enabled     67.60 / 67.66    46.85 / 46.80    92.75 / 92.83
==========================  ===============  ===============  ===============

The gain at 1 kHz and the rejection moved by less than 0.05 dB and
0.25 dB, the supply current by 0.1 %. The wake-up rose by up to three
cycles (case 1 at ff_hot). Its count is set by the output common mode,
which after the integrators' release comes back to its final value by
two thirds per clock cycle (the refresh capacitor is half of the sense
capacitor), and the first error of that tail is larger with the
extraction. Case 1 at ff_hot was cut to 0.3 ms and run by hand with parts
of the extracted capacitance left out of the ``amp`` netlist (scratch
copies of CI's deck, not committed); the output common mode's error at the
fifth ph1 read after the enable was:

=============================================  ========
Extracted capacitance in the netlist           Error
=============================================  ========
schematic                                      -6.3 mV
all                                            -15.9 mV
all but the OTA's internal nets                -16.4 mV
all but ``cmc``                                -13.3 mV
all but the sense capacitors' plates           -13.2 mV
all but the refresh capacitors' plates         -13.3 mV
all but ``outp`` and ``outn``                  -9.4 mV
all but ``cmc`` and every CMFB net             -6.7 mV
=============================================  ========

So the wiring on the CMFB's capacitor plates and on ``cmc`` (10 to 25 fF
a net, against about 190 fF of sense and 95 fF of refresh capacitance a
side)
makes the longer tail, no one net alone, and the outputs' wiring shares
in it through its coupling to those plates. ``cmc`` sits 2.6 mV above
``vbref`` at the end of that run, so a steady pull of the plates'
capacitance towards ``vbref`` cannot make a tail of 10 mV; how the
disturbance of the release leaves the charge on the plates was not
traced node by node. Every wake row stays met (at most 8 cycles against
20, and against 10 of the stretch row), so the circuit was not changed;
the stretch row's margin at ss_cold and ff_hot is now two cycles. The
output settles within the tolerance before ``ready`` rises in every case
(margin 2 to 3 cycles).

18.3 Systematic offset
----------------------

``benches/amp_offset.sp`` puts the amplifier in unity differential
feedback with its CMFB clocked at 60 kHz after a 20 us preset, without
mismatch, and averages the differential input over the last 0.1 ms of
0.5 ms. ``signoff sim signoff/amp.toml amp_offset --corner
tt,ss_cold,ff_hot`` read 0.0023, 0.0033 and 0.0043 uV extracted, and
0.000 uV on the schematic at tt, against 550 uV, a tenth of the 5.5 mV
random sigma. The extraction holds no resistance, so a drop along the
supply or source wires is not in this figure. The channel's own output
offset cannot show a common amplifier offset, because the six positions
weigh it -2, 0, -1, +2, 0 and +1 (charge model) and the sum is zero.

18.4 Drawing
------------

The OTA and the CMFB were first drawn as cells of their own and checked
against their subcircuits, then joined in the top cell. Three things
shaped the drawing:

- Magic's ``box`` reads lambda unless ``units microns`` is set, so the
  first CMFB came out at twice its size. Every box of the script now goes
  through one set of helpers that gives each value with a ``um`` suffix.
- A MIM capacitor must keep 1.34 um from another capacitor's metal3, so
  the CMFB capacitors sit at a 10 um pitch.
- A common centroid of the two sense units a side needs an axis across the
  row, while the switches are mirrored about an axis along it. The six
  capacitors stand in one mirrored row with the sense units nearest the
  axis.

The planted layout fault (``tests/faults/amp_tail_via_missing.patch``)
leaves out the via of one input-pair unit's source to the tail track;
``signoff run signoff/amp.toml`` fails LVS on it.

18.5 Mismatch samples and cost
------------------------------

On the extracted amplifier the eight fixed-seed samples of ``dcgain`` at tt
(clean-clone run of c597fea) read a DC gain of -0.033 to +0.047 dB and
output offsets of -36.8 to +23.3 mV, and wake up in more than 24, 20, more
than 24, 22, 20, more than 24, more than 24 and 10 cycles, five of eight
over the specification's 20; ``ready`` comes 1 to 14.5 cycles before the
output settles in all eight. The extracted netlist draws mismatch for its
own devices (four driver fingers, two input units a side), so these are
other dies than the schematic's samples (six of eight over 20 in the run of
4586bb6), and the two sets cannot be compared sample by sample. The
mismatch rows stay open in ``signoff/pending`` with these figures.

The extraction makes each time point dearer, not the time steps more: the
channel benches of the clean-clone run took within 5 % of the time points
of the schematic runs above (within 2 % in all but ``response`` at
ff_hot). ``response`` at tt, run on the schematic and
extracted side by side on the same commit (``signoff sim ... response
--corner tt``, with and without ``--schematic``, each on one thread, with
up to six other simulations on the machine), took 623 s and 718 s, 15 %
more. The clean-clone run of c597fea took 3084 s on eight cores on a quiet machine and 288 CPU-minutes in its
channel benches (README section 5); at 15 % that is about 38 CPU-minutes
for the extraction.

19. Real-Number Model
=====================

The channel's model (``model/section.sv``, ``model/channel.sv``, run by
``model/channel_tb.sv`` in Icarus Verilog through ``hogback/realmodel.py``)
writes the charge at each virtual ground phase by phase, as
``hogback/section.py`` does, with the non-idealities that the block
simulations of the ``model`` bench measure at the run's corner
(``hogback/model.py``). Each of the six amplifiers holds its virtual ground
at minus a cubic of its output (finite gain and DC curvature), clips at its
swing, and slews and settles in each phase from its unity-gain frequency and
slew rate with the feedback factor of that phase. Each branch whose top
plate switches (S01, S21, N02, I12, S22, Cr) adds the charge that the S01
bench measures beyond C v as a cubic in the voltage that it samples, and C2
and alpha, whose top plates never leave the virtual ground, add the charge
that their bottom-plate gates leave on them. With every parameter ideal the
model equals ``hogback.section.cascade`` to 1e-9 of full scale
(``tests/test_realmodel.py``).

19.1 Block simulations
----------------------

The amplifier is simulated loaded as the second integrator of section 2 in
ph2, the largest load at the lowest feedback factor (0.84), with the common
mode held by the inductor servo of ``benches/loop.sp``: a DC sweep of the
differential output, fitted over +-0.8 V, an AC run and a step through
5 kohm (``hogback/ampchar.py``). The swing is the output at which the
incremental gain has fallen 20 dB, the unity-gain frequency that of the
single-pole asymptote, and the slew rate the slope between 20 and 60 % of
the step. S01 of section 1 is simulated as it is wired, with the phases of
``phasegen`` loaded as in the channel and its virtual ground held by a
source at vcmi, on 17 input levels from -0.8 to +0.8 V
(``hogback/branchchar.py``); C2 and alpha likewise, their bottom plates
driven through 100 ohm (``hogback/floatchar.py``). The figures below are
from ``signoff sim signoff/lowpass.toml model --corner tt,ss_cold,ff_hot``
on the extracted amplifier, outside CI.

.. list-table:: Model parameters from the block simulations
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - DC gain at zero output (1 / amp_a1)
     - 8793
     - 10612
     - 5332
   * - amp_a3 (1/V2)
     - 3.96e-6
     - 3.93e-6
     - 5.47e-6
   * - amp_swing, differential (V)
     - 1.562
     - 1.417
     - 1.704
   * - amp_gbw (MHz)
     - 1.385
     - 1.460
     - 1.387
   * - amp_slew (V/us)
     - 1.73
     - 1.48
     - 2.01
   * - unit_c (fF)
     - 99.97
     - 114.48
     - 86.60
   * - branch_q1 (C/V)
     - -4.87e-17
     - -2.10e-17
     - -2.68e-17
   * - branch_q3 (C/V3)
     - 3.66e-17
     - 2.23e-17
     - -1.87e-17
   * - c2_q1 (C/V)
     - -1.87e-16
     - -1.64e-16
     - -3.31e-16
   * - c2_q3 (C/V3)
     - 1.21e-16
     - 8.63e-17
     - 1.77e-16
   * - alpha_q1 (C/V)
     - 2.80e-15
     - 1.73e-15
     - 2.87e-15
   * - alpha_q3 (C/V3)
     - -1.39e-15
     - -5.56e-16
     - -9.90e-16

The even terms are at the level of the fits' noise, as a symmetric branch
gives. S01's cubic charge at full scale is 9e-5 of its linear charge at tt.
Without C2's dummy gates (a scratch copy at tt) c2_q1 reads -3.44e-15 C/V,
the 3 fF/V a side of section 9, and about 18 times less with them. Each
corner takes 4 to 5 minutes of one core on a loaded machine, most of it the
three ngspice runs of the switched branches.

19.2 Distortion against the transistors
---------------------------------------

The ``model`` bench reads the distortion of the full-scale 200 Hz tone
(1 V peak-to-peak differential, harmonics 2 to 9, over eight periods of the
tone after two) from the parameters of its own corner. The transistor
records of ``make tone-long RECORD=6.2m TONE_CORNERS=tt,ss_cold,ff_hot``
(``accuracy=1``, the sequencer's RTL, the extracted amplifier, fitted
distortion of section 16.6) on the same circuit were started outside CI
and had run for three hours of one core each, unfinished, when the
clean-clone CI run of commit 57f9f38 was started, and were stopped after
3.5 hours, still unfinished, to leave the machine to that run, so no
transistor record of this circuit was read. The last transistor records of the channel (commit e1d9a91,
schematic, before C2's dummy gates) read -63.0, -65.4 and -70.2 dB at tt,
ss_cold and ff_hot (section 17.3), and the section of 4586bb6 reads
-60.8 dB at tt at section 2's output (section 17.2).

Against those earlier transistor figures the model reads 13 to 39 dB less
distortion, more than 6 dB at every corner, so it misses the mechanism
that makes the transistors' distortion (``model_distortion`` in
``signoff/pending``). Two attempts are recorded.
The first model carried the amplifiers and the S01 branch alone and read
-90.3, -96.3 and -93.3 dB at tt, ss_cold and ff_hot. The second added the
charge that the bottom-plate gates of C2 and alpha leave on plates whose
other side stays on the virtual ground (section 9's mechanism), and reads
-100.5, -104.5 and -83.3 dB. Its parts at tt: the amplifiers alone -113 dB,
C2's term alone -90.5 dB, C2 without its dummy gates -76.8 dB. Every term
that the benches measure is two orders below what the transistors show.
What the benches leave out is the switching itself: their virtual grounds
are held by sources, the levels are DC, and the gates that open on one
edge (alpha's and beta's, C2's and alpha's) are simulated one branch at a
time, so a charge that depends on which of them opens first, or that the
amplifier's input takes during the edge, is not seen. Section 17 found
that every switch made ideal takes the transistor figure to -80 dB or
better, so the missing term is switch charge, and only a run of the
channel or the section with single switches made ideal can find which.

The C2 term depends on the resistance that drives the bottom plate: with
1 kohm instead of 100 ohm, c2_q3 changes sign and the whole model reads
-81.6 dB at tt. The amplifier's output impedance at the gate's edge was not
measured.

19.3 Simulator accuracy of the gain at 1 kHz
--------------------------------------------

The ``response`` deck takes an ``accuracy`` parameter as the tone benches do
(0 ngspice's defaults, 1 the distortion accuracy, 2 the reference, and 4
``reltol=3e-4`` alone). At the defaults the channel reads -5.9646 dB at tt
(the agreement's test run of section 19.4, and -5.965 dB in the clean-clone
run of c597fea). ``signoff sim signoff/lowpass.toml response --corner tt
--at accuracy=1`` and ``--at accuracy=2``, started outside CI with five
other simulations on the machine, had not finished after the bench's 90
minutes of one core and were stopped by its time-out, against 12 to 23
minutes at the defaults. Started again with a longer time-out, both were
stopped after 72 minutes of one core, unfinished, to leave the machine to
the clean-clone CI run. With ``reltol=3e-4`` alone (``--at accuracy=4``,
54 minutes of one core under the same load) the channel reads -5.9195 dB at
1 kHz and 48.547 dB at 4 kHz, against -5.9646 and 48.493 dB at the
defaults, so the defaults read the gain at 1 kHz at least 0.045 dB low, more
than the 0.02 dB asked of the agreement's transistor side. These runs
read the gain through the window fit of 1.8 to 2.8 ms that section 20.1
replaced; they compare settings on the same fit. On an older
circuit the default truncation-error tolerance alone moved it by 0.022 dB
against ``trtol=1`` (section 8). The row is judged at every corner, so the
agreement at the distortion accuracy would cost over 270 CPU-minutes a CI
run, and at ``reltol=3e-4`` about 160. The agreement's transistor side runs
at the defaults, which reads the row 0.043 dB at tt; ``reltol=3e-4`` would
read about 0.088 dB. The setting is listed as ``agreement_accuracy`` in
``signoff/pending`` until a setting within 0.02 dB of the reference fits
CI.

19.4 Agreement
--------------

The ``agreement`` bench runs the ``response`` deck on the transistor channel
(``hogback/agreement.py``, every include inlined onto the run's netlist),
then the model with parameters from the block simulations of the same
corner, fed with the deck's input (a step of 0.1 V with tones of 0.2 V at
1 kHz and 0.4 V at 4 kHz) at the transistor channel's own ph1 ends from the
release of its integrators, and reads both through the ``response`` fit.
With the window fit over 1.8 to 2.8 ms, a test run at tt (``signoff sim
signoff/lowpass.toml agreement --corner tt``, default accuracy, outside
CI) read -5.9646 dB in transistors and -6.0077 dB in the model, 0.043 dB
apart against the specification's 0.2 dB, and 48.49 against 48.52 dB at
4 kHz. With the fit of section 20.1 and the transistor run at the
corner's supply (section 21), the clean-clone CI run of effa596 reads
0.0456, 0.0498 and 0.0381 dB at tt, ss_cold and ff_hot (model -6.0251,
-6.0216 and -6.0184 dB). The row is judged at every corner, so CI runs
the channel three times more.

19.5 Noise estimate
-------------------

The ``noise`` bench (``hogback/noise.py``) estimates the output noise from
20 Hz to 20 kHz. ngspice has no periodic noise analysis, so every source is
taken as a sample frozen at the end of a phase and carried to the output by
the charge equations with a charge injected for each sample: kT/C on each
side whenever a switch opens on a branch (the unit capacitor simulated at
the corner, the corner's temperature), and each amplifier's differential
noise at its virtual ground from ``.noise`` in the loads of
``benches/loop.sp`` for that phase, its part above half the clock folded
into independent samples and its part below, mostly flicker noise, taken as
one voltage seen by both phases. The bench fails if any poly resistor makes
no noise; the two zero resistors of each amplifier give 6 to 10 % of its
virtual ground's noise. ``.noise`` runs on the default sparse solver.

.. list-table:: Output noise estimate, 20 Hz to 20 kHz (uVrms), ``signoff sim ... noise`` outside CI, equal in the clean-clone CI run of effa596
   :header-rows: 1

   * - Corner
     - Total
     - kT/C
     - Amplifiers
   * - tt, 27 C
     - 393.6
     - 192.2
     - 343.5
   * - ss_cold, -40 C
     - 337.2
     - 158.3
     - 297.8
   * - ff_hot, 85 C
     - 450.2
     - 225.5
     - 389.7

The estimate misses the specification's stretch target of 200 uVrms at
every corner. The amplifiers make most of it: at tt section 2's second
integrator gives 220 uVrms, its resampler 159 uVrms and its first
integrator 140 uVrms, and among the kT/C terms section 2's resampler
capacitor 117 uVrms. The design review's kT/C figure (182 uVrms with
1-unit branches in both sections, about 150 uVrms with section 2 at two
units) left out the resamplers' Cr; without Cr the bench gives 182.3 and
149.5 uVrms. Cr is 4 units in both sections, which reaches the output
unfiltered.

19.6 The planted circuit fault
------------------------------

A fault planted in a circuit must move the model's distortion past the
specification's -60 dB to be caught, and with the model reading about
13 to 39 dB less than the transistors, none of the slips that were tried
does. Each was applied by hand to a scratch copy of the block netlist at
tt and run through the ``model`` bench with the amplifier and S01 terms
only (before section 19.2's second attempt).

.. list-table:: Slips tried against the model bench, tt
   :header-rows: 1

   * - Slip
     - thd_db
   * - none
     - -90.3
   * - top-plate switch (vgsw) four times too wide, 1.68 um
     - -75.0
   * - top-plate switch ten times too wide, 4.2 um
     - S01 bench unsettled (2.4 aC between periods)
   * - early and main phase drivers of ``phasegen`` swapped, both phases
     - -61.5 (-62.1 at ff_hot, S01 bench unsettled at ss_cold)
   * - bottom-plate gate without its PMOS (gate on vdd)
     - -90.7
   * - signal gate's PMOS 7 um, the E5 of section 17
     - -102.9
   * - first-stage load mirror diode four times wider, output drivers eight times longer
     - amplifier figures within 25 %
   * - amplifier gain-bandwidth and slew rate a tenth (parameter file only)
     - -57.5

The last row needs a tenfold Miller capacitor or a tenth of the tail
current, for which the drawn amplifier has no room, so no slip was planted
(``fault_model`` in ``signoff/pending``).

19.7 Cost
---------

The ``model`` bench runs five small ngspice decks and the model at each
corner: 4.3 to 4.9 minutes of one core a corner in ``signoff sim`` on a
machine with eight other simulations, most of it the switched branches' two
decks (35 to 75 s each). The model itself runs 3000 clock periods in under
a second. ``noise`` takes 11 to 15 s a corner. ``agreement`` adds one
channel run at each corner (2.8 ms, 23 minutes at tt on the loaded
machine, and 2.2 ms since section 20.1), and the block simulations of
``model`` again. The clean-clone run's figures are in README section 5.

20. CI Over Its Time Limit
==========================

The clean-clone CI run of commit 6aefa52 was stopped at its limit of
7200 s, during ``signoff run signoff/lowpass.toml``. The same run on this
machine took 7136 s (6390 s for commit f4a2468), and its channel benches
755 CPU-minutes, from each run's deck to the last file of its folder,
against 288 in the run of c597fea (README section 5).

Three causes add up. Each run took about 2.3 times as long as in the run
of c597fea: a ``response`` run 35 to 40 minutes against 15 to 18, a
``dcgain`` sample 26 to 35 minutes against 12 to 15. The first 0.15 ms of the
``response`` deck at tt took 115 s of one core alone and 123 to 127 s with
six copies beside it, so the machine's cores ran slower, not the load of
the CI run. The ``model``, ``agreement`` and ``noise`` benches, added
after c597fea, took 111 CPU-minutes, 103 of them the agreement's three
channel runs. And signoff starts the runs in the order of their rows, own
rows last, so the three runs of wake case 3 (own row ``wake_ramp``, 44 to
51 minutes each, the longest of the run) started 60 to 67 minutes into the
check and ended it.

20.1 Fit of the start-up transient
----------------------------------

``response`` fitted a constant and both tones to the reads of its last
millisecond, from 1.7 ms after the release of the integrators. On the
ideal channel (charge model, the deck's input from rest at the release)
that window reads the gain at 1 kHz 0.017 dB above the channel's steady
state and the rejection at 4 kHz 0.18 dB below it (-6.0033 against
-6.0206 dB, 48.501 against 48.678 dB), because the start-up transient has
not died out. The fit now takes every read from 0.7 ms after the release
to the end of a 2.2 ms record, with the ideal channel's free responses
from any state at the release as further columns, as the DC gain fit
does. It reads the ideal channel's steady state exactly. ``agreement``
runs the same deck and reads both sides through the same fit.

The first version of the fit (commit 2023826) started 0.1 ms after the
release and ended the record at 1.5 ms. On the channel records of CI's
run of 6aefa52, cut offline, it read within 0.004 dB of the same fit over
the whole 2.8 ms at 1 kHz, and CI's run of 2023826 read -5.985, -5.967 and
-5.975 dB at tt, ss_cold and ff_hot. A review of that commit then showed
that the free responses, which carry the ideal poles, pull a channel whose
poles have moved towards the ideal channel's gain: with S22 3 % large in
both sections the channel's gain at 1 kHz is -6.534 dB, past the
specification's -6.5 dB, and the fit read -6.445 dB. Started later, the
fit leaves the free responses too little of the record to bend. The
table gives the error of each fit against the steady state on the charge
model with one capacitor ratio changed in both sections (fit less steady
state, gain at 1 kHz / rejection at 4 kHz, dB).

.. list-table:: Fit errors on the charge model with shifted poles
   :header-rows: 1

   * - Change
     - Steady state
     - Window, 1.8 to 2.8 ms
     - From 0.1 ms, to 1.5 ms
     - From 0.7 ms, to 2.2 ms
   * - none
     - -6.0206 / 48.678
     - +0.0173 / -0.177
     - 0.0000 / 0.000
     - 0.0000 / 0.000
   * - S22 +3 %
     - -6.5341 / 48.778
     - +0.0148 / -0.185
     - +0.0896 / -0.069
     - -0.0007 / +0.003
   * - S22 -3 %
     - -5.4915 / 48.579
     - +0.0196 / -0.159
     - -0.0960 / +0.072
     - +0.0015 / -0.003
   * - C1 +3 %
     - -6.5392 / 49.245
     - +0.0178 / -0.228
     - +0.0522 / -0.057
     - -0.0013 / +0.000
   * - C1 -3 %
     - -5.4942 / 48.094
     - +0.0165 / -0.124
     - -0.0527 / +0.058
     - +0.0015 / +0.001
   * - S21 +3 %
     - -5.5110 / 48.134
     - +0.0165 / -0.126
     - -0.0512 / +0.057
     - +0.0014 / +0.001
   * - C2 -5 %
     - -6.0300 / 47.909
     - +0.0127 / -0.122
     - +0.0717 / -0.029
     - +0.0003 / +0.004
   * - C2 +2 %
     - -6.0221 / 48.978
     - +0.0194 / -0.205
     - -0.0258 / +0.008
     - -0.0003 / -0.002

A start of 0.7 ms and a record of 2.2 ms keep both errors under 0.002 and
0.004 dB. An earlier start or a shorter record raises them (from 0.6 ms,
0.0023 and 0.011 dB; to 2.0 ms, 0.005 dB), and a later start with a
shorter record makes the constant ten to forty times more sensitive to
noise on the reads than the window fit. The fit fails on less than
1.3 ms of reads, and ``tests/test_post.py`` holds three of the changed
channels to their steady state. Two more columns for shifted poles, as in
the DC gain fit, made the short fits ill-conditioned and were left out.
The DC gain fit was tried on the eight samples of CI's run of 6aefa52
without those two columns, and it moved the DC gain by up to 0.08 dB on
the whole record, so ``dcgain`` keeps its fit and its 2.45 ms (section
8.3).

20.2 Wake case 3 outside CI
---------------------------

Case 3 of ``wake`` (a 2 ms supply ramp with ``en`` high, 2.3 ms and 46945
time points at tt) now runs as ``make wake-ramp``, on the same deck and
post as the bench ``wake_ramp``, which no row reads, and prints the count
for the wake limit of 20 cycles. Its last runs in CI (commit 6aefa52)
settled 4, 4 and 5 cycles after the end of the ramp at tt, ss_cold and
ff_hot. The first target (commit 2023826) ran bench ``wake`` with
``case=3``, which put every row of that bench on case 3, and the ready
margin that case 3 does not print would have failed the run. ``make
wake-ramp RAMP_CORNERS=tt JOBS=1`` on commit effa596, beside that commit's
CI run, read 4 cycles at tt with no sequence fault, as before. ss_cold and
ff_hot were not run on this commit.

20.3 Cost after the changes
---------------------------

The clean-clone CI run of commit 2023826 (fit from 0.1 ms, 1.5 ms record)
took 4776 s on this machine with nothing else running, and its channel
benches 578 CPU-minutes. That of effa596 (fit from 0.7 ms, 2.2 ms record)
took 6270 s, with one run of ``make wake-ramp`` beside it for its first
69 minutes, and 679 CPU-minutes: ``response`` 104.3, ``agreement`` 87.7,
``dcgain`` 297.1, ``wake`` 124.0 and ``power`` 54.2 (README section 5).
The three ``agreement`` runs start last, about 68 minutes into the check,
and end it. The run of effa596 read the gain at 1 kHz -5.9795, -5.9718
and -5.9802 dB at tt, ss_cold and ff_hot and 48.660 dB at 4 kHz at tt.
Every figure of the benches other than ``response`` and ``agreement``
equals that of 6aefa52. Both targets, 30 minutes on eight cores and 150
CPU-minutes, are still missed (``ci_time`` in ``signoff/pending``), and the
run uses 87 % of the CI machine's 7200 s. ``dcgain`` takes nearly half,
and its record was not cut (section 8.3).

21. Agreement Run at the Typical Supply
=======================================

The ``agreement`` bench inlines the ``response`` deck onto the run's
netlist after the corner's header. The deck's own ``.param vdd=1.8`` came
after the header's ``.param vdd``, and ngspice takes the last definition,
so the transistor channel ran at 1.8 V at ss_cold and ff_hot while the
model's block simulations ran at 1.62 and 1.98 V. The clean-clone CI run
of 2023826 shows it: its agreement read the transistor channel at
-5.9892 dB at ss_cold and -5.9872 dB at ff_hot against -5.9670 and
-5.9748 dB in ``response`` on the same corners, and 0.0326 and 0.0322 dB
of agreement. At tt, where both supplies are 1.8 V, both benches read
-5.9850 dB. ``hogback.agreement`` now drops the deck's supply, so the
header's holds, and a deck that sets its supply other than once fails.
``signoff sim signoff/lowpass.toml agreement --corner ss_cold,ff_hot`` on
commit e93affb, outside CI, then read the transistor channel at -5.9670
and -5.9748 dB, equal to ``response`` with the fit of that commit, and
0.0548 and 0.0446 dB of agreement against the specification's 0.2 dB.
