Charge-sensitive amplifier
==========================

The CSA is a bipolar-input charge-sensitive amplifier for a 5 pF detector. It is built from latisk primitives so that you can place it unchanged on several chips. Its schematic, layout and testbenches are not built yet, so this guide describes the CSA as the project will build it, following the sections "The CSA" and "Specification" of *latisk architecture* and the second review in *Design review*.

Every figure in this guide is a design estimate from the plan, and some come from the small simulations made for the design review. Each is replaced by a figure from the project's own testbenches once one exists. The limits that the CSA must meet are the CSA configuration's locked limits, and this guide does not repeat them.

Design
------

Topology
~~~~~~~~

The input transistor Q1 is a common-emitter npn13G2 array. Its emitter is at VSS, its base is the input node IN, and its collector is the gain node A. A PMOS load, mirrored from the bias input IBIAS, feeds A. The load's gate is fed through an RC low-pass, an rppd resistor and a capacitor to VDD with a corner at or below 100 kHz. Without it, the 1:15 mirror would multiply the reference device's noise by 15 in current. The feedback network, cap_cmim units in parallel with an rppd resistor Rf, connects A back to IN.

An NMOS source follower buffers A to OUT. Its current sink is mirrored from the same reference at five times the reference current. The sink's gate has an RC low-pass of its own, to VSS, with a corner at or below 100 kHz. The follower sits outside the feedback loop, so without this filter the reference noise would reach OUT unreduced.

The follower and its sink are sized so that OUT at 200 fC stays above the sink's saturation voltage at every corner. The follower is 40 µm wide at 0.13 µm, biased near weak inversion, and the sink is wide and long, with a saturation voltage under 0.1 V. This gives an INL of 0.04 to 0.15% in DC transfer. The load must also stay saturated at slow_cold, where only about 0.30 V is left across it.

Q1 is drawn as one ``hbt_pair`` in parallel mode. Its units are split into two equal groups, each with its own base and collector strap, placed common-centroid and joined at the pair's ports. This keeps the base wiring short and symmetric.

Feedback from A
~~~~~~~~~~~~~~~

Feedback is taken from A, not from OUT, to save headroom. Rf carries only the base current, so A rests one Vbe above VSS, about 0.65 V hot to 0.79 V cold at 150 µA in 16 units. A follower inside the loop would need A at Vbe plus an NMOS Vgs, which is more than the lowest supply of the operating range.

Positive charge
~~~~~~~~~~~~~~~

The CSA is specified for positive input charge, so connect the detector so that IN collects holes. A then steps down by Q/Cf and OUT follows it. The follower's gain G_f is about 0.85 because its bulk is at VSS, so A falls by about 235 mV at 200 fC. That still leaves more than 0.4 V across Q1 at fast_hot, where A rests lowest. Negative charge would drive A up into the PMOS load, which runs out of headroom at the cold corner with low supply.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - IN
     - input
     - detector node, DC at one Vbe
   * - OUT
     - output
     - buffered output, steps down for positive charge
   * - IBIAS
     - input
     - reference current sunk from the block, 10 µA nominal
   * - TRIM<3:0>
     - input
     - feedback capacitance trim code, 1.2 V logic, static
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - supply
     - ground and substrate

Operating point
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Estimate
   * - Q1 emitter units
     - 16, with the final count set by the sizing study
   * - Q1 collector current
     - 150 µA
   * - Q1 beta
     - 753 (tt), 629 (slow_cold), 1,008 (fast_hot)
   * - A at rest
     - 0.775 V (tt), 0.846 V (slow_cold), 0.683 V (fast_hot)
   * - Rf
     - 250 kΩ, so that Ib·Rf stays near 50 mV
   * - Feedback capacitance
     - about 0.85 pF, trimmed so that the gain at OUT, follower included, is 1.0 mV/fC
   * - Follower current
     - 50 µA
   * - Supply current
     - about 0.22 mA

Gain trim
---------

A cap_cmim corner moves the capacitance by ±10%, which is as wide as the charge gain window. A fixed feedback capacitor would meet the window at the slow and fast cap corners only with a nominal gain of exactly 0.99 mV/fC and no other error, so the feedback capacitance is trimmed.

It is built from 25 fF units of one ``cap_array``, with a fixed group and four binary trim groups of 1, 2, 4 and 8 units. The top plates of all units connect to IN. Each trim group's bottom plate is switched to A when its bit TRIM<k> is high and to VSS when it is low. An NMOS switch is off at the rest level of A, so the switch to A is a transmission gate or a PMOS, and the switch to VSS is an NMOS. The switch to A is sized so that its on-resistance times its group's capacitance is at most 0.5 ns at the lowest A of every corner.

The trim range covers at least ±15% around the nominal, in steps of about 2.5%. The untrimmed gain of 0.82 to 1.08 mV/fC over the three corners lies inside it.

TRIM<3:0> is static. You trim a chip once, at 27 °C and 1.2 V, and it keeps that code at every other temperature and supply. Choose the code that brings the gain nearest to 1.0 mV/fC at 27 °C and 1.2 V, and hold it. The gain then drifts with temperature and supply, and the testbenches measure that drift instead of retrimming it away.

Each testbench that measures a row chooses its code as a calibration on the chip would. With the corner's process models and the mismatch sample at 27 °C and 1.2 V, it measures the gain at two codes, computes the code nearest to 1.0 mV/fC and clamps it to 0 to 15. It then holds that code while it measures at the corner's temperature and supply, and prints the code with the figures.

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Testbench
     - Prints
   * - step
     - charge_gain (mV/fC), rise_time (ns), supply_current (mA), trim_code
   * - linearity
     - inl (%)
   * - noise
     - enc (e-), flicker_corner (Hz)
   * - psrr
     - psrr (dB)
   * - baseline
     - baseline (mV)

All testbenches share these conventions.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Convention
   * - Detector
     - a 5 pF capacitor from IN to VSS
   * - Charge
     - a 1 ns current pulse into IN
   * - Load
     - 1 pF on OUT
   * - Bias
     - an ideal 10 µA sink on IBIAS
   * - Bias in the noise testbench
     - IBIAS driven from a transistor mirror, so that the noise of a real reference reaches the follower's sink and the load as it would on the chip
   * - Trim code
     - chosen with the corner's process models at 27 °C and 1.2 V, then held while the testbench measures at the corner's temperature and supply
   * - Shaper
     - an XSPICE ``s_xfer`` CR-RC with τ = 25 ns, in the testbench only
   * - Gain
     - measured at 20 fC
   * - INL
     - 0, 2, 5, 10, 25, 50, 100, 150 and 200 fC, the largest distance from the least-squares line in percent of the output at 200 fC
   * - PSRR
     - the ratio of a 1 V AC ripple on VDD to its response at OUT at 1 MHz

ENC is the rms noise at the shaper output from ``.noise`` over 1 kHz to 10 GHz, divided by the shaper's peak response per electron from a transient run of the same deck with 10 to 20 fC. The ``s_xfer`` state starts at zero while OUT starts at its rest level, and that start-up step still leaves 25 µV at the shaper output after 300 ns, against 55 nV per electron. The noise testbench therefore injects the charge only after 20τ and takes the peak from the level just before the pulse. It fails unless that level is still within 1% of the peak.

Noise and ENC
-------------

The noise testbench ``benches/noise.sp`` measures ENC behind the CR-RC shaper and the 1/f corner of the input-referred noise. Its post script ``benches/noise.py`` fits the input spectrum and prints each device's share of the output noise. You run it alone with

::

   signoff sim signoff/csa.toml noise --samples 0 --schematic

How the testbench measures
~~~~~~~~~~~~~~~~~~~~~~~~~~

The testbench chooses its trim code as the step testbench does. The calibration lives in ``benches/calibration.inc``, which the step, linearity and noise testbenches include, so all three choose the code the same way. It then holds the code at the corner's temperature and supply and runs these steps.

1. IBIAS is sunk by an NMOS mirror of two ``sg13_lv_nmos`` devices, 2 µm wide and 8 µm long, fed by an ideal 10 µA reference. The long devices hold the sunk current near 10 µA while IBIAS moves with the corner.
2. A transient run injects 20 fC at 500 ns, 20τ after the start, and takes the response from the shaper's level at 499 ns to its lowest level. The testbench fails unless the level before the pulse is within 1 % of that response (design review, finding 5).
3. ``.noise`` runs from 1 kHz to 10 GHz at the shaper output, 20 points a decade, with each device's spectrum. ENC is the integrated output noise divided by the response per electron.
4. The post script integrates each device's output spectrum over the same band and adds the devices of each instance of the CSA and of the testbench into one share. It fails when the shares miss the total by more than 0.1 %.
5. The post script fits the input-referred spectrum from 1 kHz to 1 MHz with a white level, a flicker part F/f, a plateau with one pole, and the series noise rising as f². The plateau is the thermal noise of the resistors of the two gate low-passes, which reaches the load's and the sink's gates below the low-pass corners. The fit fails when it misses any point by more than 2 % or puts a corner outside the band.

ngspice's own per-device totals in the integrated noise plot do not match the spectra for the kit's PSP devices, so the post script integrates the spectra itself. Its total agrees with ngspice's ``onoise_total`` within 0.04 %.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - enc
     - equivalent noise charge in electrons
   * - flicker_corner
     - F divided by the white level, the frequency where the 1/f part alone equals the white level, in Hz
   * - excess_corner
     - frequency where the 1/f part and the plateau together equal the white level, in Hz
   * - input_white_level, input_flicker_coefficient, input_plateau, input_plateau_corner, input_fit_worst_percent
     - the fitted terms in A²/Hz, A² and Hz, and the largest miss of the fit in percent
   * - share_NAME
     - the share of the output noise power of the instance NAME, in percent
   * - trim_code, out_rest, bias_current, bias_level
     - the held code, OUT at rest in V, and the current and level of IBIAS
   * - shaper_before_pulse, shaper_response, output_noise
     - the shaper's level before the pulse and its response in V, and the integrated output noise in V rms

Measured ENC
~~~~~~~~~~~~

These figures come from ``signoff run signoff/csa.toml --only spec`` on the schematic at commit 7286cc8.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 16 14 14 14

   * - Corner
     - Trim code
     - ENC (e-)
     - Level before the pulse (nV)
     - Response (mV)
     - flicker_corner (kHz)
     - excess_corner (kHz)
   * - tt
     - 7
     - 635.3
     - 25.7
     - 6.921
     - 21.3
     - 67.6
   * - slow_cold
     - 4
     - 566.6
     - 16.3
     - 6.961
     - 28.1
     - 68.7
   * - fast_hot
     - 10
     - 727.8
     - 25.6
     - 6.943
     - 14.1
     - 66.8

The IBIAS mirror sank 10.00 µA at tt, 9.89 µA at slow_cold and 10.09 µA at fast_hot.

1/f corner against the sizing study
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizing study puts the 1/f corner of the base current noise of 16 units at 150 µA at 35.5 kHz, against 2qIb alone. The CSA's corner at tt is lower, 21.3 kHz, for two reasons that the fit shows. Its white level, 1.349e-25 A²/Hz, is 2.1 times the 2qIb of the sizing study's 16-unit case, because the 250 kΩ of Rf adds about 6.6e-26 A²/Hz. Its flicker coefficient, 2.873e-21 A², is 1.27 times the base current's. The per-device spectra of the same run at 1 kHz show Q1's own flicker part about 3 % below that of the sizing study's 16 units, and the flicker noise of the MOS mirrors adding the rest. Above about 20 kHz the plateau of the gate low-passes' resistors takes over, so the whole excess reaches the white level only at 67.6 kHz. Both corners lie far below the shaper's peak at 6.4 MHz, and the two low-passes' resistors take 1.5 % of the output noise at tt.

Device shares at tt
~~~~~~~~~~~~~~~~~~~

The shares of the output noise power at tt, from the same run, are these. Instances below 0.01 % are left out of the table.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Share
     - Instance
     - Percent
   * - q1
     - Q1
     - 36.29
   * - load_cap
     - the load low-pass's capacitor XMload_cap
     - 27.70
   * - load
     - the PMOS load and its reference diodes
     - 15.84
   * - rf
     - Rf
     - 14.09
   * - follower
     - the source follower
     - 2.00
   * - sink
     - the follower's sink
     - 1.46
   * - load_filter
     - the load low-pass's resistor
     - 1.22
   * - sink_cap
     - the sink low-pass's capacitor
     - 0.98
   * - sink_filter
     - the sink low-pass's resistor
     - 0.26
   * - trim_switches
     - the trim switches and their inverters
     - 0.12

The bias mirror of the testbench takes 0.0019 % and the copy of the reference 0.0034 %, so the two gate low-passes keep the reference's noise out of the shaper's band (second review, case 3). The load low-pass's capacitor, a PMOS 10 µm long, takes 31.3 % at fast_hot, and its input-referred noise rises with frequency as series noise does. That points at the resistance of its long channel in series with its capacitance, so that the low-pass no longer holds the load's gate above a few MHz.

Unfiltered load
~~~~~~~~~~~~~~~

The comparison run of finding 1 removes the load's gate low-pass and puts the load's gate on IBIAS. It is the patch ``tests/cases/csa/unfiltered_load.patch``, which ``tests/csa/test_noise.py`` applies to a copy of the schematic and runs through the same testbench. The test fails unless ENC misses the 800 e- row at each corner and the load, its reference diodes in the copy and the bias mirror take more than half of the output noise.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - ENC (e-)
     - load (%)
     - copy (%)
     - bias_mirror (%)
     - q1 (%)
     - rf (%)
   * - tt
     - 1,027.9
     - 32.1
     - 26.4
     - 20.5
     - 13.7
     - 5.6
   * - slow_cold
     - 895.8
     - 30.6
     - 25.1
     - 20.2
     - 16.8
     - 5.6
   * - fast_hot
     - 1,195.2
     - 33.9
     - 27.7
     - 20.1
     - 11.2
     - 5.4

Hand checks
~~~~~~~~~~~

``tests/csa/test_noise.py`` checks the testbench by hand three times.

The load's noise on the unfiltered copy at tt is (N + 1)·4kTγ·g_m at A. N is 15, the 60 load fingers over the 4 reference diode fingers on IBIAS, 2 in the load's mirror and 2 in the copy. g_m is the load's, 1.567 mS. γ is that of one load finger alone at the load's gate and drain levels, 1.141 in the kit's PSP model against 2/3 for a long channel in strong inversion. The thermal channel noise of the load and its reference diodes, referred to a current into A at 1 MHz, is 4.604e-22 A²/Hz against 4.740e-22 A²/Hz by hand, 2.9 % low.

A 100 kΩ resistor from IN through 1 µF to VSS has an ENC of 386.1 e- by the CR-RC formula at 27 °C. Its share of the output noise at tt gives 372.5 e-, 3.5 % low. The formula takes the CSA as an ideal integrator, and the decay through Rf lowers the measured figure by a few percent.

A behavioural stand-in of the CSA with 1 kΩ at OUT as its only noise gives 149.98 e- against 150.00 e- by hand, with the 1 ns pole of that resistor and the 1 pF load taken into the integral. The stand-in also runs the 1 % rule just either side of its limit, with a ramp on OUT that holds the shaper at 0.98 % and 1.02 % of its response before the pulse.

Corners and crossings
---------------------

CI runs the corners tt, slow_cold and fast_hot of the CSA configuration's locked limits, which also set the operating range of supply and temperature. Before the corners count as closed, the testbenches named below are run once outside CI at each crossing. Each failure is either mended or added as a row of the pending list.

.. list-table::
   :header-rows: 1
   :widths: 24 7 7 10 9 11 32

   * - Crossing
     - MOS
     - HBT
     - RES, CAP
     - Supply
     - Temperature
     - Testbenches
   * - slow and cold
     - ss
     - wcs
     - wcs
     - 1.14 V
     - -20 °C
     - the shortest testbench
   * - fast and hot at low supply
     - ff
     - bcs
     - bcs
     - 1.14 V
     - 85 °C
     - the shortest testbench and the linearity testbench
   * - slow transistors, fast passives
     - ss
     - wcs
     - bcs
     - 1.2 V
     - 27 °C
     - the shortest testbench
   * - fast transistors, slow passives
     - ff
     - bcs
     - wcs
     - 1.2 V
     - 27 °C
     - the shortest testbench
   * - slow and hot at low supply
     - ss
     - bcs
     - bcs
     - 1.14 V
     - 85 °C
     - the shortest testbench and the linearity testbench

The last crossing is the worst case for output headroom. There A rests lowest and the follower's Vgs is highest, so OUT at 200 fC comes closest to the sink's saturation voltage.
