============
Design Notes
============

Each design failure met during the first cut is listed below with its cause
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
never released, because the kit's flops lost their state at clock edges. The
kit's cell netlists carry no junction areas or wiring, so several internal
nodes have almost no capacitance, and with ngspice's default truncation-error
tolerance (``trtol=7``) a single time step spanned the clock edge and the
flop's internal transitions. The same netlist passed alone with a slow
source edge and failed with a buffered one. Tightening ``trtol`` to 1 made the
sequence correct at tt, ss_cold and ff_hot with both edges, at three times
the cost of a channel run. ``trtol=2`` to ``4`` and the gear method still
failed at some corner, and adding 1 fF to every node made it worse.

A clock buffer (``clkbuf_4``) was added at the sequencer's clock input, so
every flop and the clock gate take one sharp edge. With an 8 ns edge at the
pin the synthesised sequencer still misses a state in simulation, so the
benches drive the pin with a 2 ns edge, and slower edges are an open item.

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
18 % without chopping. Offset-compensated integrators, or amplifier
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
