Standby current held up by the reference mirror
===============================================

The first runs of the ``standby`` bench (``signoff sim signoff/geobal.toml standby --samples 0`` at each corner, all four cores extracted, 2026-12-24) miss the ``standby_current`` row at typ and slow_hot. The ``wake`` row is met at every corner. Both gain modes give the same standby current to four digits, because M1's current reaches the supply through ``Ld`` or through M2D alike.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current at 1 us
     - 5 us
     - 20 us
     - 50 us
     - With ``iref`` at 0 in ``op``
     - Wake-up
   * - typ
     - 28.68 uA
     - 5.618 uA
     - 1.897 uA
     - 1.267 uA
     - 1.123 uA
     - 0.372 us
   * - slow_hot
     - 31.67 uA
     - 6.647 uA
     - 3.103 uA
     - 2.730 uA
     - 2.706 uA
     - 0.452 us
   * - slow_cold
     - 18.05 uA
     - 3.117 uA
     - 0.804 uA
     - 0.336 uA
     - 0.004 uA
     - 0.439 us
   * - fast_cold
     - 23.58 uA
     - 4.493 uA
     - 1.226 uA
     - 0.565 uA
     - 0.219 uA
     - 0.297 us

The times count from the start of the edge on which ``iref`` stops or returns. The wake-up is set by MB2's branch at every corner (the currents in ``Lt`` and ``Lbm`` agree within 0.1 ns), and ``Ld`` and ``Lbp`` settle in 0.15 to 0.27 us. The ``op`` column comes from a scratch copy of the extracted deck with ``iref`` at 0, which gives the level that the tail ends on. A rerun of the deck at slow_hot with the step limited to 2 ns instead of 10 ns gave the same current at 50 us and a wake-up 2.2 ns longer, so the figures are not set by the step.

Cause
-----

The floor comes from the off current of xmn1, the NMOS that copies ``iref`` into the PMOS diode. With ``iref`` stopped its gate falls to 70 uV at typ, but with nearly the whole supply on its drain it still draws 3.2 nA at typ and 9.6 nA at slow_hot (9 pA at slow_cold). The PMOS diode xmp0 carries that current, so ``pg`` stays 0.14 V below the supply instead of reaching it. xmp2 and xmp1 then feed 6.8 nA and 13.7 nA into ``vb`` and ``vbal`` at typ (20 nA and 40 nA at slow_hot), and the reference diodes hold ``vb`` at 0.20 V and ``vbal`` at 0.09 V (0.25 V and 0.11 V at slow_hot). M1 draws 0.75 uA at typ from the 6.9 nA in xmr1, a ratio of 109 rather than 40, because its 0.13 um channel sits at a higher drain voltage than the diode and weak inversion magnifies the difference. The device currents come from ``op`` runs of the scratch copy at each corner, with the drawn cores named as Magic extracts them.

Two more ``op`` runs of the scratch copy separate the causes:

.. list-table::
   :header-rows: 1

   * - Condition, ``iref`` at 0
     - typ
     - slow_hot
   * - as drawn
     - 1.123 uA
     - 2.706 uA
   * - ``pg`` held at the supply
     - 0.054 uA
     - 0.178 uA
   * - ``vb`` and ``vbal`` held at ground
     - 0.047 uA
     - 0.124 uA

The tail above the floor is also about three times the estimate in the design review, 28.7 uA at 1 us at typ against about 9 uA. The reference diodes drain their lines roughly as estimated, with 0.18 uA in xmr1 and 0.63 uA in the balun diode 1 us after the stop at typ. The mirrors, however, multiply these currents by 83 and 21 in weak inversion instead of 40 and 7.5, for the same reason as above.

Proposed fix
------------

A bleed of about 1 Mohm from ``pg`` to the supply takes xmn1's off current with a few millivolts of drop and turns the PMOS mirror off. An ideal 1 Mohm resistor added to the scratch copy of the extracted deck gave 0.556 uA at 50 us at typ and 0.665 uA at slow_hot, with the wake-up at 0.376 and 0.461 us. It takes about 0.56 uA at typ from the 50 uA reference while running, so the LNA current fell from 3.764 to 3.730 mA at typ and from 3.241 to 3.209 mA at slow_hot, and the balun currents by about 0.9 percent.

A standby input with pull-downs on ``vb`` and ``vbal`` would bring the floor near the figures with the lines held at ground, but it needs a new port.

Fix
---

The bleed is drawn in the bias core as ``xrbleed``, an rppd from ``pg`` to ``vdd`` with its body on ``vss`` (w = 0.5 um, l = 42 um, b = 33, 0.74 Mohm at typ). Its 34 strips fill the space under the two decoupling plates, inside the existing substrate ring, so the core keeps its size of 46.8 x 46.2 um. A 1 Mohm resistor of the same strips would need 46 of them, and the ring about 7 um more height. The lower value lets a little more current through while running, 0.71 to 0.81 uA over the corners, which is 1.4 to 1.6 percent of the reference. These currents come from a copy of the ``levels`` deck of the sign-off run below that also reads ``pg``.

``signoff run signoff/bias.toml`` (2026-12-24 00:21 UTC) ends in SIGNOFF PASS, with no DRC error, the extracted resistor matching the schematic at w = 0.5 um, l = 42 um, b = 33, and the rows met:

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - ``idd`` (0.38 to 0.47 mA)
     - 0.4217 mA
     - 0.3953 mA
     - 0.3858 mA
     - 0.4538 mA
   * - ``vb_level`` (0.588 to 0.810 V)
     - 0.6681 V
     - 0.6906 V
     - 0.7340 V
     - 0.6522 V
   * - ``vbal_level`` (0.433 to 0.624 V)
     - 0.5031 V
     - 0.5308 V
     - 0.5655 V
     - 0.4802 V

The ``standby`` bench on the whole circuit with the new core (``signoff sim signoff/geobal.toml standby --corner C --samples 0``, typ and slow_hot at 00:16 UTC, slow_cold and fast_cold at 00:18 UTC on 2026-12-24) now meets ``standby_current`` at the four sign-off corners. The two gain modes agree within 1 nA and 0.2 ns, and the table gives the worse of them. The row fails at 85 C with typical and fast transistors: there the bleed does not hold the PMOS mirror off against the leakage, the reference diode holds ``vb`` high enough for M1 to conduct, and the supply current stays above 1 uA (``standby-hot`` in ``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current at 1 us
     - 5 us
     - 20 us
     - 50 us
     - Wake-up
   * - typ
     - 26.18 uA
     - 4.811 uA
     - 1.284 uA
     - 0.5554 uA
     - 0.377 us
   * - slow_hot
     - 28.97 uA
     - 5.229 uA
     - 1.438 uA
     - 0.6625 uA
     - 0.462 us
   * - slow_cold
     - 16.83 uA
     - 2.826 uA
     - 0.7203 uA
     - 0.2996 uA
     - 0.442 us
   * - fast_cold
     - 21.36 uA
     - 3.942 uA
     - 1.038 uA
     - 0.4415 uA
     - 0.300 us

The ``bias`` bench (``signoff sim signoff/geobal.toml bias --corner C --samples 0``, all four corners started at 00:19 UTC on 2026-12-24) meets its four rows at every corner. The LNA current is 1.2 percent lower at typ and at slow_hot than before the bleed.

.. list-table::
   :header-rows: 1

   * - Corner
     - LNA current
     - LNA current move (at most 12.4 %)
     - ``vb`` move (at most 8.4 mV)
     - ``vbal`` move (at most 7.3 mV)
     - MB1, MB2 drain-source (at least 0.32 V)
   * - typ
     - 3.718 mA
     - 8.00 %
     - 5.02 mV
     - 3.91 mV
     - 1.077 V
   * - slow_hot
     - 3.202 mA
     - 10.09 %
     - 6.56 mV
     - 4.90 mV
     - 0.960 V
   * - slow_cold
     - 2.995 mA
     - 11.53 %
     - 7.45 mV
     - 4.88 mV
     - 0.961 V
   * - fast_cold
     - 4.277 mA
     - 6.83 %
     - 4.50 mV
     - 3.31 mV
     - 1.195 V

The ``supply`` bench at typ (``signoff sim signoff/geobal.toml supply --corner typ --samples 0``, 2026-12-24 00:20 UTC) gives 6.006 mA.
