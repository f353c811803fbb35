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

Supply rejection and baseline
-----------------------------

The psrr testbench, ``benches/psrr.sp``, chooses the trim code with the same calibration as the step testbench and holds it at the corner's supply and temperature. It then puts a 1 V AC ripple on VDD and prints ``psrr``, the ripple over its response at OUT at 1 MHz in dB, with ``trim_code`` and ``out_rest``.

The baseline testbench, ``benches/baseline.sp``, prints OUT's rest level as ``baseline`` in mV, once a run, with Q1's Vbe as ``q1_vbe`` and the follower's Vgs as ``follower_vgs``, both in V. The CSA configuration runs it on 40 mismatch samples with fixed seeds at tt and takes their sigma. The testbench holds code 0 instead of calibrating, because the trim capacitors carry no current at rest. ``tests/csa/test_baseline.py`` reads 488.606, 488.606 and 488.607 mV at tt at codes 0, 7 and 15, and fails if they spread by 10 µV or more.

Both rows are stretch rows, so signoff prints them and they gate nothing. These figures come from ``signoff run signoff/csa.toml`` on commit 83c01b7, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - trim_code
     - 7
     - 4
     - 10
   * - OUT at rest
     - 0.489 V
     - 0.479 V
     - 0.490 V
   * - psrr
     - 19.8 dB
     - 19.0 dB
     - 20.0 dB

The PSRR misses the stretch row's 30 dB at every corner. At 1 MHz the ripple reaches OUT mostly through A, which carries it at −21.1 dB at tt. The load's gate low-pass leaves the ripple at −27.8 dB between the load's source and gate, and the load turns that into a current into A. In a scratch copy of the schematic with the load's gate held to VDD by an ideal 1 nF capacitor, the PSRR at tt rose to 27.4 dB with A at −34.9 dB, so the remaining ripple reaches OUT by paths other than A.

Over the 40 samples the baseline has a sigma of 1.10 mV, against the stretch row's 5 mV, with a mean of 488.7 mV and samples from 486.5 to 491.3 mV.

``tests/csa/test_baseline.py`` checks one sample by hand, seed 7 with the kit's mismatch models at tt. A rests one Vbe plus Ib·Rf above VSS, and OUT one Vgs below A. Ib is the sum of the base currents of Q1's 16 units and Rf the sum of the DC resistances of the string's 24 units, both from the models' operating points in the same run.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Seed 7
   * - Q1's Vbe
     - 723.567 mV
   * - Ib
     - 197.52 nA
   * - Rf
     - 247.20 kΩ
   * - Ib·Rf
     - 48.828 mV
   * - Follower's Vgs
     - 284.399 mV
   * - Vbe + Ib·Rf − Vgs
     - 487.996 mV
   * - baseline
     - 487.996 mV

The test fails when the two differ by more than 0.5 mV. Leaving out Ib·Rf, taking it below VSS, adding Vgs or leaving out Vbe each misses by more than 48 mV.

Planted faults
--------------

Each fault is a patch in ``tests/cases/faults/`` whose first lines say that it is a deliberate test bug. The CSA configuration lists both as ``[[fault]]`` entries, and signoff plants each in a copy of the project and runs the row that must catch it.

.. list-table::
   :header-rows: 1
   :widths: 20 40 15 25

   * - Fault
     - Patch
     - Caught by
     - Result on commit 83c01b7
   * - ``feedback_doubled``
     - every group of the feedback ``cap_array`` doubled in ``cells/csa.toml``, 48 fixed units and trim groups of 2, 4, 8 and 16
     - ``spec:charge_gain``
     - caught. The calibration clamps to code 0, and the gain is 0.659 mV/fC at tt, 0.604 at slow_cold and 0.721 at fast_hot
   * - ``input_mirror_tripled``
     - two more copies of the load's cell beside ``Xload``, on A and ``LOAD_GATE`` with their reference units off at VDD, so that 90 output units mirror the one reference unit
     - ``spec:enc``
     - not judged, since that commit has no noise testbench yet. The fault stands in the pending list

latisk refuses a single 90:1 load cell, because its GDS view would be 86,928 bytes against the 50,000 byte limit, so ``input_mirror_tripled`` adds copies of the drawn cell. In a scratch operating point at code 7 the fault raised Q1's collector current from 147.5 to 434.2 µA at tt, from 144.1 to 411.0 µA at slow_cold and from 149.3 to 441.7 µA at fast_hot.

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
