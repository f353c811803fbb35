Sizing study
============

The sizing study chooses the emitter count and the collector current of the CSA's input transistor Q1. It extracts the small-signal figures of one npn13G2 emitter unit with ngspice and the kit's typical models, puts them into the noise optima of the paper *A Figure of Merit for the High-Frequency Noise Behavior of Bipolar Transistors* (de Vreede et al.), and compares each prediction with ngspice noise runs of the same device. A second bench checks the base current noise against 2qIb and gives its 1/f corner.

The code lives in ``sizing/``, a Python package on numpy and scipy. Every ngspice run is a plain deck with a title line and a ``.control`` block, run by ``sizing/ngspice.py`` in its own folder under ``build/sizing/`` with one thread. A run that fails, or output that cannot be read, stops the study with one line.

Running the study
-----------------

You run the whole study with full sweeps, and write its tables under ``doc/sizing/``, with

::

   make sizing

It takes about 6 minutes, most of it the ENC sweep of 208 runs. ``make test`` runs the study's tests with small sweeps. The tables below are generated. Each names the command and the commit that wrote it in its first line, and each figure in them names its run folder.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Writes
   * - extraction of one unit
     - ``python -m sizing.extract``
     - ``doc/sizing/extraction.rst``, ``build/sizing/extract/extraction.json``
   * - ohmic figure of merit against ngspice
     - ``python -m sizing.ohmic``
     - ``doc/sizing/ohmic.rst``
   * - base current noise against 2qIb
     - ``python -m sizing.shot_noise``
     - ``doc/sizing/shot_noise.rst``
   * - capacitive-source optimum against ngspice ENC sweeps
     - ``python -m sizing.enc``
     - ``doc/sizing/enc.rst``
   * - plot of the ENC surface
     - ``python -m sizing.plot_enc``
     - ``doc/sizing/enc.png``

Extraction
----------

Each figure comes from one npn13G2 unit (Nx = 1, drawn emitter 0.07 × 0.9 µm) at Vbc = 0 and 27 °C. Beta is read from a Gummel sweep. τ_0 and C_TE + C_TC are the intercept and the slope of 1/(2π f_T) against 1/Ic below high injection, the paper's relation between f_T, g_e, τ_0, C_TE and C_TC. f_T is read from h21 where its slope is 20 dB per decade. C_TE and C_TC are the junctions' small-signal capacitances at zero bias, and r_b is the real part of the input impedance at high frequency, at the bias of the prediction. The same code returns the known BF, RB, TF, CJE and CJC of a Gummel-Poon card within 5 %, in ``tests/sizing/test_extract.py``.

.. include:: sizing/extraction.rst

Ohmic figure of merit
---------------------

``sizing/ohmic.py`` puts the extracted figures into eqs. 14 to 16 of the paper for F_c = 2 dB, with eq. 17 beside them. Eq. 15 gives s_opt, and with eq. 12 and eq. 20 the collector current and emitter length that s_opt implies. The numeric counterpart sweeps ngspice ``.noise`` runs of a common-emitter array of N units from a source resistance over collector current and emitter count, finds for each point the frequency where the noise factor reaches F_c, and takes the largest, as the paper's Table I does.

.. include:: sizing/ohmic.rst

Base shot noise
---------------

``sizing/shot_noise.py`` builds the common-feedback measurement circuit of *Bipolar Junction Transistor 1/f Noise Simulation and Parameter Extraction Technique* (Zeltins, Slaidins), section "Measurement circuits and measurement conditions", with a source resistance far above r_π. Its input-referred current noise above the 1/f corner is the base current noise, which it compares with 2qIb. The same run gives the 1/f corner of the base current noise, which the CSA's ``flicker_corner`` row will be compared with.

.. include:: sizing/shot_noise.rst

.. include:: sizing/shaper.rst

Capacitive-source optimum against simulated ENC
-----------------------------------------------

``sizing/capacitive.py`` puts the extraction into eq. 23 of the paper with A.1 for the optimum r_e, A.2 and A.3 for the optimum emitter length, and eq. 24 for the optimized noise current, with C_s = 5 pF of detector plus the 0.85 pF of C_f, and the shaper mapped to the paper's band as derived above. ``sizing/enc.py`` sweeps ngspice ``.noise`` runs of the CSA's input stage over collector current and emitter count, with and without R_f's noise, and judges the prediction against the simulated minimum: the simulated ENC at the predicted point within 5 % of the minimum, and the predicted current and emitter count each within a factor of 1.5 of the minimum's.

.. include:: sizing/enc.rst

.. image:: sizing/enc.png
   :alt: ENC against Q1's collector current, one curve for each emitter count, with the prediction, the minimum and the plan marked

.. include:: sizing/choice.rst

Misses and limits
-----------------

These results fall outside what the paper or the issue expects, and they are kept as they are.

.. list-table::
   :header-rows: 1

   * - Result
     - Figure
     - Reason found
   * - eq. 16 against the ngspice optimum
     - -6.1 %, outside the paper's -3 % to +13 %
     - r_b from the real part of the input impedance is 68.6 Ω per unit, while the thermal noise of the model's base and emitter resistances adds up to about 112 Ω at 1 GHz. The overlap capacitances shunt the base path at the frequency of the impedance run. On a Gummel-Poon card, where the two agree, the same code lands at +1.7 %.
   * - emitter count at the ohmic optimum
     - eq. 20 gives 15.1 units at 25 Ω, ngspice 26
     - the same r_b, which sets the emitter length through s_opt
   * - the paper's Table I as a check
     - not run
     - the stored copy of the paper gives the table's results but not the process parameters behind them, so eqs. 12 to 16 are checked against a direct numerical optimum of eq. 11 instead, within 0.1 %
   * - the paper's lower bound
     - Table I itself puts eq. 16 at -6.2 % for its process B
     - kept as an expected failure in ``tests/sizing/test_ohmic.py``
   * - emitter count of the capacitive optimum with r_b from Re(Zin)
     - 18.7 units against the minimum's 32, a factor of 1.715 over the bound of 1.5
     - Re(Zin) at high frequency, 61.6 Ω a unit, is half the base path's noise resistance in the shaper's band, 126 Ω. With the noise resistance, which the judged case uses, all three tests hold. The count test rests on small differences, since 28 and 32 units differ by 0.1 e-.
   * - eq. 24 as the stored copy prints it
     - adds a time to a pure number
     - putting A.3 into A.2 gives τ_0(1 + X) + 2√(r_b C_T τ_0 (1 + X)) in the bracket, and the code uses that form
   * - base noise ratio at Vcb = 0.47 V
     - 1.055, outside 5 %
     - the model's own base shot source shows 1.054 there. The avalanche current, which carries no noise in ngspice, lowers the terminal Ib. This is an estimate from the card's parameters, not a measurement. The CSA's Q1 runs with Vcb near Ib·Rf, about 50 mV, below the 0.1 V where the ratio is 1.002.
