Gain step
=========

The low-gain mode steers three quarters of the LNA's signal current into ``vdd``. The cascode M2 is split into M2A (12 fingers, gate on ``casc``), M2S (36 fingers, gate on ``casc_hi``) and M2D (36 fingers, gate on ``casc_lo``), with M2A and M2S on the drain tank and M2D on ``vdd``. Two inverters inside the ``lna`` core set ``casc_hi`` and ``casc_lo`` from ``lowgain``, each through 1 kohm into 3 pF. In both modes 48 fingers conduct at the supply on their gates, so M1 keeps its drain voltage and its current. The input match moves, because the input sees the impedance at ``mid`` through the gate-drain capacitance of M1, and that impedance changes when M2D takes its share to ``vdd`` instead of the tuned ``Ld``.

Cost of the split in high gain
------------------------------

The 36 fingers of the group that is off add their overlap and junction capacitance to ``mid``. The cost was measured on the schematic before the layout was changed, with ``signoff sim signoff/geobal.toml sparam`` and ``noise`` at each corner, ``--schematic --samples 0``, on the circuit before the split and after it. These runs were not kept, and their figures were recorded in commit 6420868 (2026-12-23 19:33 UTC). The second run also holds ``Rb1`` and ``Rb2`` at 5.7 kohm.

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

In low gain the balun sees its input through a different LNA output impedance, but the ratio of the two outputs is a ratio of two transfers from the one node ``vbin``, so the imbalance and the phase error are the same in both modes to every printed digit, and the rows ``imbalance_lowgain`` and ``phase_error_lowgain`` hold by construction once the high-gain rows hold. Mu at its least point (0.1 GHz) is set by the output bleed resistors and is the same too, so ``mu_lowgain`` equals ``mu``.

The input match is not the same. The least S11 moves up by 0.156 GHz at typ (5.269 to 5.425 GHz), 0.106 GHz at slow_hot, 0.097 GHz at slow_cold and 0.204 GHz at fast_cold (5.299 to 5.504 GHz), where the worst S11 from 5.15 to 5.35 GHz goes from -18.3 dB to -16.4 dB. The ``sparam`` bench prints the shift as ``s11_min_shift_ghz``, and the row ``s11_lowgain`` holds the low-gain match at every corner with at least 7.9 dB of margin. These figures come from the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC).

Switching
---------

The ``step`` bench switches ``lowgain`` up and down through the bench's 1 kohm with 1 ns edges. It reads M1's whole current in the loss resistor of ``Ls`` and the share that reaches the load in the loss resistor of ``Ld``, and ``step_settle`` takes the later of the two to settle within 2 percent. The step up is the slower edge: the first inverter's 1 um NMOS discharges ``casc_hi`` near its saturation current, so ``lowgain_n`` falls slowly and the second inverter starts ``casc_lo`` late. While the lines cross, M2A alone carries part of M1's current, so ``mid`` dips and M1's current dips with it. The row ``step_headroom`` holds the least voltage on ``mid`` during either edge at 0.15 V or more.

In the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC) on the extracted cores, the load current settles 33 to 72 ns after the step up and 14 to 32 ns after the step down, slowest at slow_hot, against the 100 ns of ``step_settle``. M1's current is the same in both modes within 0.1 percent (3.72 mA at typ), dips by 8.6 percent at fast_cold to 13.6 percent at slow_hot while the lines cross, and is back within 2 percent 17 to 44 ns after the slower edge, always before the load current. The load current is 3.72 mA in high gain and 0.93 mA in low gain at typ, a ratio of 4.0. The least voltage on ``mid`` is 0.207 V at slow_cold, 0.226 V at slow_hot and 0.461 V at fast_cold, from about 0.35 V, 0.39 V and 0.63 V when settled. M1 keeps at least 57 mV above the row's bound, so the crossing of the lines was left as it is, with both inverters alike.

The off fingers slow the simulator, not the circuit. With the default charge tolerance, the non-quasi-static charges of the off group hold ngspice's time step far below 1 ps, so every transient deck of the whole circuit sets ``chgtol=1e-12`` (the note on the time step held down by the off cascode fingers).
