The CSA's input transistor
--------------------------

The CSA keeps the plan's input transistor: Q1 is 16 npn13G2 units at a collector current of 150 µA, drawn as one ``hbt_pair`` in parallel mode with two groups of 8 units, the ``hbt_pair_q1`` case of the primitive matrix. The schematic therefore follows the plan, and no change goes to the design review.

What the study shows
~~~~~~~~~~~~~~~~~~~~

The figures below come from ``doc/sizing/enc.rst``, written by ``make sizing``. The paper's optimum and the simulated minimum lie close together, and the plan's point lies within 1.5 % of the minimum of every form of the sweep.

.. list-table::
   :header-rows: 1

   * - Point
     - Units
     - Ic (µA)
     - ENC without R_f's noise (e-)
     - ENC with R_f = 250 kΩ (e-)
     - ENC with Ib·R_f = 50 mV (e-)
   * - Paper's optimum, eq. 24
     - 26.6
     - 170
     - 369
     - 442
     - not computed
   * - Simulated at the paper's optimum
     - 27
     - 170
     - 376.6
     - 444.9
     - not computed
   * - Simulated minimum without R_f's noise
     - 32
     - 176
     - 376.2
     - 444.6
     - 456.7
   * - Simulated minimum with Ib·R_f = 50 mV
     - 24
     - 114
     - 393.0
     - 459.0
     - 445.3
   * - Plan
     - 16
     - 150
     - 381.7
     - 449.2
     - 449.1

The last column keeps each run's device noise and scales R_f's share for an R_f chosen as 50 mV/Ib at that bias. It is an estimate from the runs, not a run of its own.

Why the plan's point stays
~~~~~~~~~~~~~~~~~~~~~~~~~~

The optimum is flat in the emitter count. At the minimum's current every count from 16 to 48 units lies within 1 % of the minimum, because Q1's own capacitance, about 6.6 fF a unit, stays small against the 5.85 pF of the detector and C_f, and the base path's noise resistance of 126 Ω a unit adds only about 5 % of the noise power at 16 units without R_f's noise. The simulated minimum is 5.5 e- below the plan's point without R_f's noise and 4.6 e- below it with R_f at 250 kΩ, 1.5 % and 1 %.

The optimum in current depends on how R_f is chosen. The device alone, and R_f held at 250 kΩ, put it near 176 µA. The CSA keeps Ib·R_f near 50 mV, so a larger current needs a smaller R_f, whose noise grows with Ib. With R_f chosen that way the optimum moves down to about 114 µA. The plan's 150 µA lies between the two and within 1 % of the minimum with R_f's noise in both forms. At the plan's point R_f adds about 28 % of the noise power, next to 27 % from the base shot noise and 41 % from the collector shot noise.

The gains are small against the other needs of the CSA:

- A larger count costs area. The planner builds 16 units as 8 + 8 in 2 rows in 2,375 µm² with the ring, 24 units as 12 + 12 in 4 rows in 2,773 µm², and 32 units as 16 + 16 in 4 rows in 3,403 µm². These are the outlines that ``latisk build`` reports for scratch cells, not signed-off areas.
- A larger current costs supply current. 176 µA adds 26 µA to a supply current of about 0.22 mA, 12 % more, and raises Ib to about 0.24 µA, so Ib·R_f rises to about 60 mV at 250 kΩ unless R_f drops to about 210 kΩ.
- Headroom hardly moves. A rests one Vbe above VSS plus Ib·R_f, at 0.775 V at the plan's point and at 0.770 V at 32 units and 176 µA in the study bench. The larger count lowers Vbe by about as much as the larger Ib·R_f raises A.
- The count stays a multiple of 4, so that ``hbt_pair`` in parallel mode can split it into two equal even groups. 16 meets this.

A gain of 1 % to 1.5 % in ENC is not a clear gain against 43 % more area for 32 units or 12 % more supply current, so the CSA uses 16 units at 150 µA.

Limits of the study
~~~~~~~~~~~~~~~~~~~

The study bench has a noiseless bias and no PMOS load, so its ENC lies below the CSA's. The plan's filtered load and its mirror add their own noise, which the noise testbench of the CSA measures. The study runs only the typical models at 27 °C. At slow_cold the kit's beta drops to about 629, which raises the base shot noise and moves the optimum in current down, away from 176 µA and toward the plan's point.
