Charge-sensitive amplifier
==========================

The CSA is a bipolar-input charge-sensitive amplifier for a 5 pF detector. It is built from latisk primitives so that you can place it unchanged on several chips. Its schematic is ``csa/csa.spice``, its cells are described in ``cells/csa.toml``, and its step, linearity, noise, PSRR and baseline testbenches run in CI on the schematic. The layout is not built yet.

Each figure in this guide names the run that gave it. The limits that the CSA must meet are the CSA configuration's locked limits, and this guide does not repeat them. The second review in *Design review* sets several of the rules below.

Design
------

Topology
~~~~~~~~

The input transistor Q1 is a common-emitter npn13G2 array. Its emitter is at VSS, its base is the input node IN, and its collector is the gain node A. A PMOS load, mirrored from the bias input IBIAS, feeds A. The load's gate is fed through an RC low-pass, an rppd resistor and a capacitor to VDD with a corner at or below 100 kHz. Without it, the load mirror would multiply the noise of its reference by the mirror ratio. The feedback network, cap_cmim units in parallel with an rppd resistor Rf, connects A back to IN.

An NMOS source follower buffers A to OUT. Its current sink is mirrored from the same reference at five times the current of its own reference diode. The sink's gate has an RC low-pass of its own, to VSS, with a corner at or below 100 kHz. The follower sits outside the feedback loop, so without this filter the reference noise would reach OUT unreduced.

The follower and its sink are sized so that OUT at 200 fC stays above the sink's saturation voltage at every corner, and the load stays saturated at slow_cold, where the least voltage is left across it.

Q1 is drawn as one ``hbt_pair`` in parallel mode. Its units are split into two equal groups, each with its own base and collector strap, placed common-centroid and joined at the pair's ports. This keeps the base wiring short and symmetric.

Feedback from A
~~~~~~~~~~~~~~~

Feedback is taken from A, not from OUT, to save headroom. Rf carries only the base current, so A rests one Vbe above VSS plus Ib·Rf, 0.773 V at tt, 0.848 V at slow_cold and 0.679 V at fast_hot. A follower inside the loop would need A at Vbe plus an NMOS Vgs, which is more than the lowest supply of the operating range.

Positive charge
~~~~~~~~~~~~~~~

The CSA is specified for positive input charge, so connect the detector so that IN collects holes. A then steps down by Q/Cf and OUT follows it. The follower's gain G_f is 0.863 at tt because its bulk is at VSS, so A falls by about 230 mV at 200 fC. Negative charge would drive A up into the PMOS load, which runs out of headroom at the cold corner with low supply.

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
     - buffered output for a load of up to 1 pF, steps down for positive charge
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

In SPICE the subcircuit is ``csa IN OUT IBIAS TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS``.

Schematic
---------

``csa/csa.spice`` holds the subcircuit ``csa``. Every matched device is an instance of a cell of ``cells/csa.toml``, which ``make`` builds with the primitive matrix into ``build/gds``, ``build/spice`` and ``build/lef``, so the layout will place the same cells and LVS can match them. The schematic includes each cell's netlist from ``build/spice``, so run ``make`` before you simulate it. The trim switches, their inverters, the follower and the two filter capacitors are single kit devices, which nothing needs to match. No ideal element is in the block.

The cells that the primitive matrix also holds keep its description, and ``tests/csa/test_cells.py`` fails when the two differ. The three cells that only the CSA uses, ``res_array_load_filter``, ``mos_mirror_p30x1_split`` and ``mos_mirror_p2x1``, are outside the matrix's signoff run. On commit 88e3c7e they were clean in drc, lvs and lef in a scratch signoff configuration that held only them, and ``make test`` runs the own checks on them. ``res_array_load_filter`` at its present 16 units was clean again in drc, lvs, pex and lef on commit a2ee319, in a scratch configuration that held only it.

.. list-table::
   :header-rows: 1
   :widths: 20 20 28 32

   * - Part
     - Instance
     - Cell or device
     - Size
   * - Q1
     - ``Xq1``
     - ``hbt_pair_q1``
     - 16 npn13G2 units in parallel, 8 + 8 in two rows
   * - Rf
     - ``Xrf``
     - ``res_array_rf``
     - 24 rppd units of 0.5 × 20 µm in series
   * - Feedback capacitance
     - ``Xfeedback``
     - ``cap_array_feedback``
     - 25 fF cap_cmim units, 24 fixed on A and trim groups of 1, 2, 4 and 8
   * - Trim switch to A
     - ``XMgate00p`` to ``XMgate37n``
     - sg13_lv pmos and nmos, a transmission gate
     - units of 3 µm each at 0.13 µm, 1, 2, 4 and 8 of them for the groups of 1, 2, 4 and 8
   * - Trim switch to VSS
     - ``XMground00`` to ``XMground37``
     - sg13_lv nmos
     - units of 1 µm at 0.13 µm, 1, 2, 4 and 8 of them
   * - Trim inverters
     - ``XMinvert0p`` to ``XMinvert3n``
     - sg13_lv pmos and nmos
     - 1 µm and 0.5 µm at 0.13 µm
   * - Load
     - ``Xload``
     - ``mos_mirror_p30x1_split``
     - 30 output units and one reference unit, each two fingers of 2 µm at 1 µm
   * - Load filter
     - ``Xload_filter``, ``XMload_cap1``, ``XMload_cap2``
     - ``res_array_load_filter`` and sg13_lv pmos
     - 16 rppd units of 0.5 × 50 µm, and a PMOS gate to VDD in two parallel leaves, each 112.5 µm wide in 6 fingers at 2.5 µm
   * - Reference copy
     - ``Xcopy``
     - ``mos_mirror_p2x1``
     - 2 output units and one reference unit, fingers of 2 µm at 1 µm
   * - Sink
     - ``Xsink``
     - ``mos_mirror_n5x1_split``
     - 5 output units and one reference unit, fingers of 5 µm at 1 µm
   * - Sink filter
     - ``Xsink_filter``, ``XMsink_cap``
     - ``res_array_filter`` and sg13_lv nmos
     - 39 rppd units of 0.5 × 50 µm, and an NMOS gate of 24 × 10 µm to VSS
   * - Follower
     - ``XMfollower``
     - sg13_lv nmos
     - 160 µm in 32 fingers at 0.5 µm

The inner nets are ``A``, ``LOAD_GATE``, ``SINK_REF``, ``SINK_GATE``, the trim groups' bottom plates ``PLATE0`` to ``PLATE3`` and the inverted bits ``TRIM0_N`` to ``TRIM3_N``. The testbenches probe ``A`` as ``v(xdut.a)``.

Bias
~~~~

The block's reference is a PMOS diode from VDD to IBIAS, and every current comes from it. A ``mos_mirror`` has one reference group, so the load and the copy for the sink each bring their own, and both reference units sit on IBIAS in parallel. Each carries 5 µA of the 10 µA. The load's 30 units then give Q1 150 µA, and the copy's 2 units give 10 µA into the sink's reference diode on ``SINK_REF``, which the sink's 5 units turn into the follower's current. The sink runs above its 5:1, because OUT, its drain, rests higher than its diode. ``tests/csa/test_design.py`` measures the follower's current at 58.2 µA at tt, 55.1 µA at slow_cold, 60.8 µA at fast_hot and 54.3 µA at ``slow_hot_low_supply``, and fails outside 50 to 65 µA (design review, R2). The load mirrors 15 times its total reference, as the plan has it, at half the plan's current per finger, which also lowers its saturation voltage.

Q1 keeps the plan's 16 units at 150 µA until the sizing study sets them. You change the count in the ratio of ``hbt_pair_q1``, and the current in the ratio of ``mos_mirror_p30x1_split`` and its leaf's finger count, in ``cells/csa.toml``. The matrix holds ``hbt_pair_q1`` too, so change both descriptions together.

The load's gates hang on ``LOAD_GATE``, fed from IBIAS through the load filter. The sink's gates hang on ``SINK_GATE``, fed from ``SINK_REF`` through the sink filter. The reference copy itself is not filtered, since the sink's filter follows it.

The load filter has 16 rppd units against the sink filter's 39, and more than twice the sink's gate area as its capacitor. Its corner stays below 100 kHz, and its lower impedance holds the load's gate to VDD at 1 MHz, so that less of the supply ripple reaches A. ``tests/csa/test_design.py`` measures the ripple between the load's gate and VDD at 1 MHz at −37.1 to −37.4 dB on commit bc5700a, and fails above −35 dB (design review, R1). How the filter's area sets these sizes is described under "Shape of the load filter".

Operating point
---------------

The rest levels come from ``tests/csa/test_design.py`` at code 0, and the small-signal figures at tt from ``tests/csa/test_hand.py`` at code 7, both on commit 88e3c7e. The supply current comes from ``signoff run signoff/csa.toml`` on commit 88e3c7e.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - tt
     - slow_cold
     - fast_hot
   * - A at rest
     - 0.773 V
     - 0.848 V
     - 0.679 V
   * - OUT at rest
     - 0.489 V
     - 0.479 V
     - 0.490 V
   * - Load, source to drain and saturation voltage
     - 0.427 V, 0.178 V
     - 0.292 V, 0.160 V
     - 0.581 V, 0.199 V
   * - Supply current
     - 0.226 mA
     - 0.220 mA
     - 0.231 mA

At tt, IN rests at 0.724 V, so Ib·Rf is 48.5 mV. Q1's transconductance is 5.49 mS, the capacitance from IN to A at code 7 is 0.799 pF, Q1's collector to base capacitance included, and the follower's gain is 0.863. One npn13G2 unit has a beta of 754 at 10 µA and 27 °C (*Sizing study*), near Q1's 9.4 µA per unit.

Gain trim
---------

A cap_cmim corner moves the capacitance by ±10%, which is as wide as the charge gain window, so the feedback capacitance is trimmed.

It is built from 25 fF units of one ``cap_array``, with a fixed group of 24 units and four binary trim groups of 1, 2, 4 and 8 units. The top plates of all units connect to IN. Each trim group's bottom plate is switched to A when its bit TRIM<k> is high and to VSS when it is low. An NMOS switch is off at the rest level of A, so the switch to A is a transmission gate, and the switch to VSS is an NMOS. One inverter per bit drives the transmission gate's PMOS and the switch to VSS.

Bit k repeats bit 0's transmission gate and switch to VSS 2^k times, so that its switches scale with its group, as one device each of 2^k times the width would. ``XMgate31p`` is the PMOS of the second unit of bit 3. The four bits then share three device leaves, which keeps the block's GDS small (design review, L1). The units of a bit stand in the schematic one after the other, each gate followed by its switch to VSS. With each bit's PMOS first, then its NMOS and then its switches to VSS, the operating point of the ``feedback_doubled`` fault's step testbench failed at tt, as described under "Planted faults".

The fixed group sets where the typical gain falls in the range. With 24 units, the calibration at tt gives 1.261 mV/fC at code 0 and 0.813 mV/fC at code 15 on commit bc5700a, so the range reaches 26 % above and 19 % below 1.0 mV/fC, and the typical code is 7. A step of one unit moves the gain by about 2.9 %. On commit ea1719b, before the load filter changed, the plan's 26 units would shift the range by two units, so the typical code would be 5 and code 0 would reach only 15.4 % above 1.0 mV/fC, at the edge of the ±15 % that the range must cover, and slow_cold would calibrate to code 2. Both sizes take the same grid of 5 × 9 slots. With its plates abutted, the array takes 2,761 µm² (*Primitives*, Abutted plates).

TRIM<3:0> is static. You trim a chip once, at 27 °C and 1.2 V, and it keeps that code at every other temperature and supply. The gain then drifts with temperature and supply, and the testbenches measure that drift instead of retrimming it away.

Each testbench chooses its code as a calibration on the chip would (second review, case 1). With the corner's process models and the run's mismatch sample, at 27 °C and 1.2 V, it measures the gain at codes 0 and 15. The inverse gain is linear in the feedback capacitance, so it interpolates the code at which the inverse gain is 1, rounds it to the nearest code and clamps that to 0 to 15. It then resets the circuit to the corner's supply and temperature, holds the code, and prints it with the figures.

The calibration fails the run when either step is not positive, and when the gain at code 0 is less than 10 % above the gain at code 15, since such a trim would do nothing useful.

Switches
~~~~~~~~

The transmission gates are sized so that the on-resistance times the group's capacitance stays at or below 0.5 ns at the lowest A of every corner (finding 10). ``tests/csa/test_design.py`` takes the schematic's own gates, sweeps A from its lowest level at 200 fC with code 0, where the swing is largest, up to its rest level, and multiplies the worst resistance by the group's capacitance to IN.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Condition
     - 1 unit
     - 2 units
     - 4 units
     - 8 units
   * - tt, A 0.476 to 0.773 V
     - 0.060 ns
     - 0.060 ns
     - 0.060 ns
     - 0.060 ns
   * - slow_cold, A 0.575 to 0.848 V
     - 0.367 ns
     - 0.367 ns
     - 0.367 ns
     - 0.367 ns
   * - fast_hot, A 0.355 to 0.679 V
     - 0.021 ns
     - 0.021 ns
     - 0.021 ns
     - 0.021 ns
   * - ss, bcs, bcs, 1.14 V, 85 °C, A 0.356 to 0.679 V
     - 0.106 ns
     - 0.106 ns
     - 0.106 ns
     - 0.106 ns

The worst case is slow_cold, where the NMOS and the PMOS of each gate are both weak at the lower end of A's range. These products use the schematic's group capacitance of 25.0 fF per unit at tt, which leaves out the array's wiring. The figures are from commit e54afe1. Each group's gate is as many units of bit 0's gate as the group has capacitors, so every group gives bit 0's product. At tt the group of 8 has 200.0 fF and 0.30 kΩ, 0.060 ns. The single gates of 6, 12 and 24 µm before gave 0.298 ns at slow_cold for the groups of 2 to 8 in the runs of commit 88e3c7e, so the units take 0.069 ns of the margin there.

The units change the schematic's figures only a little. ``signoff run signoff/csa.toml`` gave these at tt, slow_cold and fast_hot, before on commit 116f6c1, whose CSA is that of commit f07fbc9, and with the units on commit e54afe1. Every row is met at every corner, and the calibration chooses the same codes. The rise time is up to 1.7 % longer and the INL up to 0.002 points higher, probably because each unit of one finger has its own drain and source, where the gates of bits 2 and 3 shared inner diffusions among 2 and 4 fingers, which puts more junction capacitance on A and on the plates. This was not run apart. The other tables of this guide are from the runs they name.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Single devices
     - Units
   * - trim_code
     - 7, 4, 11
     - 7, 4, 11
   * - charge_gain (mV/fC)
     - 1.003, 1.008, 0.981
     - 1.003, 1.007, 0.980
   * - rise_time (ns)
     - 3.39, 2.99, 3.92
     - 3.43, 3.03, 3.99
   * - enc (e-)
     - 544.3, 496.2, 609.4
     - 544.0, 496.0, 609.0
   * - inl (%)
     - 0.061, 0.110, 0.035
     - 0.063, 0.112, 0.037
   * - supply_current (mA)
     - 0.226, 0.220, 0.231
     - 0.226, 0.220, 0.231
   * - psrr (dB)
     - 24.1, 22.9, 24.8
     - 24.1, 22.9, 24.8

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Testbench
     - Deck
     - Prints
   * - step
     - ``benches/step.sp``
     - charge_gain (mV/fC), rise_time (ns), supply_current (mA), trim_code, out_rest and out_peak (V), q1_vce_max (V) and q1_vce_of_bvceo_percent
   * - linearity
     - ``benches/linearity.sp``, then ``benches/inl.py``
     - inl (%), trim_code, charge_fC and step_mV_at_QfC for each charge, out_rest, out_at_200fC and a_at_200fC (V)
   * - noise
     - ``benches/noise.sp``, then ``benches/noise.py``
     - enc (e-), flicker_corner (Hz), trim_code, out_rest (V), and each device's share of the output noise
   * - psrr
     - ``benches/psrr.sp``
     - psrr (dB), trim_code, out_rest (V)
   * - baseline
     - ``benches/baseline.sp``
     - baseline (mV), q1_vbe and follower_vgs (V)

Every testbench that calibrates also prints the gains of the calibration, ``calibration_gain_code0`` and ``calibration_gain_code15``. The step testbench measures the gain at 20 fC as the peak step of OUT from its rest level, and the rise time from 10 to 90 % of that step. The supply current is drawn from VDD at rest at the held code, and it includes the reference, which flows from VDD to IBIAS.

The linearity testbench steps through the nine charges of the INL row, one transient each at the held code, and prints each charge with its step (finding 8). ``benches/inl.py`` then reads the run's log, fits the least-squares line through the nine points and prints ``inl``, the largest distance from that line in percent of the step at 200 fC, and the charge where it lies. It fails when a charge of the row is missing, doubled or unreadable, or when the step at 200 fC is not positive.

To run a testbench at a code of your choice, skipping the calibration, give it the parameter ``held_code``, such as ``--at held_code=15``. A held code outside 0 to 15 fails the run.

Operating point
~~~~~~~~~~~~~~~

Every testbench includes ``benches/calibration.inc``, which sets how its operating points start and how they are checked, and prints the calibration's figures through ``benches/calibration_report.inc`` at its end.

Each operating point starts with IBIAS held at 0.7 V, and the hold is released once the point starts to converge, so the point found is the circuit's own. Without it, ngspice's first Newton step sees the reference diodes off at 0 V, and the ideal sink throws IBIAS, the load filter and ``LOAD_GATE`` far out. The matrix then turns singular at the filter's inner nodes, and at some mismatch samples the fallback ended on a false point (design review, B7). The CSA itself needs no change, since a real sink carries nothing at 0 V.

The testbench feeds VDD, VSS, IBIAS and TRIM3 to TRIM0 through voltage sources, and IN and OUT have no DC path. At every operating point it uses, the currents into these ports must add up to zero within 1 nA. A converged point leaves about 1 pA, and the false point of B7 lost 0.56 µA inside the load filter. The check covers the first operating point, the transients of the calibration at codes 0 and 15, the held code's operating point, the start of each transient, and the operating points of the AC and noise analyses. When a point fails, the run stops with exit code 1 and a line that starts with ``Error:`` and names the point, and it prints none of its figures, since every testbench prints them only after its last check. The calibration's own ``meas`` lines may stand before the error.

One warning stays in some logs. Q1's dummy units have every terminal on VSS, but ngspice starts their junctions at the model's initial guess, and at some codes and samples their self-heating runs into NaN on the first step. ngspice then warns of a singular matrix at an inner node of a dummy, such as ``q.xdut.xq1.xq9.qnpn13g2#emitter``, or of Rf, such as ``xdut.xrf.a_10``, and its gmin stepping finds the point, which the check confirms. In a scratch copy of the step testbench at tt on commit 16e2799, ``selft=0`` on the dummies removed both, but an extracted netlist would not carry it. A warning at any other node is new and worth a look.

``tests/csa/test_operating_point.py`` tests the check on a behavioural stand-in of the CSA that leaks current to ground behind its ports, at each of the points above and just inside and just past 1 nA, and with a port source missing. On the schematic it holds ``LOAD_GATE`` at the false point's 0.6393 V during the transient's operating point, which loses 0.122 µA, and the step, linearity and noise testbenches refuse it. It also runs the five mismatch seeds of B7 as a fixed case, ``tests/cases/csa/mismatch_seeds.toml``. ngspice hands out the mismatch draws in the order of the netlist's devices, so a seed names a sample of one netlist only. In a scratch run, reordering the CSA's instance lines moved OUT of seed 1 by up to 4.5 mV at fast_hot. The case holds each seed to the spread of the 40 samples rather than to its own figures, and the extracted netlist's samples are to be compared with the schematic's by their spread too.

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
     - an ideal 10 µA sink on IBIAS, through the voltage source ``Vbias``
   * - Supplies
     - VDD from ``Vdd`` and VSS from ``Vss``, so that the port check sees every current of the CSA
   * - TRIM inputs
     - ideal sources at 0 or VDD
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

``tests/csa/test_benches.py`` runs both testbenches on a behavioural stand-in of the CSA whose gain follows a known law in the code, the temperature and the supply. It checks the chosen code just past each rounding step and each end of the range, the gain held at another temperature and supply, a held code, the refused calibrations, and the INL of a known bow.

Results
-------

These figures come from ``signoff run signoff/csa.toml`` on commit bc5700a, on the schematic, since the CSA has no layout yet. Every row is met at every corner.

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
     - 11
   * - Gain at codes 0 and 15, at 27 °C and 1.2 V
     - 1.261, 0.813 mV/fC
     - 1.152, 0.742 mV/fC
     - 1.390, 0.898 mV/fC
   * - charge_gain
     - 1.003 mV/fC
     - 1.008 mV/fC
     - 0.981 mV/fC
   * - rise_time
     - 3.39 ns
     - 2.99 ns
     - 3.92 ns
   * - supply_current
     - 0.226 mA
     - 0.220 mA
     - 0.231 mA
   * - inl
     - 0.061 %
     - 0.110 %
     - 0.035 %
   * - OUT at rest
     - 0.489 V
     - 0.479 V
     - 0.490 V
   * - OUT at 200 fC
     - 0.287 V
     - 0.275 V
     - 0.294 V
   * - A at 200 fC
     - 0.538 V
     - 0.611 V
     - 0.449 V
   * - Q1's largest collector to emitter voltage
     - 0.773 V
     - 0.848 V
     - 0.679 V

Q1's collector to emitter voltage is largest at rest, since positive charge only lowers A. The kit gives npn13G2 a BVceo of 1.4 V at least and 1.6 V typical (*SG13G2 Process Specification*, section 3.1, NPN13G2_BVCEO), so Q1 stays at or below 61 % of the smallest BVceo, which it reaches at slow_cold.

The sink's saturation voltage, from the kit's model at rest, is 0.131 V at tt, 0.112 V at slow_cold and 0.155 V at fast_hot (``tests/csa/test_design.py``), so OUT at 200 fC stays at least 0.13 V above it at the three corners.

Hand checks
~~~~~~~~~~~

``tests/csa/test_hand.py`` compares the step at tt, code 7, with figures of the same schematic. It holds IN and A at their rest levels and drives one of them at 100 MHz, near the loop's bandwidth. Below some 30 MHz, the model's self-heating turns Q1's transadmittance so that it would read as −130 fF against the feedback capacitance. The figures below are from commit bc5700a.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Hand
     - Simulated
   * - Charge gain
     - G_f / C_f = 0.863 / 0.799 pF = 1.080 mV/fC
     - 1.003 mV/fC, 0.929 of the hand figure
   * - Rise time
     - 2.2 τ = 3.37 ns
     - 3.39 ns, 1.004 of the estimate

The step falls 7 % short of G_f / C_f through the loop's finite gain and Rf's discharge before the peak. The test fails outside 0.85 to 1.05 of it. The rise time is one pole of the closed loop, τ = (C_D C_f + C_D C_A + C_f C_A) / (g_m C_f), with C_D = 5.265 pF at IN besides the feedback, C_A = 0.416 pF at A besides the feedback and g_m = 5.50 mS. The test fails outside 0.75 to 1.33 of it.

Gate low-passes
~~~~~~~~~~~~~~~

``tests/csa/test_design.py`` reads the corner of each gate low-pass from an AC run, from IBIAS to ``LOAD_GATE`` and from ``SINK_REF`` to ``SINK_GATE``. The mirrors' own gates add to each filter capacitor. The figures are from commit bc5700a.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Load filter
     - Sink filter
   * - tt
     - 54.0 kHz
     - 60.2 kHz
   * - slow_cold
     - 49.8 kHz
     - 54.4 kHz
   * - fast_hot
     - 58.9 kHz
     - 66.7 kHz
   * - ss, bcs, bcs, 1.14 V, 85 °C
     - 62.3 kHz
     - 68.1 kHz

By hand, 16 rppd units of 25.83 kΩ and the operating point's gate capacitances at tt, 5.913 pF in the two capacitor leaves and 0.867 pF in the load's 60 fingers, give 56.8 kHz, 5 % above the AC run. The AC run also counts the reference diodes' impedance on IBIAS in series with the resistor.

Shape of the load filter
~~~~~~~~~~~~~~~~~~~~~~~~

For a given corner, a low-pass takes the least area when its resistor and its capacitor take about equal shares, so the load filter trades capacitance for resistance. It had 10 rppd units, and its capacitor was one PMOS leaf 384 µm wide in 64 fingers, which takes 2,377 µm² with its well, tap and ring. It now has 16 units and 59 % of that gate area. With the load's own gates, which add to the filter capacitor, its corner in the circuit moved by less than 0.4 % (see Gate low-passes). The filter alone, without those gates, rose by 6.6 %, from 59.3 to 63.2 kHz in a scratch AC run at tt.

The capacitor is two parallel leaves, ``XMload_cap1`` and ``XMload_cap2``, each 112.5 µm wide in 6 fingers of 18.75 µm at 2.5 µm. In the layout each leaf gets its own NWell, an n+ tap 1 µm wide along it and its own guard ring (design review, L5), and the two stack in the column that the placement leaves above Rf. Tall fingers keep the tap, the gate bar and the ring a small share of each leaf, and two leaves fit that column with less ring than three or four.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Part
     - Before, commit 1875b9d
     - Now, commit bc5700a
   * - Resistor
     - 10 units, 258 kΩ, 10.98 × 54.84 µm, 602 µm²
     - 16 units, 413 kΩ, 15.06 × 54.84 µm, 826 µm²
   * - Capacitor
     - 960 µm² of gate, one leaf of 188.64 × 12.60 µm, 2,377 µm²
     - 562.5 µm² of gate, two leaves of 21.60 × 25.35 µm, 1,095 µm²
   * - Together
     - 2,979 µm²
     - 1,921 µm²

``make place`` prints these boxes, the resistor's from its LEF and each leaf's from its PCell with the well, tap and ring that the block will draw (see Placement).

The split stops short of equal areas because of the ripple on the load's gate. The rppd units load ``LOAD_GATE`` with their capacitance to the substrate, and that and every other coupling of the gate weigh more against a smaller capacitor, so more resistance and less capacitance hold the gate less closely to VDD. Scratch copies of the schematic of commit e77803c with other unit counts, each with the gate area that keeps the corner, gave these figures in the deck of ``tests/csa/test_design.py`` and in the psrr testbench's deck.

.. list-table::
   :header-rows: 1
   :widths: 16 20 22 20 22

   * - Units
     - Gate area
     - Gate ripple at 1 MHz, tt
     - PSRR at fast_hot
     - Resistor and capacitor
   * - 10
     - 960 µm²
     - −42.8 dB
     - 26.3 dB
     - 602 and 2,377 µm²
   * - 16
     - 562.5 µm²
     - −37.3 dB
     - 24.8 dB
     - 826 and 1,095 µm²
   * - 18
     - 480 µm²
     - −35.8 dB
     -
     - 900 and about 980 µm²
   * - 20
     - 420 µm²
     - −34.4 dB
     - 23.7 dB
     - 975 and about 890 µm²

Equal areas, near 20 units, would put the gate at −34.2 to −34.5 dB over the test's four conditions, past its −35 dB limit. 16 units keep 2 dB of margin at a cost of about 56 µm² against 20 units. The capacitor areas for 18 and 20 units are for two leaves of 6 fingers, sized by the same rule as the placement's.

Noise and ENC
-------------

The noise testbench ``benches/noise.sp`` measures ENC behind the CR-RC shaper and the 1/f corner of the input-referred noise. Its post script ``benches/noise.py`` fits the input spectrum and prints each device's share of the output noise. You run it alone with

::

   signoff sim signoff/csa.toml noise --samples 0 --schematic

How the testbench measures
~~~~~~~~~~~~~~~~~~~~~~~~~~

The testbench chooses its trim code as the step testbench does. The calibration lives in ``benches/calibration.inc``, which every testbench includes, so those that calibrate all choose the code the same way. It then holds the code at the corner's temperature and supply and runs these steps.

1. IBIAS is sunk by an NMOS mirror of two ``sg13_lv_nmos`` devices, 2 µm wide and 8 µm long, fed by an ideal 10 µA reference from ground, so that ``Vdd`` carries only the CSA's current. The long devices hold the sunk current near 10 µA while IBIAS moves with the corner.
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

These figures come from ``signoff run signoff/csa.toml`` on the schematic at commit bc5700a.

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
     - 544.3
     - 17.4
     - 7.030
     - 21.6
     - 58.6
   * - slow_cold
     - 4
     - 496.2
     - 11.6
     - 7.068
     - 28.3
     - 59.6
   * - fast_hot
     - 11
     - 609.4
     - 18.0
     - 6.883
     - 14.4
     - 58.1

The IBIAS mirror sank 10.00 µA at tt, 9.89 µA at slow_cold and 10.09 µA at fast_hot.

The schematic has no wiring in Q1's base. ``rules/strap_resistance.py`` puts the base wiring of ``hbt_pair_q1`` at 8.61 Ω in series with the base, beside 7.88 Ω for r_b/16. That adds 86.9 e- in quadrature, so 544.3 e- at tt would become 551.2 e-, and the noise testbench with the resistor in series with Q1's base agrees within 0.1 % (*Primitives*, "Base wiring of the input pair").

1/f corner against the sizing study
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizing study puts the 1/f corner of the base current noise of 16 units at 150 µA at 35.5 kHz, against 2qIb alone. The CSA's corner at tt is lower, 21.6 kHz, for two reasons that the fit shows. Its white level, 1.330e-25 A²/Hz, is 2.1 times the 2qIb of the sizing study's 16-unit case, because the 250 kΩ of Rf adds about 6.6e-26 A²/Hz. Its flicker coefficient, 2.871e-21 A², is 1.27 times the base current's. The per-device spectra at 1 kHz of the run at commit 7286cc8 showed Q1's own flicker part about 3 % below that of the sizing study's 16 units, and the flicker noise of the MOS mirrors adding the rest. Above about 20 kHz the plateau of the gate low-passes' resistors takes over, so the whole excess reaches the white level only at 58.6 kHz. Both corners lie far below the shaper's peak at 6.4 MHz, and the two low-passes' resistors take 1.03 % of the output noise at tt.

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
     - 49.44
   * - load
     - the PMOS load and its reference diodes
     - 22.42
   * - rf
     - Rf
     - 19.19
   * - follower
     - the source follower
     - 2.64
   * - sink
     - the follower's sink
     - 1.92
   * - load_cap
     - the load low-pass's capacitor, both leaves
     - 1.86
   * - sink_cap
     - the sink low-pass's capacitor
     - 1.30
   * - load_filter
     - the load low-pass's resistor
     - 0.69
   * - sink_filter
     - the sink low-pass's resistor
     - 0.34
   * - trim_switches
     - the trim switches and their inverters
     - 0.16

The bias mirror of the testbench takes 0.0070 % and the copy of the reference 0.0104 %, so the two gate low-passes keep the reference's noise out of the shaper's band (second review, case 3).

The load low-pass's capacitor was first a PMOS 24 µm wide and 10 µm long. At commit 7286cc8 it took 27.7 % at tt and 31.3 % at fast_hot, and its input-referred noise rose with frequency as series noise does. The resistance of its long channel in series with its capacitance let the load's gate move above a few MHz. At 96 µm wide and 2.5 µm long in 16 fingers, with the same gate area, the low-pass kept its corner and the channel resistance fell about sixteenfold. At commit 2bfdeb3 it took 2.8 % at tt and 3.4 % at fast_hot, and ENC at fast_hot fell from 727.8 to 613.7 e- (design review, C4). After design review R1 it was 384 µm wide in 64 fingers at the same length and took 1.2 % at tt and 1.4 % at fast_hot. Its two leaves now have 59 % of that gate area, so their channels have 1.7 times the resistance, and they take 1.86 % at tt and 2.19 % at fast_hot. ``benches/noise.py`` counts the numbered leaves of ``XMload_cap`` as one share.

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

Noise hand checks
~~~~~~~~~~~~~~~~~

``tests/csa/test_noise.py`` checks the testbench by hand three times.

The load's noise on the unfiltered copy at tt is (N + 1)·4kTγ·g_m at A. N is 15, the 60 load fingers over the 4 reference diode fingers on IBIAS, 2 in the load's mirror and 2 in the copy. g_m is the load's, 1.567 mS. γ is that of one load finger alone at the load's gate and drain levels, 1.141 in the kit's PSP model against 2/3 for a long channel in strong inversion. The thermal channel noise of the load and its reference diodes, referred to a current into A at 1 MHz, is 4.604e-22 A²/Hz against 4.740e-22 A²/Hz by hand, 2.9 % low.

A 100 kΩ resistor from IN through 1 µF to VSS has an ENC of 386.1 e- by the CR-RC formula at 27 °C. Its share of the output noise at tt gives 372.5 e-, 3.5 % low. The formula takes the CSA as an ideal integrator, and the decay through Rf lowers the measured figure by a few percent.

A behavioural stand-in of the CSA with 1 kΩ at OUT as its only noise gives 149.98 e- against 150.00 e- by hand, with the 1 ns pole of that resistor and the 1 pF load taken into the integral. The stand-in also runs the 1 % rule just either side of its limit, with a ramp on OUT that holds the shaper at 0.98 % and 1.02 % of its response before the pulse.

Supply rejection and baseline
-----------------------------

The psrr testbench, ``benches/psrr.sp``, chooses the trim code with the same calibration as the step testbench and holds it at the corner's supply and temperature. It then puts a 1 V AC ripple on VDD and prints ``psrr``, the ripple over its response at OUT at 1 MHz in dB, with ``trim_code`` and ``out_rest``.

The baseline testbench, ``benches/baseline.sp``, prints OUT's rest level as ``baseline`` in mV, once a run, with Q1's Vbe as ``q1_vbe`` and the follower's Vgs as ``follower_vgs``, both in V. The CSA configuration runs it on 40 mismatch samples with fixed seeds at tt and takes their sigma. The testbench holds code 0 instead of calibrating, because the trim capacitors carry no current at rest. ``tests/csa/test_baseline.py`` reads 488.656 mV at tt at codes 0, 7 and 15 on commit bc5700a, and fails if they spread by 10 µV or more. It starts and checks its operating point as the other testbenches do, and carries no shunt of its own.

Both rows are stretch rows, so signoff prints them and they gate nothing. These figures come from ``signoff run signoff/csa.toml`` on commit bc5700a, on the schematic.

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
     - 11
   * - OUT at rest
     - 0.489 V
     - 0.479 V
     - 0.490 V
   * - psrr
     - 24.1 dB
     - 22.9 dB
     - 24.8 dB

The PSRR misses the stretch row's 30 dB at every corner, by 5.2 to 7.1 dB. With the earlier load filter of 39 units and a capacitor 96 µm wide, it was 19.0 to 20.0 dB in the run of commit 2bfdeb3, and with 10 units and a capacitor 384 µm wide it was 25.5, 24.1 and 26.3 dB in the run of commit 88e3c7e. The review of the CSA as drawn in *Design review* traced the paths at tt in a scratch copy of the schematic that gives each path its own supply net. With the earlier filter, the load's sources and its gate capacitor together put −20.8 dB on OUT. The filter's rppd units load ``LOAD_GATE`` with their capacitance to the substrate, so the load's gate sat at −27.8 dB from VDD, and the load turned that into a current into A. The copy, the follower's drain and the load's reference unit added −28.0, −31.1 and −32.8 dB. The filter of 10 units held the load's gate at −42.8 dB from VDD. The present filter, shaped for area, holds it at −37.3 dB and costs 1.2 to 1.5 dB of PSRR (see "Shape of the load filter"). What remained in the review's runs was the follower's drain, at −31.1 dB on OUT by itself, and A at −30.4 dB, so reaching 30 dB would take a change of topology (design review, R1).

Over the 40 samples the baseline has a sigma of 1.11 mV, against the stretch row's 5 mV, with a mean of 488.6 mV and samples from 486.5 to 492.2 mV. On commit 88e3c7e it was 1.03 mV. The load filter carries no current at rest, yet Q1's Vbe in seed 7 below moved by 0.18 mV, so the change comes from the mismatch draws, which shift when the schematic gains devices.

``tests/csa/test_baseline.py`` checks one sample by hand, seed 7 with the kit's mismatch models at tt, here on commit bc5700a. A rests one Vbe plus Ib·Rf above VSS, and OUT one Vgs below A. Ib is the sum of the base currents of Q1's 16 units and Rf the sum of the DC resistances of the string's 24 units, both from the models' operating points in the same run.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Seed 7
   * - Q1's Vbe
     - 723.406 mV
   * - Ib
     - 196.38 nA
   * - Rf
     - 247.20 kΩ
   * - Ib·Rf
     - 48.545 mV
   * - Follower's Vgs
     - 284.440 mV
   * - Vbe + Ib·Rf − Vgs
     - 487.511 mV
   * - baseline
     - 487.511 mV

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
     - Result
   * - ``feedback_doubled``
     - every group of the feedback ``cap_array`` doubled in ``cells/csa.toml``, 48 fixed units and trim groups of 2, 4, 8 and 16
     - ``spec:charge_gain``
     - caught on commits bc5700a and e54afe1. The calibration clamps to code 0, and the gain is 0.667 mV/fC at tt, 0.610 at slow_cold and 0.731 at fast_hot
   * - ``input_mirror_tripled``
     - two more copies of the load's cell beside ``Xload``, on A and ``LOAD_GATE`` with their reference units off at VDD, so that 90 output units mirror the one reference unit
     - ``spec:enc``
     - escapes on commit bc5700a, with ENC at 546.9 e- at tt, 518.9 at slow_cold and 557.8 at fast_hot, as the plan expects (design review, finding 4). The fault stands in the pending list

Every run of the step testbench starts its operating point from a singular matrix at the load filter's inner nodes and finds it by dynamic gmin stepping. With the trim units of commit e54afe1 in the order of each bit's PMOS, then its NMOS and then its switches to VSS, the ``feedback_doubled`` fault's first operating point at tt failed dynamic gmin stepping, true gmin stepping and source stepping alike, and the fault run gave no value. With each unit's gate followed by its switch to VSS, the same deck converges to the same OUT of 0.4887 V as the schematic of commit f07fbc9, and the fault is caught. The order only changes how ngspice numbers the nodes, so a start that does not hang on it has to come from the testbenches.

``input_mirror_tripled`` adds copies of the drawn cell rather than a single 90:1 load cell, which needs a leaf of 184 fingers that the build does not make. Before latisk wrote rows of shapes as arrays, that cell's GDS view would have been 86,928 bytes against the 50,000 byte limit. With the arrays of commit 79fb529 and that leaf built by hand, ``latisk build`` writes it as 5,340 bytes of GDS and 25,615 bytes of LEF. In a scratch operating point at code 7 the fault raised Q1's collector current from 147.5 to 434.2 µA at tt, from 144.1 to 411.0 µA at slow_cold and from 149.3 to 441.7 µA at fast_hot.

signoff judges ``input_mirror_tripled`` only once ``spec:enc`` passes without it, and that row stays open until the layout gives an extracted netlist. Until then signoff reports the fault as open and prints that ``spec:enc`` fails without the fault too. The faulted ENC in the table is the noise testbench's own figure from that fault run. It lies 0.5 % above the unfaulted 544.3 e- at tt, 4.6 % above 496.2 e- at slow_cold and 8.5 % below 609.4 e- at fast_hot, all far inside the 800 e- row.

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
   * - slow HBT, hot at low supply
     - ss
     - wcs
     - wcs
     - 1.14 V
     - 85 °C
     - the shortest testbench and the linearity testbench

The crossing slow and hot at low supply is the worst case for output headroom. There A rests lowest and the follower's Vgs is highest, so OUT at 200 fC comes closest to the sink's saturation voltage.

The last row is not a crossing of the plan. The npn13G2 current gain falls as it warms, so it is least with the HBT's wcs models at 85 °C, which neither the corners of CI nor the crossings reach (design review, U6). It is the corner of the same name that the primitives run.

A crossing splits the MOS models from the HBT and passive ones, which no corner of the locked limits does. ``signoff/csa_crossings.toml`` adds one corner for each row, named ``slow_and_cold``, ``fast_hot_low_supply``, ``slow_transistors_fast_passives``, ``fast_transistors_slow_passives``, ``slow_hot_low_supply`` and ``slow_hbt_hot_low_supply``, and CI does not run it. You run a crossing with, for example,

::

   signoff sim signoff/csa_crossings.toml step --corner slow_hot_low_supply --samples 0
   signoff sim signoff/csa_crossings.toml linearity --corner slow_hot_low_supply --samples 0

The step testbench is the shortest. These figures come from those commands at each corner of the file on commit 0f1d0cc, which is commit 049eff6 with the last corner added. Each row that these testbenches measure is met on the schematic at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 12 14 20

   * - Crossing
     - Code
     - charge_gain (mV/fC)
     - rise_time (ns)
     - supply_current (mA)
     - OUT at rest (V)
   * - slow_and_cold
     - 4
     - 1.007
     - 3.03
     - 0.220
     - 0.479
   * - fast_hot_low_supply
     - 11
     - 0.970
     - 4.01
     - 0.229
     - 0.486
   * - slow_transistors_fast_passives
     - 10
     - 1.001
     - 3.46
     - 0.223
     - 0.478
   * - fast_transistors_slow_passives
     - 5
     - 0.988
     - 3.40
     - 0.229
     - 0.506
   * - slow_hot_low_supply
     - 11
     - 0.967
     - 4.05
     - 0.223
     - 0.406
   * - slow_hbt_hot_low_supply
     - 4
     - 0.976
     - 4.06
     - 0.224
     - 0.504

Q1's collector to emitter voltage is at most 0.848 V, 60.6 % of BVceo, at ``slow_and_cold``, which is the slow_cold corner itself. At ``slow_hbt_hot_low_supply`` it is 0.794 V. There IN rests at 0.662 V, so Ib·Rf is 131 mV, against 33 mV at ``slow_hot_low_supply``. By hand, 150 µA over the beta of 306.8 through the 250 kΩ of Rf gives 122 mV, 7 % below the run, as it takes Rf at tt and the beta of one unit at 10 µA.

The calibration runs at 27 °C and 1.2 V with the corner's models, so ``slow_hbt_hot_low_supply`` takes the code of ``slow_and_cold``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 16 16 16

   * - Crossing
     - Code
     - inl (%)
     - OUT at rest (V)
     - OUT at 200 fC (V)
     - A at 200 fC (V)
   * - fast_hot_low_supply
     - 11
     - 0.070
     - 0.486
     - 0.291
     - 0.450
   * - slow_hot_low_supply
     - 11
     - 0.039
     - 0.406
     - 0.212
     - 0.449
   * - slow_hbt_hot_low_supply
     - 4
     - 0.129
     - 0.504
     - 0.307
     - 0.561

At ``slow_hot_low_supply``, the sink's saturation voltage is 0.153 V at rest (``tests/csa/test_design.py`` on commit 0f1d0cc), so OUT at 200 fC stays 59 mV above it. That test also holds OUT at rest less 1.1 mV/fC times 200 fC, the row's largest gain, above the saturation voltage there, with 33 mV to spare.

Finding 10 asks for the linearity testbench at slow_cold with all trim groups on VSS and with all on A. ``signoff sim signoff/csa.toml linearity --corner slow_cold --samples 0 --at held_code=0`` gave an INL of 0.119 % with OUT at 0.243 V and A at 0.573 V at 200 fC, and ``--at held_code=15`` gave 0.086 %, on commit 88e3c7e.

Placement
---------

The CSA's layout starts from a placement of boxes. ``make place`` builds the cells and leaves, then runs ``latisk place cells/csa.toml csa/csa.spice``, which places every instance of the subcircuit ``csa`` on the floorplan of "Layout" under "The CSA" in the architecture and prints each part's box and the outline. It fails when the outline is over 16,000 µm², which keeps 20 % margin under the area row.

A cell's box is the SIZE of its LEF view in ``build/lef``, so a resized cell moves its neighbours without a change here. A single kit MOS takes its box from its PCell leaf in ``build/leaf`` (``make`` builds one leaf for each device size of the schematic), with room for what the block must draw around it:

* every device gets 0.5 µm above its diffusion for the GatPoly bar that joins and contacts its gates, as a ``mos_mirror`` draws it
* a PMOS gets a mirror's n+ tap, 1 µm wide and 0.9 µm below its fingers, inside a widened NWell, and its own guard ring, since its PCell draws no well tie (design review, L5)
* an NMOS keeps the 0.4 µm that a cell keeps between its devices and its ring, so that a neighbouring ring stands as far from it as its own would

The load filter's capacitor, when it was one leaf of 384 × 2.5 µm in 64 fingers, took 188.64 × 12.60 µm this way, the 2,377 µm² that the review estimated at about 2,380 µm². Each of its two leaves of 112.5 × 2.5 µm in 6 fingers takes 21.60 × 25.35 µm.

Floorplan
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Region
     - Parts
     - Place
   * - input column
     - ``Xfeedback`` with the trim column beside it, over ``Xq1``
     - left, Q1 on the VSS side
   * - trim column
     - the switches' PMOS units in three stacks of five, then two stacks of NMOS, the gates of bit 3 with the switches to VSS of bits 1 and 0, and the gates of bits 2 to 0 with the inverters' NMOS
     - between the feedback array and the bands
   * - beside Q1
     - the inverters' PMOS, and the switches to VSS of bits 3 and 2
     - under the trim column, against Q1's ring
   * - PMOS band
     - ``Xload``
     - along the VDD side, over the filter columns
   * - filter columns
     - the ``XMload_cap`` leaves over ``Xrf``, then ``Xload_filter`` over ``XMsink_cap`` and ``XMfollower``, then ``Xcopy`` over ``Xsink_filter`` over ``Xsink``
     - beside the input column, with Rf next to Q1 and the sink on the VSS side

A 2 µm channel runs between the feedback array and the trim column, between the input column and the bands, and between the load and the filter columns. The trim devices do not fit beside the array alone, since each PMOS unit takes 4.83 × 9.60 µm with its own ring, so the inverters' PMOS and the larger bits' switches to VSS stand in the width that the trim column adds beside Q1. They carry no signal at rest, since the trim code is static. Elsewhere cells abut outline to outline, so their rings stand 0.4 µm apart and are never shared (design review, L4). A column that is shorter than its row spreads the spare height over its gaps, so its first part meets the VDD side and its last the VSS side. The block's own substrate ring adds 1.3 µm on each side. The floorplan takes the parts by instance name, and a pattern such as ``XMload_cap*`` takes every leaf of a split capacitor. An instance that no region takes, a region that takes no instance, a missing cell or leaf, a parameter on a cell, or any element other than a cell or an sg13_lv MOS makes the placement fail.

The placement gives the VDD and VSS rails no area of their own. They are to run on the upper metals over the outer cells, and the VDD rail over the bands only, as the feedback array's plates take Metal5 and the top metals. The routing has yet to confirm this.

Areas
~~~~~

The first figures are the cells as built today. The second are a what-if at the area budgets of issue 18, which ``make place-budgets`` prints: the feedback array at 54.75 × 54.75 µm, the load filter's resistor at 21.90 × 54.84 µm, and its capacitor split into four leaves of 42 × 2.5 µm in 7 fingers (``tests/cases/placement/budgets.toml`` and ``tests/cases/placement/csa_budgets.spice``). Both come from commit 21acc11.

.. list-table::
   :header-rows: 1
   :widths: 22 30 12 12 12 12

   * - Part
     - Placed as
     - Box today (µm)
     - Area today (µm²)
     - Box at budgets (µm)
     - Area at budgets (µm²)
   * - ``Xfeedback``
     - ``cap_array_feedback``
     - 62.53 × 44.15
     - 2,761
     - 54.75 × 54.75
     - 2,998
   * - ``Xq1``
     - ``hbt_pair_q1``
     - 72.32 × 32.84
     - 2,375
     - 72.32 × 32.84
     - 2,375
   * - ``Xrf``
     - ``res_array_rf``
     - 20.50 × 24.84
     - 509
     - 20.50 × 24.84
     - 509
   * - ``Xload_filter``
     - ``res_array_load_filter``
     - 15.06 × 54.84
     - 826
     - 21.90 × 54.84
     - 1,201
   * - ``Xsink_filter``
     - ``res_array_filter``
     - 30.70 × 54.84
     - 1,684
     - 30.70 × 54.84
     - 1,684
   * - ``Xload``
     - ``mos_mirror_p30x1_split``
     - 92.64 × 8.60
     - 797
     - 92.64 × 8.60
     - 797
   * - ``Xcopy``
     - ``mos_mirror_p2x1``
     - 15.36 × 8.60
     - 132
     - 15.36 × 8.60
     - 132
   * - ``Xsink``
     - ``mos_mirror_n5x1_split``
     - 22.88 × 9.48
     - 217
     - 22.88 × 9.48
     - 217
   * - ``XMload_cap``
     - two ``pmos_w112u5_l2u5_ng6``, at budgets four ``pmos_w42u_l2u5_ng7``
     - 2 × 21.60 × 25.35
     - 1,095
     - 4 × 24.48 × 12.60
     - 1,234
   * - ``XMsink_cap``
     - ``nmos_w24u_l10u_ng2``
     - 21.86 × 13.48
     - 295
     - 21.86 × 13.48
     - 295
   * - ``XMfollower``
     - ``nmos_w160u_l0u5_ng32``
     - 29.26 × 6.48
     - 190
     - 29.26 × 6.48
     - 190
   * - 53 trim devices
     - five kit leaves, each part printed
     -
     - 1,023
     -
     - 1,023
   * - All parts
     -
     -
     - 11,903
     -
     - 12,653
   * - Outline
     - the block's ring
     - 179.48 × 88.74
     - 15,927
     - 176.00 × 90.19
     - 15,873

With today's cells the outline comes in at 15,927 µm², within the limit, and ``tests/placement.rs`` fails the build's placement over it. The trim devices take 1,023 µm², 15 PMOS gates of 4.83 × 9.60 µm, 4 inverter PMOS of 4.83 × 7.60 µm, and 15 NMOS gates, 15 switches to VSS and 4 inverter NMOS of 1.61 µm width and 4.48, 2.48 and 1.98 µm height. By hand, the width is the feedback array, one channel, the trim column of three PMOS and two NMOS stacks, one channel and the load, 62.53 + 2 + 3 × 4.83 + 2 × 1.61 + 2 + 92.64 µm, and the height is the load, one channel, the two capacitor leaves and Rf, 8.60 + 2 + 2 × 25.35 + 24.84 µm, each with 2.6 µm of ring, which gives 179.48 × 88.74 µm and the same area. The capacitor's column now sets the height, 0.74 µm above the tallest other filter column. At the budgets it comes in at 15,873 µm². By hand, the width is Q1, the inverters' PMOS and one NMOS stack beside it, one channel and the load, 72.32 + 4.83 + 1.61 + 2 + 92.64 µm, and the height is the feedback array over Q1, 54.75 + 32.84 µm, each with 2.6 µm of ring, which gives 176.00 × 90.19 µm and the same area.

At the budgets the filter columns leave the capacitor's column 32.68 µm of width and 52.15 µm of height above Rf. Leaves up to that width, such as nine 6 µm fingers at 2.5 µm, and up to four of 12.6 µm height keep the outline at the figure above. The schematic's two leaves take 21.60 × 50.70 µm of it.

Departures from the plan
------------------------

* The load is a 30:1 mirror, not 15:1, because the copy for the sink brings a second reference unit onto IBIAS, as described under Bias.
* The follower is 160 µm at 0.5 µm, not 40 µm at 0.13 µm. The kit's short devices have the higher threshold, and at the crossing ``slow_hot_low_supply`` a scratch operating point gave a Vgs of 0.424 V for 40 µm at 0.13 µm at 50 µA with the gate at 0.68 V, where the chosen follower needs 0.273 V.
* The sink's saturation voltage in the kit's model is 0.11 to 0.16 V, not under 0.1 V. OUT at 200 fC keeps above it by the margins given above.
* The feedback array has 24 fixed units, not 26, as described under Gain trim.
* The load filter is 16 rppd units of about 413 kΩ with two PMOS leaves of 112.5 × 2.5 µm as its capacitor, not 1 MΩ and 2 pF. Its corner stays at 50 to 62 kHz, and it holds the load's gate closer to VDD at 1 MHz, as described under Bias and "Shape of the load filter".
