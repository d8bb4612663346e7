Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation against the specification, and again by a second reading of the plan. The table keeps each finding with its failing case, its severity, what was done about it, and the run or test that shows it. Where the covering run belongs to a part that is not built yet, the entry says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Every budget ended exactly on its limit, so the extra gate capacitance of extracted RF fingers (up to 20 %) left Sds21 near 7.4 to 8 dB and NF above 5.0 dB at slow_hot.
     - serious
     - Typical budget of 14 dB, 3.3 dB and -10 dBm on the schematic, with reserves for corners and extraction. Inductors are retuned on the extracted netlist.
     - ``sparam`` and ``noise`` at slow_hot on the schematic in ``signoff run``. The extracted penalty waits for the layouts.
   * - DR2
     - Separate 1:18 to 1:27 mirrors for MB1 and MB2 put 8 to 10 mV of threshold error into the balance, a 3 sigma imbalance of 1.5 to 2.5 dB.
     - serious
     - One reference diode (``vbal``) biases both balun gates through their own rppd resistors, at 1:4 with 3.6 um2 of gate area.
     - The 40-sample imbalance row at slow_cold. The 300-sample run outside CI is pending.
   * - DR3
     - The kit draws a 2 nm length offset for each instance whatever its area, and a multi-finger schematic device draws once where its extraction draws each finger.
     - serious
     - MB1 and MB2 are repeated single-finger instances with L of at least 0.18 um, and the three-sigma budget is (limit - abs(mean))/1.25.
     - The 40-sample rows on the schematic. The extracted comparison waits for the balun layout.
   * - DR4
     - The rule gm1 = gm2 + gmb2 left out the gate dividers, the output resistances and the feedforward through Cgd of MB1, about 0.6 dB and -2 to -3.5 degrees of systematic error.
     - serious
     - Cg of 10 pF and Cci of 3 pF or more, and the two L-sections tuned apart to absorb the phase.
     - ``sparam`` at every corner with no mismatch (0.014 dB and -0.18 degrees at slow_cold on the schematic in the sign-off run of 2026-12-23, tabled in the README), and the mean of the 40-sample run.
   * - DR5
     - With ``vbin`` held up by a current sink, the common-gate gate needed about 1.05 V at the slow corners, which a PMOS leg on 1.08 V could not keep in saturation.
     - serious
     - The tail inductor ``Lt`` returns ``vbin`` to ground, so MB2 sits at the same gate-source voltage as MB1.
     - The ``bias`` bench at every corner, held by the row ``bias_margin`` (0.1 V). The least margin is 0.149 V, on M1 at slow_cold (schematic, sign-off run of 2026-12-23). The crossings run is pending.
   * - DR6
     - A phase error taken as a phase difference less 180 degrees reads -359 degrees for a sample at 181 degrees, so about half of a balanced sample set would fail.
     - serious
     - Phase error is the angle of -S21/S31, wrapped into (-180, 180].
     - ``tests/test_sparam.py``: 179 and 181 degrees at absolute phases of 0 and plus or minus 100 degrees, and one output at zero, which must fail.
   * - DR7
     - signoff does not check the sign of a dB figure against a lone maximum, so a model error of -2.8 dB would pass.
     - serious
     - The model bench is to print abs(model - transistors).
     - Not built yet: the model and its tests are pending.
   * - DR8
     - A transient gain taken as vd/vin reads 3 dB above Sds21, so a circuit at 6.5 dB would pass the function rows.
     - serious
     - Every gain is referred to the source EMF, and ``tran.gain_db`` is differential output power over available input power.
     - ``tests/test_tone.py`` (a known tone, the 3 dB case and a factor of 2), and ``tran.gain_db`` against ``sparam.sds21_db`` at typ in the README. The block-gain sum waits for the model bench.
   * - DR9
     - scikit-rf pairs the first two ports in its mixed-mode conversion, so the natural port order pairs the input with an output.
     - moderate
     - The measurement reorders the ports to outp, outm, rfin before it converts.
     - ``tests/test_sparam.py``: S21 = 0.5 and S31 = -0.5 give Sds21 = 0.707 and no common mode.
   * - DR10
     - A match centred on the schematic detunes after extraction, to -7.9 dB at 5.35 GHz.
     - moderate
     - Part of the input capacitance is a MIM beside Cgs, and S11 is held to -12 dB on the schematic.
     - ``sparam`` at every corner on the schematic. The shift after extraction waits for the LNA layout.
   * - DR11
     - Run time was not planned, and an extracted transient can take 30 to 100 s.
     - moderate
     - Transients start from the operating point, settle 2 ns and measure 13 periods.
     - The timed runs in ``doc/runtime.rst``. The extracted timing waits for the layouts.
   * - DR12
     - A cubic term fitted above the balun's cut-off level breaks, the tanks filter HD3, and the worst corner of IIP3 is not known.
     - moderate
     - Five harmonic levels from -40 to -28 dBm, below the level where the swing on ``vbin`` reaches the overdrive of MB2, a fit that must agree from any three, and IIP3 judged at every corner.
     - The stretch rows ``iip3_harmonic`` and ``cubic_spread`` at every corner.
   * - DR13
     - At 0.1 GHz the circuit is nearly lossless and mu tends to 1/abs(S22), about 1.0005, so rounding decides the row.
     - moderate
     - Mu is printed with six significant digits. The low-frequency loss comes from the output L-sections, not from the bias resistors as planned, and mu is 1.00005 at fast_cold on the schematic in the sign-off run of 2026-12-23 (see the note on low-frequency mu).
     - ``sparam`` at every corner in ``signoff run``, and mu against frequency at typ in ``doc/typical.png``. The datasheet plot at fast_cold is pending.
   * - SR1
     - Compression shows only the real part of the cubic term. Near the third-order null of M1 the real parts can cancel, so a term at 120 degrees reads IIP3 about 3 dB high (-14 dBm against a true -17 dBm).
     - serious
     - The harmonic bench keeps the phase of the fundamental at each level, and the fit takes the complex gain against A2, so IIP3 comes from abs(c).
     - ``tests/test_harmonic.py`` with a known quadrature term. The case holds on the transistors (schematic, sign-off run of 2026-12-23). At slow_hot the fitted term lies at 66 degrees, and its real part alone reads IIP3 3.9 dB high. The model's cubic term is pending with the model.
