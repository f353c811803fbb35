Primitives
==========

latisk builds each primitive from one placement plan, which both the tiler and the netlister read, so the netlist lists the devices in the plan's row-major order with the leaf's model and sizes. Every primitive that holds devices sits inside a closed ptap guard ring tied to VSS. This guide describes the primitives that exist now and the primitive matrix that checks them.

Leaf cells
----------

``leaf/pcell.py`` instantiates an SG13_dev PCell from string parameters, flattens it, writes cut grids as array references of one-cut cells, and writes a pin table beside the GDS. The leaf name encodes the parameters, and ``u`` stands for the decimal point between digits.

.. list-table::
   :header-rows: 1

   * - Leaf
     - PCell and parameters
     - Terminal rule
   * - ``npn13G2_nx1``
     - npn13G2, Nx = 1, le = 0.9u, we = 0.07u
     - c, b and e are the metal under the C, B and E texts, bn is the PCell's own Activ ring
   * - ``nmos_w20u_l1u_ng10`` and similar
     - nmos, total w, l, ng
     - s and d are the Metal1 strips over the Cont columns, alternating from the left, g is the GatPoly, b is the Activ
   * - ``pmos_w68u_l1u_ng34`` and similar
     - pmos, total w, l, ng
     - as nmos, and b is the NWell
   * - ``rppd_w0u5_l10u`` and similar
     - rppd, w, l, b = 0
     - 1 and 2 are the Metal1 over the lower and upper end contacts, bn is the PolyRes body, which the kit's LVS ties to the substrate under it

The script stops with one line when a model terminal has no shape or a MOS does not give ng + 1 strips. It refuses an rppd narrower or shorter than 0.5 µm, since the PCell would draw the minimum instead.

Primitives
----------

.. list-table::
   :header-rows: 1

   * - Primitive
     - Ports
     - Pattern and dummies
   * - ``leaf``
     - C B E VSS
     - one npn13G2 with its substrate tie
   * - ``hbt_pair``, pair mode
     - CA BA CB BB E VSS
     - ABBA rows mirrored for equal groups, otherwise point-symmetric pairs of slots with the smaller group in the middle. One dummy at each row end, and a dummy row above and below when rows > 1
   * - ``hbt_pair``, parallel mode
     - C B E VSS
     - as pair mode, with both groups joined at the ports (the CSA's Q1)
   * - ``hbt_mirror``
     - IN OUT E VSS
     - as ``hbt_pair``. Group B is the diode-connected reference, group A the output
   * - ``mos_mirror``, NMOS
     - IN OUT VSS
     - two fingers per unit on one shared diffusion, ABBA or the smaller group in the middle, one dummy finger at each end. Fingers of 1.71 µm and wider carry the three Metal2 tracks over the diffusion. Narrower fingers have the source rail below the diffusion, OUT just above it and IN over the gate bar
   * - ``mos_mirror``, PMOS
     - IN OUT VDD WELL VSS
     - as NMOS, with an n+ well tap 1 µm wide on WELL
   * - ``res_array``
     - A1 A2, B1 B2 and so on for each group, then VSS
     - rppd units in rows, point-symmetric pairs dealt from the centre out in proportion to each group. One dummy unit at each row end, both contacts on VSS

A ratio ``[m, n]`` gives m units to group A and n to group B. The drawn current ratio of a mirror, OUT to IN, is m:n.

Every ``hbt_pair`` and ``hbt_mirror`` has its groups' centroids at the array's centre. When m + n is odd, the centre slot goes to the odd group. When both groups are odd, the centre lies between slots, so no common centroid exists and latisk refuses the size. Equal groups whose rows are odd in length, such as 2:2 in 4 rows, take ABBA in the lower half of the array and its point image in the upper half. A single column of devices has its emitter vertical over the units.

Resistor arrays
~~~~~~~~~~~~~~~

A ``res_array`` takes its units from ``groups``, the unit count of each group in port order, and joins each group's units as its entry in ``connection`` says, ``series`` or ``parallel``. The units of all groups fill ``rows`` rows of equal length, and every unit is one straight rppd leaf with contact 1 at the bottom.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - A1, B1 and so on
     - end 1 of the group, the lower contact of the first unit of a series string, as a Metal2 stub at the left edge of the array
   * - A2, B2 and so on
     - end 2 of the group, the free contact of the last unit of a series string, as a Metal2 stub at the right edge
   * - VSS
     - the guard ring, the dummies and the substrate of every unit

A series string runs along its units row by row, left to right in even rows and right to left in odd ones, and each joint between two units is drawn. A parallel group joins all its units at both ports. Metal2 tracks in the channels below, between and above the rows carry the joints and ports, and a net that reaches more than one channel is joined by a Metal3 vertical beside the array. The netlist holds one rppd per slot, dummies included, so that LVS merges each series string as it merges the drawn one.

The dummy rule is one dummy unit at each end of every row, so r rows of c units take r rows of c + 2 slots. Column k has its body's left edge at k times the pitch, which is the body width plus Gat.b, and at least 0.82 µm when there is more than one row, so that the risers from the rows above and below a channel keep apart. latisk refuses groups that do not fill their rows, a group without units, more than 26 groups, and a connection list that does not give one entry per group.

The matrix holds four resistor arrays, each in one row.

.. list-table::
   :header-rows: 1

   * - Cell
     - Leaf
     - Groups
     - Stands for
   * - ``res_array_1x1``
     - ``rppd_w0u5_l10u``
     - 2 and 2 units in series
     - the reference case of the mismatch row
   * - ``res_array_1x5``
     - ``rppd_w0u5_l10u``
     - 1 and 5 units in series
     - an unequal ratio
   * - ``res_array_rf``
     - ``rppd_w0u5_l20u``
     - 24 units in series
     - the CSA's Rf of about 250 kΩ
   * - ``res_array_filter``
     - ``rppd_w0u5_l50u``
     - 39 units in series
     - the resistor of the load's gate filter, about 1 MΩ

The match testbench drives 100 nA through each series group, from end 1 to end 2 at ground, and reads each group's resistance with its wiring. ``res_array_CELL_ratio_error`` is the larger resistance per unit of the two groups over the smaller, less one, in percent, and ``res_array_deviation`` is group A per unit against group B of ``res_array_1x1``, signed. The bench also prints the resistance of each string. ``tests/bench/test_res_array.py`` checks one unit of the schematic against 260 Ω per square times its 20 squares plus the two end resistances of the kit's rppd model, within 3 %.

You describe cells in a TOML file, such as ``tests/cases/primitives.toml``, and list the guard ring in each with ``rings = ["guard_ring"]``.

latisk stops with one line, and writes nothing, for a description it cannot serve.

.. list-table::
   :header-rows: 1

   * - Description
     - What latisk prints
   * - a cell or leaf name that is not a plain identifier of letters, digits and ``_``, such as ``../../escaped``
     - the name, and that it is not a plain identifier
   * - no ``[[cell]]``
     - that the description has no cell
   * - a value TOML or the key's type refuses, such as a ratio of -1
     - the parser's place and its reason, for example ``expected an unsigned integer``
   * - a cell whose GDS, SPICE or LEF view would reach 50,000 bytes
     - each such view with its size

The GDS places equal neighbouring slots as array references, so a pair of 200:200 units in 10 rows writes 22 placements for its 504 slots and stays at 38 KB. Its netlist cannot shrink the same way, because every device is its own instance, so a pair of some 2,000 units or more is refused. With ``--cell NAME``, latisk reads only that cell's leaf.

Views
-----

latisk writes each cell as ``build/gds/CELL.gds``, ``build/spice/CELL.spice`` and ``build/lef/CELL.lef``, and refuses a cell any of whose views would reach 50,000 bytes. The LEF view is a ``CLASS BLOCK`` macro whose size is the guard ring's outer edge. It has one pin per port in the order of ``ports``, made of the metal under the port's label in the top cell, and obstructions over all other metal. signoff's lef check reads it. latisk refuses a cell with one line when a port has no label on metal, when a label sits on no metal of its layer, when two ports label one piece of metal, or when metal lies outside the guard ring.

.. list-table::
   :header-rows: 1

   * - Port
     - LEF direction and use
   * - VSS
     - INOUT, GROUND
   * - VDD, WELL
     - INOUT, POWER
   * - IN
     - INPUT, ANALOG
   * - OUT
     - OUTPUT, ANALOG
   * - any other
     - INOUT, ANALOG

Own checks
----------

``make test`` runs these checks on every built cell, and each has its own tests.

.. list-table::
   :header-rows: 1

   * - Check
     - Measures
     - Fails when
   * - ``rules/rings.py``
     - closure of each listed ptap ring and its Metal1, and contacts on every side
     - any gap, a missing ring, or unreadable input
   * - ``rules/dummies.py``
     - a device at every dummy position of the primitive's dummy rule, found by its layers (npn13G2 emitters, MOS channels, rppd bodies)
     - a missing dummy, a wrong device count, or unreadable input
   * - ``rules/latchup.py``
     - the largest distance from N+ Activ outside NWell to a contacted substrate tie (LU.b)
     - over 20 µm, or unreadable input
   * - ``rules/wide_metal.py``
     - the smallest space beside a wide line of Metal1 to Metal5 and TopMetal2, with the kit's widths, runs and spaces of M1.e, M1.f, Mn.e, Mn.f and TM2.bR
     - any space under its rule, or unreadable input
   * - ``rules/strap_resistance.py``
     - the emitter strap and Via2 resistance of each ``hbt_pair`` and ``hbt_mirror`` and its effect on the ratio, with 10 µA per unit at -20 °C
     - over the 1 % ratio limit, or unreadable input
   * - ``tests/sizes.py``
     - the size and the top cells of every file in ``build/gds``, ``build/spice`` and ``build/lef``
     - 50,000 bytes or more, or not one top cell

``rules/wide_metal.py`` takes its definitions from the kit's KLayout deck, with one difference. The deck measures a layer against its own wide part, so a wide edge shields itself and the deck passes a space between two wide lines, or a notch beside a wide part, that is under the rule. The own check measures these too.

The matrix extracts every cell with ``parasitics = "rc"``. Magic writes wire resistors for the MOS mirrors, but none in a wire that reaches an npn13G2 terminal. In the HBT cells it writes at most ten, all between label points of the Metal3 emitter net with no emitter on them. So ``rules/strap_resistance.py`` stands in for the strap resistance of ``hbt_pair`` and ``hbt_mirror``, and the pending row ``plan:pex:npn-resistance`` keeps this open.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - ``metal_spacing``
     - Metal2 tracks of ``hbt_pair`` 150 nm apart
     - drc, M2.b
   * - ``ring_gap``
     - the right side of every guard ring 1 µm short
     - ``rules/rings.py``
   * - ``dummy_dropped``
     - the planner leaves out the right end dummy of every row
     - ``rules/dummies.py``
   * - ``well_tap_removed``
     - no n+ Activ or contacts in the PMOS well tap
     - lvs, WELL lacks the PMOS bodies

Results
-------

The figures below come from ``signoff run signoff/primitives.toml`` and ``make test`` on commit a2fad10, with every cell extracted with ``parasitics = "rc"``. Ratio errors are the match testbench's after extraction, in percent, against the 1 % limit of each row. Area is signoff's LVS figure and includes the guard ring. All 18 cells are clean in drc and lvs, every guard ring is closed with no gap, and every dummy was found.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (µm²)
     - tt
     - slow_cold
     - fast_hot
     - LU.b distance (µm)
   * - ``leaf_npn13G2_nx1``
     - 90
     - none
     - none
     - none
     - 2.10
   * - ``hbt_pair_4x4``
     - 1,495
     - 0.0001
     - 0.0002
     - 0.0001
     - 2.10
   * - ``hbt_pair_q1``
     - 2,375
     - 0.0001
     - 0.0002
     - 0.0001
     - 2.10
   * - ``hbt_pair_1x8``
     - 1,551
     - 0.0001
     - 0.0002
     - 0.0001
     - 2.10
   * - ``hbt_pair_4x9``
     - 1,218
     - 0.0001
     - 0.0002
     - 0.0001
     - 2.10
   * - ``hbt_pair_6x10_parallel``
     - 2,375
     - 0.0001
     - 0.0002
     - 0.0001
     - 2.10
   * - ``hbt_mirror_1x1``
     - 524
     - 0.265
     - 0.317
     - 0.198
     - 2.10
   * - ``hbt_mirror_1x4``
     - 1,715
     - 0.166
     - 0.198
     - 0.124
     - 2.10
   * - ``hbt_mirror_1x8``
     - 1,551
     - 0.149
     - 0.178
     - 0.111
     - 2.10
   * - ``mos_mirror_n1x1``
     - 112
     - 0.053
     - 0.060
     - 0.046
     - 2.54
   * - ``mos_mirror_n4x1``
     - 130
     - 0.016
     - 0.019
     - 0.014
     - 2.54
   * - ``mos_mirror_p1x1``
     - 156
     - 0.032
     - 0.035
     - 0.030
     - no N+ outside NWell
   * - ``mos_mirror_p4x1``
     - 180
     - 0.010
     - 0.011
     - 0.0085
     - no N+ outside NWell
   * - ``mos_mirror_p15x1``
     - 441
     - 0.139
     - 0.149
     - 0.131
     - no N+ outside NWell
   * - ``mos_mirror_n1x3``
     - 82
     - 0.063
     - 0.072
     - 0.057
     - 3.63
   * - ``mos_mirror_p3x2``
     - 126
     - 0.013
     - 0.014
     - 0.012
     - no N+ outside NWell
   * - ``mos_mirror_n2x1``
     - 84
     - 0.025
     - 0.028
     - 0.021
     - 2.18
   * - ``mos_mirror_p1x2``
     - 115
     - 0.029
     - 0.031
     - 0.027
     - no N+ outside NWell

The ``hbt_mirror`` errors are base current, and they agree with the hand figure (m + n) / (n β) at each corner: 2/753 = 0.266 % for 1:1 at tt, for example. The ``hbt_pair`` errors are at the resolution of the testbench's 0.5 mV sweep, because the extracted netlists hold identical units and Magic writes no resistance in the wires to their terminals. ``rules/strap_resistance.py`` puts the strap share at 0.138 % for ``hbt_pair_q1`` and ``hbt_pair_6x10_parallel`` and under 0.009 % for the other pairs and the mirrors. The MOS errors now include wire resistance. With ``parasitics = "c"`` the worst was 0.0036 % (``mos_mirror_p15x1`` at fast_hot), and with ``"rc"`` it is 0.149 % (the same cell at slow_cold).

Mismatch
~~~~~~~~

The kit's mismatch models vary each device on its own. Every npn13G2 instance gets a 10 % sigma on its area factor whatever its size, so an HBT group of N units matches only as 1/√N. The table gives the sigma of the signed ratio deviation of each reference case over 20 fixed-seed samples at tt, as the reported-only mismatch rows of the primitive matrix measure it, from the same run.

.. list-table::
   :header-rows: 1

   * - Reference case
     - Row
     - Sigma (%)
     - Hand figure (%)
   * - ``hbt_pair_4x4``, 4 + 4 units
     - ``hbt_pair_mismatch``
     - 6.76
     - 10 × √(1/4 + 1/4) = 7.07
   * - ``hbt_mirror_1x1``, 2 + 2 units
     - ``hbt_mirror_mismatch``
     - 10.75
     - 10 × √(1/2 + 1/2) = 10.0
   * - ``mos_mirror_n1x1``, 20 µm at 1 µm in each group
     - ``mos_mirror_mismatch``
     - 2.42
     - none

``tests/bench/test_mismatch.py`` runs the match testbench with its own 20 seeds on the schematic netlists and holds both HBT sigmas within a factor of 1.5 of the hand figure. It gave 5.93 % and 12.33 %.

Crossings
~~~~~~~~~

You can rerun the match testbench at the plan's crossings with ``signoff sim signoff/primitives.toml match --corner CORNER --at vdd=V --at temp=T``. It was run once at slow_cold, at fast_hot with 1.14 V, and at both corners with 1.2 V and 27 °C. Since the matrix holds no rppd or cap_cmim, these stand for the four crossings. Every row held, the largest being 0.468 % for ``hbt_mirror_1x1`` at slow_cold with 1.2 V and 27 °C. The crossing with MOS ss and HBT bcs mixes corners that signoff's corners do not split, so it waits for the CSA (``plan:csa:crossings``).

Departures from the plan
------------------------

The primitives keep to the plan's array compiler, with three small departures that you should know of.

* The gates of a ``mos_mirror`` reach IN through a short Metal2 riser, or through the Via1 under the IN track on narrow fingers, so this primitive has no Metal3.
* ``hbt_pair`` and ``hbt_mirror`` join their Metal3 verticals with Metal3 bars above and below the array.
* The strap resistance of the HBT cells is computed by ``rules/strap_resistance.py``, not extracted, for the reason given under Own checks.
