Gain step
=========

The low-gain mode steers three quarters of the LNA's signal current into ``vdd``. The cascode M2 is split into M2A (12 fingers, gate on ``casc``), M2S (36 fingers, gate on ``casc_hi``) and M2D (36 fingers, gate on ``casc_lo``), with M2A and M2S on the drain tank and M2D on ``vdd``. Two inverters inside the ``lna`` core set ``casc_hi`` and ``casc_lo`` from ``lowgain``, each through 1 kohm into 3 pF. In both modes 48 fingers conduct at the supply on their gates, so M1 keeps its drain voltage, its current and the input match.

Cost of the split in high gain
------------------------------

The 36 fingers of the group that is off add their overlap and junction capacitance to ``mid``. The cost was measured on the schematic before the layout was changed, with ``signoff sim signoff/geobal.toml sparam`` and ``noise`` at each corner, ``--schematic --samples 0`` (2026-12-23), on the circuit before the split and after it. The second run also holds ``Rb1`` and ``Rb2`` at 5.7 kohm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sds21 before
     - Sds21 after
     - NF before
     - NF after
     - S11 before
     - S11 after
   * - typ
     - 16.70 dB
     - 16.53 dB
     - 2.04 dB
     - 2.11 dB
     - -17.2 dB
     - -18.8 dB
   * - slow_hot
     - 13.96 dB
     - 13.70 dB
     - 2.63 dB
     - 2.75 dB
     - -16.4 dB
     - -18.0 dB
   * - slow_cold
     - 15.95 dB
     - 15.76 dB
     - 1.75 dB
     - 1.83 dB
     - -15.9 dB
     - -17.2 dB
   * - fast_cold
     - 19.25 dB
     - 19.18 dB
     - 1.52 dB
     - 1.57 dB
     - -16.6 dB
     - -17.8 dB

The split costs 0.07 to 0.26 dB of Sds21 and 0.04 to 0.12 dB of NF, and it moves the match up by about 0.02 GHz, which deepens S11 in the band. Every high-gain row keeps a wide margin, so nothing was retuned. The imbalance moved by at most 0.001 dB, the phase error by 0.03 to 0.05 degrees, and mu not at all.

In low gain the balun sees its input through a different LNA output impedance, but the ratio of the two outputs is a ratio of two transfers from the one node ``vbin``, so the imbalance and the phase error are the same in both modes to every printed digit. Mu at its least point (0.1 GHz) is set by the output bleed resistors and is the same too.

Switching
---------

The ``step`` bench switches ``lowgain`` up and down through the bench's 1 kohm with 1 ns edges and reads the LNA current from the loss resistor of ``Ld``. The step up is the slower edge: the first inverter's 1 um NMOS discharges ``casc_hi`` near its saturation current, so ``lowgain_n`` falls slowly and the second inverter starts ``casc_lo`` late. While the lines cross, M2A alone carries part of M1's current, and ``mid`` dips (``mid_min_v``), but never far enough to leave M1 without a path.

In ``signoff run signoff/geobal.toml`` of 2026-12-23 on the extracted cores, the LNA current settles within 2 percent 33 to 72 ns after the step up and 14 to 31 ns after the step down, slowest at slow_hot, against the 100 ns of the row ``step_settle``. The least voltage on ``mid`` is 0.21 V at slow_cold and 0.46 V at fast_cold, from about 0.35 V and 0.63 V when settled. The LNA current is 3.76 mA in high gain and 0.94 mA in low gain at typ, a ratio of 4.0.

The off fingers slow the simulator, not the circuit. With the default charge tolerance, the non-quasi-static charges of the off group hold ngspice's time step far below 1 ps, so every transient deck of the whole circuit sets ``chgtol=1e-12`` (the note on the time step held down by the off cascode fingers).
