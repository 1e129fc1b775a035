=====================================
Hogback-Crossover Lowpass Channel
=====================================

1. Description
==============

The channel is a fourth-order Linkwitz-Riley lowpass of 1 kHz for a 60 kHz
switched-capacitor band-split network, fully differential at 1.8 V in SKY130.
Two modified Fleischer-Laker type-F biquads are placed in cascade. Each is a
Butterworth section with a Q of 0.707, bilinear and prewarped, whose second
integrator is a Qiuting integrator so that the capacitor spread stays near
the square root of the plain type-F value. A flip-around resampler after each
section samples the second integrator at the end of ph2 and holds it through
ph1, so each section takes its input and gives its output in ph1. The
feed-in capacitor N02 C2 is on the input and the virtual ground in ph1 only,
and floats in ph2, so a continuous input gives exactly the response of a
held one; its virtual-ground switch opens first, on ph1e, so that the input
switch's charge stays off the virtual ground (Design Notes, section 16). The second
integrator's feedback capacitor beta is reset to the references in ph2, so
both virtual grounds stay at VCMI in both phases (Design Notes, section 16).

In power-down the integrating capacitors are held in reset and the
common-mode feedback capacitors are isolated with their operating charge.
The wake-up sequencer presets those capacitors for one cycle, closes the
common-mode loop on the reset integrators for one cycle and then releases the
integrators on a ph2-to-ph1 boundary. In reset each integrator's amplifier
has its inputs on VCMI, its outputs shorted and its first-stage outputs
shorted, so its input offset leaves no charge on the integrating capacitors.

The amplifiers' offsets (5.6 mV standard deviation at tt, 5.4 mV at ss_cold
and 5.5 mV at ff_hot, hand bench ``ota_offset``) move the final output by
tens of millivolts, and the filter reaches that value through its own poles.
With mismatch the output therefore settles later than the specification's
20 cycles in some samples, and ``ready`` can rise before it has settled. Both
are open items (Design Notes, section 7). At ss_cold, three of eight
mismatch samples once dropped ``bias_ok`` during operation at 1.62 V and ran
the wake sequence again; the supply-good fix mended that (Design Notes,
sections 12 and 14).

2. Pins
=======

The channel's pins are listed below.

===========  =========  ==========================================================
Pin          Direction  Function
===========  =========  ==========================================================
vdd, vss     supply     1.62 to 1.98 V
inp, inn     input      differential input, common mode VDD/2
outp, outn   output     differential output, common mode VDD/2, valid in ph1;
                        load at most 2 pF a side (section 3)
clk          input      60 kHz clock, ph1 while high
en           input      enable, asynchronous
ready        output     high from the ninth clock cycle after enable
===========  =========  ==========================================================

3. Operating Conditions
=======================

The channel works over the conditions below. Both reference levels are made
by a divider of the supply and follow it (Design Notes section 10). The
output load is part of the load on the resampler of the second filter
section, which drives the pins in ph1. The channel benches put 2 pF from
each output to ground, and every channel figure of section 5 is made with
that load; bench ``loop`` loads that resampler with a 33.9 um MIM capacitor
a side (2.32 pF in the kit's model at tt).

============================  ==================  =====================
Condition                     Value               Note
============================  ==================  =====================
Supply VDD                    1.62 to 1.98 V      1.8 V typical
Temperature                   -40 to 85 C
Clock                         60 kHz              50 % duty cycle
Clock edge at the pin         2 to 8 ns           ``make slow-clock``
Input and output common mode  VDD/2               0.81 to 0.99 V
Virtual ground VCMI           5/18 of VDD         0.45 to 0.55 V
Output valid                  ph1, from 4 us      read at ``clk`` falling
Output load                   2 pF at most        each of outp, outn
============================  ==================  =====================

4. Timing
=========

ph1 is ``clk`` high. The output is valid from 4 us after the rising edge of
``clk`` until its falling edge, and returns to common mode in ph2, when the
resampler samples the next value. A user samples the output at or just before
the falling edge of ``clk``. The input is sampled at the end of ph1 (shortly
after the falling edge of ``clk``) and may change at any time.

The sequence after ``en`` rises is given below in cycles of ``clk``. The
sequencer's reset is ``en`` AND ``bias_ok``. ``bias_ok`` rises once the beta
multiplier runs and the supply passes the supply-good threshold (1.39 V at
tt, 1.51 V at ss_cold and 1.29 V at ff_hot on the 20 us ramp of bench
``startup``, schematic, clean-clone CI of commit f4a2468). It falls again only at a lower supply: on a 200 us ramp the
bias block alone rises at 1.346 V and falls at 1.271 V at tt, rises at
1.472 V and falls at 1.412 V at ss_cold, and rises at 1.233 V at ff_hot and
stays high down to the ramp's lowest 1.2 V (hand decks, schematic, Design
Notes section 14). So the channel keeps running on a falling supply below
the operating range down to those levels, and is not held in reset there.

=====  ====================================================================
Cycle  Action
=====  ====================================================================
0      bias and references start
1, 2   reset release synchronised, clock gate closed
3      gated clock runs, integrators in reset, CMFB capacitors preset
4      preset released, CMFB loop closed on the reset integrators
5      integrators released on a rising edge of ``clk``
9      ``ready`` asserted
=====  ====================================================================

5. Characteristics
==================

The figures below come from ngspice runs with the kit's models, in which
the six amplifiers are extracted from their drawn layout (capacitance only)
and every other block is its schematic, at tt (1.8 V, 27 C) unless a corner
is named. Each row names its bench. The limits are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 12 12 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Gain at 1 kHz below DC gain
     - -6.5 to -5.5 dB
     - -5.98 dB
     - -5.97 dB
     - -5.98 dB
     - ``response``
   * - Output at 4 kHz below DC gain
     - at least 44 dB, tt
     - 48.66 dB
     - 48.74 dB
     - 48.72 dB
     - ``response``
   * - DC gain, eight mismatch samples
     - -0.3 to 0.3 dB, tt
     - -0.033 to +0.047 dB
     - not run
     - not run
     - ``dcgain``
   * - Output offset, eight mismatch samples
     - none
     - -36.8 to +23.3 mV
     - not run
     - not run
     - ``dcgain``
   * - Wake-up, cases 1 and 2
     - at most 20 cycles
     - 6 / 7 cycles
     - 7 / 8 cycles
     - 7 / 8 cycles
     - ``wake``
   * - Wake-up after a 2 ms supply ramp
     - at most 20 cycles
     - 4 cycles
     - 4 cycles
     - 5 cycles
     - ``make wake-ramp``
   * - Wake-up, case 1, eight mismatch samples
     - at most 20 cycles
     - 10 to more than 24 cycles, 5 of 8 over (not met)
     - not run
     - not run
     - ``dcgain``
   * - Ready margin, cases 1 and 2
     - at least 0 cycles
     - 3 / 3 cycles
     - 2 / 2 cycles
     - 2 / 2 cycles
     - ``wake``
   * - Ready margin, eight mismatch samples
     - at least 0 cycles
     - -14.5 to -1 cycles, 8 of 8 below (not met)
     - not run
     - not run
     - ``dcgain``
   * - Amplifier DC gain, worst position
     - at least 60 dB
     - 78.9 dB
     - 80.5 dB
     - 74.5 dB
     - ``loop``
   * - Amplifier phase margin, worst position
     - at least 60 deg
     - 80.4 deg
     - 84.1 deg
     - 77.0 deg
     - ``loop``
   * - CMFB phase margin, worst position
     - at least 60 deg
     - 94.6 deg
     - 96.2 deg
     - 91.4 deg
     - ``loop``
   * - Bias settling, worst case
     - at most 10 us
     - 1.06 us
     - 1.19 us
     - 0.96 us
     - ``startup``
   * - Supply current, enabled
     - at most 80 uA, tt
     - 67.7 uA
     - 46.8 uA
     - 92.8 uA
     - ``power``
   * - Supply current, powered down
     - at most 0.5 uA
     - 0.0018 uA
     - 0.0013 uA
     - 0.058 uA
     - ``power``
   * - THD at 200 Hz, 1 V peak-to-peak differential, model
     - at most -60 dB
     - -100.5 dB
     - -104.5 dB
     - -83.3 dB
     - ``model``
   * - Model against transistors, gain at 1 kHz
     - at most 0.2 dB
     - 0.046 dB
     - 0.050 dB
     - 0.038 dB
     - ``agreement``
   * - Output noise, 20 Hz to 20 kHz, estimate (stretch)
     - at most 200 uVrms
     - 394 uVrms
     - 337 uVrms
     - 450 uVrms
     - ``noise``

The figures come from the sign-off run by ``.ci/run`` in a clean clone of
commit effa596, except the wake-up after a supply ramp, which runs as ``make
wake-ramp`` outside CI and comes from the clean-clone CI run of commit
6aefa52 on the same deck (4 cycles at tt again in ``make wake-ramp`` on
effa596). Limits marked tt are judged at tt alone, and the other corners'
figures of those rows are printed by the same run. The wake-up and ready
margin on mismatch samples are own rows of that run. The extracted amplifier
has other devices than its schematic, so these samples are other dies than
those of earlier runs, and the samples at ss_cold and ff_hot in Design Notes
section 12 were run on the schematic of earlier circuits. The figures of
commit c597fea on the schematic are in the README's results and in Design
Notes section 18.2. The model's distortion is its own figure: the
transistors read far more (Design Notes section 19.2), so the row is met by
a model that misses the mechanism of the transistors' distortion. The noise
figure is an estimate from ``.noise`` and kT/C and misses the stretch
target.

A section alone, with section 2 as its load, was also run by hand on the
schematic at ss_cold with a 1 V differential step
(``benches/section_step.sp``). The resampler's
output at the end of each ph1 equals the second integrator's output at the
end of the ph2 before it within 0.5 mV, and the first integrator moves by
-71.1 mV in the first ph2 against -72.0 mV from the charge model.

6. Design
=========

6.1 Capacitors
--------------

The branch capacitors of one side are given below in units of 0.1 pF
(cap_mim_m3_1, one instance per unit). Section 2 is section 1 scaled by two
for a lower kT/C noise. A fractional branch takes one piece of one to two
units drawn with the unit's perimeter-to-area ratio. The values come from
``hogback/design.py``.

=========  =========  =========
Branch     Section 1  Section 2
=========  =========  =========
C1         13.889     27.779
S01, S21   1          2
C2, beta   18.388     36.775
N02        1          2
alpha      1.058      2.115
I12        3.021      6.043
S22        2.935      5.870
Cr         4          4
=========  =========  =========

The charge-level model of ``hogback/section.py`` gives -6.021 dB at 1 kHz and
48.68 dB of rejection at 4 kHz for the cascade, and -6.230 dB at 1 kHz if the
feed-in capacitor were left unswitched with a continuous input.

The response and the step response of the ideal charge-level model are
plotted below. They are model curves, written by ``make plots``
(``hogback/plots.py``), not transistor simulations.

.. image:: img/response_model.png

.. image:: img/step_model.png

6.2 Amplifier
-------------

Every position uses one amplifier: a two-stage Miller-compensated OTA with a
pfet_01v8_lvt input pair in its own well, 9.7 uA at tt, with a switched-
capacitor common-mode feedback of 0.2 pF sense and 0.1 pF refresh
capacitors a side.

6.3 Switches
------------

The section uses three switches and a dummy gate, given below with their
sizes. Every branch capacitor is switched on both plates, and the top plate
opens on the early phase, so a bottom-plate gate's own charge lands on a
floating plate. The share of a top-plate switch's charge that its branch
keeps follows the resistance of the bottom-plate gate, which passes the
signal, so the top-plate switches are made as narrow as the kit allows.
C2's top plate stays on the virtual ground, so its gate's charge is taken
back by a half-size dummy gate on the opposite phase. The resistances are
the largest over the stated range at ss, 1.62 V, -40 C
(``benches/switch_ron.sp``, 1 uA forced).

===============  =====================================  ===============================  =====================
Switch           Devices (W/L in um)                    Placed on                        Resistance
===============  =====================================  ===============================  =====================
``tgate``        nfet lvt 3/0.15, pfet lvt 1.26/0.35    bottom plates, output shorts     16.7 kohm, 0.5-1.15 V
``vgsw``         nfet 0.42/0.15                         top plates of every branch       16.2 kohm, 0.3-0.55 V
``vgsw_wide``    nfet 2/0.15                            beta's top plate (two), resets   8.5 kohm, 0.3-0.7 V
``tgate_dummy``  nfet lvt 1.5/0.15, pfet lvt 0.63/0.35  C2's bottom plates               none, ends shorted
===============  =====================================  ===============================  =====================

The largest time constant is that of a ``tgate`` with section 2's C2
(3.68 pF), 62 ns, against a phase of 8.3 us less the non-overlap. Beta's
top plate opens with the main phase rather than the early one, after N02's
top plate, so the charge of N02's switch mostly leaves with beta's reset.

6.4 Amplifier Layout
--------------------

The amplifier (``amp``, OTA and CMFB) is drawn from the kit's device
generators by ``layout/amp.tcl`` (``make layout``) and measures 131 x 55 um
(7205 um2). The OTA is on the left and the CMFB on the right, each
mirrored about its own vertical axis, with the shared nets joined on metal3
in an 8 um gap between them. The outputs rise on metal3 to the top edge,
the supplies run on metal1 rails, and every other port is a metal2 stub on
the outer edges. The layout measures as follows (Magic extraction,
capacitance only, ``signoff run signoff/amp.toml``).

=====================================  =================================================
Item                                   Drawn
=====================================  =================================================
Input pair                             two 2/2 um units a side, dummy A B B A dummy,
                                       own n-well on ``tail`` with an n-tap guard ring
Second-stage drivers                   one device a side, four 5/1 um fingers
Miller capacitors and zero resistors   side by side, mirrored, resistors straight 40 um
CMFB capacitors                        one row, refresh, sense, sense a side, mirrored
CMFB switches                          NMOS row in a p-tap ring, PMOS row in an n-tap ring
Area                                   7205 um2
Wiring capacitance, all nets           589 fF
Output nets (``outp``, ``outn``)       98.0 fF, 96.8 fF
=====================================  =================================================

.. image:: img/amp_layout.png

7. Verification
===============

The sign-off configuration is ``signoff/lowpass.toml``. Its benches run at
tt, ss_cold (ss, 1.62 V, -40 C, high passives) and ff_hot (ff, 1.98 V, 85 C,
low passives). ``dcgain`` runs eight fixed-seed mismatch samples at tt. Rows
not yet met and parts not yet built are listed in ``signoff/pending``.
