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
input at +0.1 V a side. During reset the amplifier inputs are tied to VCMI and
its outputs are shorted by a transmission gate, so the amplifier is open loop.
Its offset drives its output current through the shorting switch, and the
drop is stored on the integrating capacitors, so the filter starts from a
state far from rest. The DC gain fit had taken the filter to start from rest.

The measurement was fixed first. The fit now carries eight more columns, the
ideal channel's responses to an impulse at each of the first ph1 ends after
release, which span every state the reset can leave. On the same eight
waveforms the residual fell to 0.02 to 0.04 mV and the DC gain to within
+0.01 to +0.07 dB. The circuit itself is not fixed yet. The stored state
must decay through the filter's own poles, so a channel with mismatch cannot
meet the wake row, and that case is listed in ``signoff/pending``. Isolating
each integrating capacitor from its amplifier during reset, with both plates
on the references, would keep the amplifier's open-loop state out of the
capacitors.
