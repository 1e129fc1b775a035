=============================
Design Review of the Channel
=============================

1. Findings
===========

The plan of the channel was reviewed before design work by reviewers who had
only the requirements and the plan. Each finding is listed below with its
failing case, its severity, the fix taken into the plan and the bench, test or
run that covers it. A covering item marked pending is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The modified section's output exists only at the end of ph2, so a
       direct cascade gives -5.36 dB at 1 kHz and 42.3 dB at 4 kHz.
     - Serious
     - A flip-around resampler after each core samples at the end of ph2
       and holds through ph1.
     - ``tests/test_model.py``, bench ``response``
   * - R2
     - An unswitched feed-in capacitor with a continuous input gives
       -6.23 dB at 1 kHz.
     - Serious
     - The input plate of N02 C2 is switched on ph1e only.
     - ``test_continuous_input_equals_staircase`` and
       ``test_unswitched_feedin_with_continuous_input_is_off``
   * - R3
     - Standard PMOS thresholds leave the tail no headroom at ss_cold, and
       switches near VCMO turn off.
     - Serious
     - lvt input pair in its own well, lvt transmission gates.
     - ``benches/ota_op.sp`` and ``benches/switch_ron.sp`` (hand runs),
       bench ``loop``
   * - R4
     - Preset and integrator reset together with the CMFB loop open run the
       shorted outputs to a rail.
     - Serious
     - Preset for one cycle, one cycle with the loop closed on the reset
       integrators, release on a ph2-to-ph1 boundary.
     - Bench ``wake`` (release common modes printed, 5 to 7 cycles at three
       corners), ``tests/test_sequencer.py``; the planted sequencer fault is
       pending
   * - R5
     - A supply ramp with ``en`` high leaves the sequencer in an arbitrary
       state.
     - Serious
     - Reset is ``en`` AND ``bias_ok``.
     - ``make wake-ramp`` (case 3 of bench ``wake``), bench ``startup``,
       ``tests/test_sequencer.py``
   * - R6
     - CI does not fit 30 minutes on the first plan's figures.
     - Serious
     - Measured CPU cost first, one response run, short benches for faults.
     - CI wall time in the datasheet
   * - R7
     - Per-run budgets below the filter's 2.1 ms settling time.
     - Serious
     - ``response`` reads 2 ms after each DC step, over 6 ms in all.
       The bench now fits its reads from 0.7 ms after the release with
       the filter's free responses, over a 2.2 ms record (Design Notes
       section 20.1).
     - Bench ``response``
   * - M1
     - An output read on the wrong phase reads near zero.
     - Minor
     - The output is read just before the falling edge of ``clk``.
     - ``test_swapped_edge_reads_the_reset_phase``,
       ``test_inverted_clock_reads_wrong``
   * - M2
     - A clock held high keeps ``gclk`` high through power-down.
     - Minor
     - Stated, and no static path depends on the clock level.
     - Bench ``power`` (both levels), bench ``wake`` case 2
   * - M3
     - kT/C noise of 1-unit branches is 182 uVrms.
     - Minor
     - Section 2 uses a 2-unit smallest branch.
     - Bench ``noise`` is pending
   * - M4
     - Settling budget without slew and feedback factor.
     - Minor
     - GBW 1.2 MHz at ss_cold, slew 0.4 V/us.
     - Bench ``loop``; the full-scale section step at ss_cold is pending

2. Cases of the Second Review
=============================

Three more cases were found later by reading the plan. Their state is given
below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Failing case
     - State
   * - S1
     - A 5 mV offset of the first amplifier leaves about 8 mV of differential
       output at cycle 20, which a wake bench without mismatch never sees.
     - Open, as L1 below. The own row ``wake_mismatch`` runs wake case 1 on
       the eight mismatch samples of bench ``dcgain`` at tt. The reset no
       longer stores the offset-driven switch drop (Design Notes section 4),
       but the offsets still settle through the filter poles (Design Notes
       sections 5 and 7). Listed in ``signoff/pending``.
   * - S2
     - A slow supply ramp with ``en`` high completes the sequence before the
       amplifiers have headroom.
     - ``bias_ok`` includes a supply-good condition: it rises at 1.39 V at
       tt, 1.51 V at ss_cold and 1.29 V at ff_hot (bench ``startup``,
       schematic, clean-clone CI of commit f4a2468) and falls at 1.27 V,
       1.41 V and below 1.2 V (hand decks, schematic, Design Notes section
       14).
       Case 3 of bench ``wake`` ramps the supply over 2 ms with ``en``
       high. It runs as ``make wake-ramp``, outside CI since commit
       2023826, and settled 4, 4 and 5 cycles after the end of the ramp at
       tt, ss_cold and ff_hot in its last CI run (commit 6aefa52, own row
       ``wake_ramp``), against the wake limit of 20 cycles.
   * - S3
     - The valid instant of the output is not defined at the pins.
     - ph1 is ``clk`` high, the output is valid from 4 us after the rising
       edge of ``clk`` until its falling edge, and every bench reads it from
       the ``clk`` pin.

3. Review of the First Landing
==============================

The first-cut channel was read and rerun at tt and ss_cold. Each finding is
listed below with the state after the following changes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - Wake case 1 on four mismatch samples takes 10, 45, 27 and 5 cycles,
       because the amplifier offsets settle through the filter poles.
     - Serious
     - Open. Six candidates were run on the charge model with 400 draws
       (Design Notes section 7). Only a start-up boost of every integrator
       branch meets the limit, at more than twice the capacitor area, and it
       was not built.
     - Own rows ``wake_mismatch`` and ``ready_margin_mismatch`` (bench
       ``dcgain``, eight samples at tt, ``make mismatch-corners`` at
       ss_cold and ff_hot), both listed in ``signoff/pending``
   * - L2
     - The sequencer forces ``trtol=1``, which triples the cost of a run.
     - Serious
     - The flops' internal nodes carry no capacitance, so coarse steps over
       the clock edge lose their state. A breakpoint guide in the benches'
       fixture keeps the steps short at the edges, and the default ``trtol``
       serves elsewhere (Design Notes sections 2 and 8).
     - Every channel bench at three corners, ``make slow-clock`` (8 ns
       edge), the ``response`` comparison of Design Notes section 8
   * - L3
     - The preset discards the held CMFB charge, so a wake after operation
       is no faster than a first power-up.
     - Minor
     - Open. The sequencer has no record of a previous operation that
       survives its reset, nor a limit on the power-down time.
     - Listed in ``signoff/pending``
   * - L4
     - VCMI follows the supply (5/18 of VDD).
     - Minor
     - Kept ratiometric, with its reason in Design Notes section 10, and
       both levels stated against supply in the datasheet.
     - Datasheet, operating conditions
   * - L5
     - The gain at 1 kHz is 0.19 dB from ideal at tt.
     - Minor
     - Not a ratio error. The channel charge of the C2 transmission gate
       adds about 0.13 dB (Design Notes section 9). The window is met at
       every corner.
     - Bench ``response`` at three corners

The hand bench ``ota_op`` now holds the enabled amplifier in reset as the
channel does, with the first-stage short closed and the section's own reset
switches on its inputs and outputs. Its figures are given below.

.. list-table:: Amplifier in reset, hand bench ``ota_op``
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Input pair VSG
     - 0.581 V
     - 0.765 V
     - 0.414 V
   * - Tail VSD
     - 0.719 V
     - 0.355 V
     - 1.066 V
   * - Output common mode
     - 0.898 V
     - 0.806 V
     - 0.990 V
   * - First-stage output
     - 0.549 V
     - 0.615 V
     - 0.491 V
   * - cmc less vbref
     - 2.0 mV
     - 1.8 mV
     - 2.8 mV
   * - Supply current, enabled
     - 9.66 uA
     - 9.19 uA
     - 10.01 uA
   * - Supply current, powered down
     - 0.130 nA
     - 0.082 nA
     - 8.09 nA

The offset fix of L1 has not been built, so the review of a changed plan
that a new circuit would need has not been held yet.

4. Review of the Wake-Up Boost
==============================

The wake-up boost (Design Notes section 7) changes the sections, the
sequencer and the clocking, so the specification and the changed part of
the plan were given to a reviewer who had no part in the design, before
any transistor run.

The boost was withdrawn in commit 4296a42, because its sequencer did not run
reliably in the clean-clone CI run of commit 36faa2b (Design Notes section
13.3), and it returns in later work. The findings are listed below with
their fixes and covering runs, which were taken out with the boost and apply
again when it returns.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - When ``boost`` falls on a rising clock edge, at the end of the last
       boosted ph2, the parking phases come from one gate and the boost
       phases from two. For one inverter delay (0.1 to 0.2 ns at ss_cold)
       the S21 and S22 boost capacitors then connect both to the second
       integrator's output and to VCMO, and every boost top plate both to
       its summing node and to VCMI. The charge moved is below 0.1 mV on
       the first integrator, but the order of the switches is wrong.
     - Low
     - The ``boost`` pin is taken from a flop on the falling clock edge,
       half a period after the count ends, in ph1. Then every boost top
       plate already sits on VCMI and the S21 and S22 boost bottom plates
       on VCMO, so only the S01 and I12 boost bottom plates move, and
       without a path to a summing node.
     - Icarus testbench of the sequencer (``boost`` checked in every
       half cycle); bench ``wake``. Both checks of ``boost`` were
       withdrawn with it.
   * - B2
     - The change adds about 410 devices to about 1200 in the channel
       (boost switches, gated phases, a larger sequencer), so every
       channel run costs about a third more CPU time.
     - Low
     - None in the circuit. The cost of each bench is measured in the
       clean-clone run and given in the README.
     - README section 5. It now gives the cost of commit 4296a42,
       without the boost.

The reviewer also worked the following cases through without a fault. The
charge model reproduces the chosen figures (all of 400 draws within 5 mV by
period 13 at each corner's sigma, 8.69 mV of sigma for 99 %, and a shorter
boost of 13 or 12 periods still needs 7.7 or 6.4 mV). The counter starts one
edge after the release, ``ready`` has a single changing input, and a drop of
``en`` or ``bias_ok`` during the boost restarts the count. The boost switches
are the existing switches at the same nodes, with an RC of at most 75 ns. The
per-cycle charge injection of the boost switches adds about 0.2 mV on the
first integrator over the whole boost. A ``loop`` copy with the boosted loads
gave at least 70 degrees of phase margin at ss_cold and ff_hot. In
power-down every boost capacitor sits at 0 V, and the added kit cells leak
less than 0.16 uA at 100 C.

5. Review of Commit d4bb88c
===========================

A review of commit d4bb88c found four things that held later work back.
Each is listed below with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Commit 4296a42 withdrew the supply-good fix of commit 36faa2b with the
       boost, although it stands alone, so 3 of 8 mismatch samples at
       ss_cold dropped ``bias_ok`` at a steady 1.62 V and reran the wake
       sequence. The notes of the boost, the lost clock edges, the Johnson
       counter and the supply-good threshold went with it.
     - Serious
     - The fix is back in ``spice/bias.spice`` unchanged, and the notes are
       back in Design Notes sections 2, 7, 13 and 14, with the withdrawal
       and its reasons.
     - ``startup`` on eight samples at ss_cold: 1.474 to 1.528 V. ``dcgain``
       on eight samples at ss_cold: no restart (Design Notes section 14).
       Row ``restarts_dcgain`` in CI at tt.
   * - C2
     - CI's benches took about 306 CPU-minutes, so CI on a two-core machine
       would need about 155 minutes against its 120-minute limit.
     - Serious
     - ``response`` and ``dcgain`` run the sequencer's RTL through
       ``d_cosim`` with the kit's output buffers, and the guide covers only
       the stretches in which the clock runs (Design Notes sections 8.1 and
       8.2). A shorter ``dcgain`` record was tried and rejected (8.3).
     - README section 5, from the clean-clone CI run of commit 39a9298
       pinned to two cores: 8240 s and about 261 CPU-minutes, so the
       targets of 100 minutes and 150 CPU-minutes are missed, and the
       120-minute limit of a two-core machine too (``ci_time`` in
       ``signoff/pending``).
   * - C3
     - ``response`` at ff, 1.98 V, -40 C did not finish within its
       90-minute time-out, so that crossing has no gain at 1 kHz.
     - Moderate
     - The outside runs get four times CI's time-outs, and the crossing was
       run to its end.
     - Design Notes section 11: ``signoff sim build/outside.toml response
       --corner ff_1v98_cold``, RTL deck, 52 minutes, -5.763 dB at 1 kHz,
       48.55 dB at 4 kHz.
   * - C4
     - With a full-scale 200 Hz tone the running channel reran the wake
       sequence at ss_cold and at ff, 1.98 V, 27 C, because ngspice settled
       a flop of the sequencer into its other state.
     - Serious
     - Estimated wire loads on every net of the sequencer, written by the
       netlist generator, wire loads on the nets between blocks, ``xmu``
       at 0.25 in the benches that run the transistor sequencer, and a
       restart count with an own row in every channel bench (Design Notes
       section 15).
     - ``make tone-long`` at four corners and ``make tone-reference``
       (Design Notes section 15); rows ``restarts_response``,
       ``restarts_dcgain``, ``restarts_wake`` and ``restarts_power`` in CI,
       0 in every run of commit 39a9298. Still open: at a release of the
       reset with no clock edge near, the register skipped a state in wake
       case 2 at ss_cold in that run (``reset_release`` in
       ``signoff/pending``).

6. Distortion Findings of the Review of Commit d4bb88c
======================================================

The same review found the channel's distortion at ff_hot growing past the
specification's limit over a 12.2 ms record, and the second integrator's
virtual ground moving between the phases. Each finding is listed below with
its fix and the run that covers it (Design Notes section 16).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The second integrator's virtual ground sat 0.37 V (ss_cold) and
       0.43 V (ff_hot) above vcmi at the end of every ph1, because beta's plates were shorted to it in
       ph2 and its bottom plate then carried beta's common-mode charge onto
       it. At ss_cold the input pair's tail source left saturation in ph1.
     - Serious
     - Beta is reset to the references in ph2 (top plate to vcmi, bottom
       plate to vcmo), which leaves the section's differential function as
       it was. The review's example, the bottom plate alone on vcmo, would
       have made beta a second alpha and was not built.
     - ``make section-tone`` at ff_hot, tt and ss_cold, 12.2 ms: within
       12 mV of vcmi at the end of both phases; at ss_cold the tail source
       315 mV above its saturation voltage (23 mV below before). CI of
       58d05ce: gain at 1 kHz -5.86, -5.90, -5.84 dB, rejection 48.66 dB.
   * - D2
     - The distortion figures were read at ngspice's default accuracy,
       whose read errors (up to 1.3 mV in section 1, 0.15 mV at the output)
       are of the size of the harmonics at -70 dB.
     - Serious
     - ``benches/tone.sp`` and ``benches/section_tone.sp`` run at the
       distortion accuracy, ``trtol=1`` and ``reltol=3e-4``, by default.
     - Five settings on 0.5 ms at ff_hot against the reference (Design
       Notes 16.2); over 12.2 ms the defaults read 6.6 dB less distortion
       and a fundamental 1.3 % lower than the reference (16.5); the
       distortion accuracy itself is not yet checked over 12.2 ms.
   * - D3
     - The first window after the wake-up read about -49 dB at every
       corner.
     - Moderate
     - That is the filter's response to the tone's start (charge model);
       the windows start 2.5 ms after the release.
     - Design Notes 16.4; tests in ``tests/test_post.py``.
   * - D4
     - The distortion at ff_hot grew from -69 to -59 dB between the windows
       that end at 7 and 12 ms.
     - Serious
     - The growth is the solver's: at the reference the section of commit
       2e817f2 read -55.04 dB in every window from 8 to 12 ms, against -61.6
       to -62.1 dB at the defaults. That -55 dB is the circuit's. After the
       change of D1 the section at the distortion accuracy reads -56.3 dB at
       ff_hot, -63.2 dB at tt and -61.9 dB at ss_cold in every window of
       12.2 ms: no growth, but far above the target of -70 dB; D5 gives the
       cause.
     - Design Notes 16.3, 16.5 and 16.6; ``tone_distortion`` in
       ``signoff/pending`` while the target of -70 dB is not shown.
   * - D5
     - (Found in this work, not by the review.) N02's input switch opened on
       ph1e with N02's other plate wired to the second virtual ground, so its
       channel charge, a nonlinear function of the input, went into the ph1
       charge amplifier each cycle; it made most of the distortion at ff_hot.
     - Serious
     - N02 gets a virtual-ground switch on its top plate that opens on ph1e,
       and its input switch moves to ph1, as in every other branch; the
       charge model is unchanged.
     - Variants at 1 kHz, ff_hot (Design Notes 16.7): -68.3 dB before, -79.4 dB
       with N02's input switch ideal, -80.8 dB with every switch ideal,
       -84.7 dB with the fix. At 200 Hz (6.2 ms, 16.8) the fix takes ff_hot
       from -56.3 to -68.3 dB, leaves tt at -61.9 dB and makes ss_cold
       worse, -57.0 against -61.9 dB, for a reason not yet found. ``make
       tone-long`` has not been run on the fix.

7. Distortion Findings of the Review of Commit 4cc8128
======================================================

A review of commit 4cc8128, with no part in the section's design, read its
netlists and Design Notes sections 9 and 16 and listed five places where
signal-dependent charge still reached an integrating capacitor. Its charges
and shares were estimates, not runs. Each item was run on the section at
ss_cold with the 200 Hz tone (Design Notes section 17), and is listed below
with the result.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The first integrator's top-plate switches (2 um) carry about 1 fC
       each, and the share that S01 and S21 keep follows the resistance of
       their bottom-plate gates, which pass the input and the second
       integrator's output.
     - Serious
     - Kept. The first integrator's top-plate switches are 0.42 um wide.
     - Section 2's output at ss_cold -61.91 dB against -56.98 dB before
       (Design Notes 17.2).
   * - E2
     - N02's top-plate switch opened on ph1e with beta's, so its charge on
       the second virtual ground had alpha alone as feedback and went whole
       into C2.
     - Serious
     - Kept. Beta's top plate opens with ph1, after N02's, so most of that
       charge leaves with beta's reset. N02's switch is 0.42 um (E4).
     - -70.12 dB against -68.69 dB with E1 and E4 alone (Design Notes 17.2).
   * - E3
     - C2's bottom-plate gate opens at the end of ph2 with C2's top plate on
       the virtual ground, so its charge, a function of the output, is kept
       (the gain error of Design Notes section 9).
     - Serious
     - Kept. A half-size dummy gate on each of C2's bottom plates, on the
       opposite phase. Run together with E5 first, where E5's own
       distortion hid it.
     - -80.48 dB against -70.12 dB with E1, E4 and E2 alone; -52.80 dB
       against -52.23 dB on top of E5 (Design Notes 17.2). At tt and ff_hot
       the section reads -60.82 and -65.08 dB with it, and was not run there
       without it (17.3).
   * - E4
     - The same division at I12, S22, N02 and the resampler's top-plate
       switches.
     - Serious
     - Kept. Every branch's top-plate switch is 0.42 um; only beta's and
       the resets keep 2 um.
     - -68.69 dB against -61.91 dB with E1 alone (Design Notes 17.2).
   * - E5
     - The signal gates' resistance peaks at 16.7 kohm near 0.9 V at ss,
       1.62 V, -40 C.
     - Moderate
     - Not kept. A 7 um PMOS cuts the peak to 4.4 kohm, but the distortion
       rose by 18 dB at ss_cold. An NMOS of equal gate area recovers 11.7 dB
       of it, so the two halves' unequal charge makes most of the loss; the
       path of the rest to an integrator was not found.
     - -52.23 dB against -70.12 dB without it, -63.92 dB with the equal-area
       NMOS, -52.47 dB alone on commit 8b16933 (Design Notes 17.2).
