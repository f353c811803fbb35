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
   * - ``cmim_w4u03_l4u03`` and similar
     - cmim, w, l
     - PLUS is the TopMetal1 plate that reaches the MIM through Vmim, MINUS is the Metal5 plate under the MIM

The script stops with one line when a model terminal has no shape or a MOS does not give ng + 1 strips. It also refuses a cmim narrower than MIM.a or with an area outside MIM.f and MIM.g, which the PCell would draw anyway.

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
   * - ``cap_array``
     - the common port, one port per group, VSS
     - the groups of ``groups`` on a grid with one centroid, and inner dummies in the slots that no group needs. A full ring of dummy units around the grid

A ratio ``[m, n]`` gives m units to group A and n to group B. The drawn current ratio of a mirror, OUT to IN, is m:n.

Every ``hbt_pair`` and ``hbt_mirror`` has its groups' centroids at the array's centre. When m + n is odd, the centre slot goes to the odd group. When both groups are odd, the centre lies between slots, so no common centroid exists and latisk refuses the size. Equal groups whose rows are odd in length, such as 2:2 in 4 rows, take ABBA in the lower half of the array and its point image in the upper half. A single column of devices has its emitter vertical over the units.

You describe cells in a TOML file, such as ``tests/cases/primitives.toml``, and list the guard ring in each with ``rings = ["guard_ring"]``.

Cap arrays
----------

A ``cap_array`` holds cap_cmim units of one leaf in the groups that ``groups`` lists, such as ``groups = [1, 2, 4, 8]``. The matrix uses the unit ``cmim_w4u03_l4u03``, a MIM of 4.03 × 4.03 µm. The kit's typical area and fringe coefficients, 1.5 fF/µm² and 40 aF/µm, give it 24.361 + 0.645 = 25.006 fF. You name the ports in the description, the common port first, then one port for each group in the order of ``groups``, then VSS.

.. list-table::
   :header-rows: 1

   * - Port
     - Label
     - Connects
   * - the first, such as ``TOP`` or ``IN``
     - TopMetal2, on the bar above the array
     - the top plates (PLUS) of all units
   * - one for each group, such as ``A`` and ``B``
     - Metal3, at the foot of the group's vertical below the array
     - the bottom plates (MINUS) of the group's units
   * - ``VSS``
     - Metal1, on the stack above the array
     - both plates of every dummy, the Metal5 grid between the plates, and the guard ring

Every group has its centroid at the centre of the inner grid. Slot i and slot N − 1 − i, in row-major order, are point images about the centre, so the groups take such pairs, handed out from the centre outwards to the group that lacks the largest share of its pairs. The centre slot of an odd grid takes the unit of a one-unit group, or else one unit of the smallest odd group. Two further odd groups share a triple of slots whose offsets from the centre add up to zero, one group taking the triple and the other its point image, so 3:5 builds. Two one-unit groups, as in 1:1:1:1, or a one-unit group beside an even number of other odd groups, as in 1:3, have no common centroid. Nor has 3:3:3:3, whose 3 × 5 grid leaves no room for two such triples. latisk refuses these sizes with the reason.

The dummy rule sets the grid and its dummies from ``groups`` alone. The inner grid is the one of fewest slots N = R × C that holds all T units, with R ≤ C ≤ 2R, and with R and C both odd when any group is odd. Of two such grids the squarer one wins. Its D = N − T spare slots are inner dummies: the first D / 2 slots in row-major order, their point images, and the centre slot when D is odd. A full ring of dummy units surrounds the inner grid, so the cell holds (R + 2) × (C + 2) units. Slot (row 0, column 0) starts at the cell's origin, and slots repeat at one pitch along both axes. Both plates of every dummy are on VSS, so LVS drops the dummies as shorted devices, while ``rules/dummies.py`` finds each one by its MIM, plates and Vmim.

The bottom plates sit 1.52 µm apart, at a pitch of 6.75 µm for this unit, and a Metal5 grid on VSS runs between them, so every unit sees the same plate edges. Each dummy's Metal5 joins that grid, and its top plate reaches the grid through a TopVia1 on a pad at its right. One Metal4 track per group runs under every row of units, and each unit drops a row of Via4 onto its own group's track. Metal3 verticals, even groups on the left and odd groups on the right, gather the tracks and run down to the group ports. Each unit's top plate has one TopVia2 to a TopMetal2 strap over its column, and a TopMetal2 bar above the array joins the straps. Under that bar, a stack from Metal5 down to Metal1 ties the grid to VSS and to the guard ring.

latisk refuses a ``cap_array`` with the reason when the groups have no common centroid, when they need more Metal4 tracks than fit under one bottom plate (nine for this unit), when the dummies at the array's edge would make Metal5 wide enough to need slits, and when the description gives ``ratio``, ``rows``, ``mode`` or ``connection``, or ports other than the common port, one per group and VSS.

The match testbench drives the common port with 1 V AC at 1 MHz and holds every group port at AC ground. Each group port's current then gives that group's capacitance to the common plate, wiring included, which is the capacitance that sets the CSA's charge gain. Driving one group and reading the common port gives the same figure. The testbench prints each group's capacitance and the unit capacitance in fF, ``cap_array_CELL_ratio_error`` and ``cap_array_ratio_error`` for every case, the largest error of any group's capacitance per unit against the array's, and ``cap_array_deviation``, group A against group B of ``cap_array_1x1``. A group port's capacitance to all other nets is larger, since it holds the Metal4 tracks and Metal3 verticals that a trim switch drives. That share does not couple to the top plate and does not enter the ratio.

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
     - a device at every dummy position of the primitive's dummy rule, found by its layers, an npn13G2 by its emitter and a cap_cmim by its MIM, plates and Vmim
     - a missing dummy, a wrong device count, or unreadable input
   * - ``rules/latchup.py``
     - the largest distance from N+ Activ outside NWell to a contacted substrate tie (LU.b)
     - over 20 µm, or unreadable input
   * - ``rules/strap_resistance.py``
     - the emitter strap and Via2 resistance of each ``hbt_pair`` and ``hbt_mirror`` and its effect on the ratio, with 10 µA per unit at -20 °C
     - over the 1 % ratio limit, or unreadable input
   * - ``tests/sizes.py``
     - the size and the top cells of every file in ``build/gds`` and ``build/spice``
     - 50,000 bytes or more, or not one top cell

Magic extracts no wire resistance from cells of npn13G2 units, so the matrix runs with ``parasitics = "c"`` and ``rules/strap_resistance.py`` stands in for strap resistance. The pending row ``plan:pex:npn-resistance`` keeps this open.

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

The figures below come from the CI run of commit bafc439 on a clean clone, two cores, ``.ci/run``. Ratio errors are the match testbench's after extraction, in percent, against the 1 % limit of each row. Area is signoff's LVS figure and includes the guard ring. Every cell is clean in drc and lvs, every guard ring is closed with no gap, and every dummy was found.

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
     - 0.00004
     - 0.00002
     - 0.00014
     - 2.54
   * - ``mos_mirror_n4x1``
     - 130
     - 0.00011
     - 0.00004
     - 0.00034
     - 2.54
   * - ``mos_mirror_p1x1``
     - 156
     - 0.00017
     - 0.00007
     - 0.00045
     - no N+ outside NWell
   * - ``mos_mirror_p4x1``
     - 180
     - 0.00042
     - 0.00017
     - 0.00113
     - no N+ outside NWell
   * - ``mos_mirror_p15x1``
     - 441
     - 0.0013
     - 0.0005
     - 0.0036
     - no N+ outside NWell

The ``hbt_mirror`` errors are base current, and they agree with the hand figure (m + n) / (n β) at each corner: 2/753 = 0.266 % for 1:1 at tt, for example. The ``hbt_pair`` errors are at the resolution of the testbench's 0.5 mV sweep, because the extracted netlists hold no wire resistance and identical units. ``rules/strap_resistance.py`` puts the strap share at 0.14 % for ``hbt_pair_q1`` and under 0.007 % for the other pairs and the mirrors. No mismatch was simulated, since the matrix's rows have no samples.

You can rerun the match testbench at the plan's crossings with ``signoff sim signoff/primitives.toml match --corner CORNER --at vdd=V --at temp=T``. It was run once at slow_cold, at fast_hot with 1.14 V, and at both corners with 1.2 V and 27 °C. Since the matrix holds no rppd or cap_cmim, these stand for the four crossings. Every row held, the largest being 0.468 % for ``hbt_mirror_1x1`` at slow_cold with 1.2 V and 27 °C. The crossing with MOS ss and HBT bcs mixes corners that signoff's corners do not split, so it waits for the CSA (``plan:csa:crossings``).

Departures from the plan
------------------------

The primitives keep to the plan's array compiler, with a few small departures that you should know of.

* The gates of a ``mos_mirror`` reach IN through a short Metal2 riser, or through the Via1 under the IN track on narrow fingers, so this primitive has no Metal3.
* ``hbt_pair`` and ``hbt_mirror`` join their Metal3 verticals with Metal3 bars above and below the array.
* The primitive matrix extracts with ``parasitics = "c"``, for the reason given under Own checks.
* A ``cap_array`` places its units at a pitch of 6.75 µm, not the plan's 5.47 µm, to make room for the Metal5 grid between the plates and for the dummies' ties. Its feedback array is larger than the plan's estimate for that reason.
* A ``cap_array`` joins its top plates on TopMetal2 and its bottom plates on Metal4 tracks and Metal3 verticals, since the plates themselves lie on Metal5 and TopMetal1.
* The ``cap_array_ratio`` row reads each group's capacitance to the common plate, as described under Cap arrays.
