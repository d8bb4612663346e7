Gain-step transient stalled on its time step
============================================

The first run of the ``step`` bench at typ on the schematic (``signoff sim signoff/geobal.toml step --corner typ --schematic``, 750 ns with the step limited to 100 ps) had not finished after 22 minutes and was stopped. The first 80 ns took 11 s and 1361 time points, but the first 200 ns took 272 s and 40089 points. Between 130 and 150 ns, with ``lowgain`` high, the step averaged 1.4 ps.

Cause
-----

The cause is the one in the note on the time step held down by the off cascode fingers, here with M2S off in low gain. Every node was saved from 130 to 150 ns, and the summed movement of each node was compared with its range. The nodes that moved back and forth did so at 1e-10 V and below. Most of them were the NQS nodes of the 36 M2S fingers, which hold values near 1e-14 and chatter by about 3e-16, with a summed movement of up to about 1500 times their range. Internal nodes of MB1, MB2 and the bleed rppd, and ``outp`` and ``outm`` at the 1e-11 V level, did the same on a smaller scale. The signals of the gain step moved smoothly.

Fix
---

The bench sets ``.options chgtol=1e-12``, and the 100 ps limit then sets the step. The lines of the gain step, 1 kohm into 3 pF on ``casc_hi`` and ``casc_lo``, have time constants of about 3 ns, which 100 ps resolves. A larger ``trtol`` is no fix for this bench, because it failed at slow_cold:

.. list-table::
   :header-rows: 1

   * - Setting
     - Corner and span
     - Result
   * - defaults
     - typ, 750 ns
     - stopped unfinished after 22 minutes
   * - ``trtol=20``
     - typ, 750 ns
     - 53 s
   * - ``trtol=20``
     - slow_cold, 750 ns
     - stopped unfinished after 10 minutes
   * - ``trtol=50``
     - slow_cold, 750 ns
     - unfinished at a 400 s time-out
   * - ``chgtol=1e-13``
     - typ, 150 ns
     - 13222 points, the chatter partly back
   * - ``chgtol=1e-12``
     - every corner, 750 ns
     - 52 to 65 s

Against a run of the first 150 ns at typ with the default tolerances, the LNA current with ``chgtol=1e-12`` differs by at most 7.8 uA and ``mid`` by at most 0.5 mV. Runs with the step limited to 10 ps (at typ with ``trtol=20``, and at slow_cold with ``chgtol=1e-12``) gave settling times within 0.011 ns of the 100 ps runs, and the same settled currents to 0.1 uA.
