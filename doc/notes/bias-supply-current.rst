Bias supply current at fast and cold
====================================

The bias block draws 0.40 mA by design, which is the 50 uA reference and the legs of 50, 200 and 100 uA. The row ``idd`` of the bias configuration holds the supply current, ``iref`` included, to 0.36 to 0.44 mA, so that one dead leg fails. The row misses at fast_cold on the extraction and on the schematic alike.

======================= ========== ========== ========= ==========
Corner                  typ        slow_hot   slow_cold fast_cold
======================= ========== ========== ========= ==========
``idd_ma``, extracted   0.4260     0.3992     0.3900    0.4585
``idd_ma``, schematic   0.4260     0.3992     0.3900    0.4585
======================= ========== ========== ========= ==========

The extracted figures come from ``signoff run signoff/bias.toml`` and the schematic ones from ``signoff sim signoff/bias.toml levels --schematic`` at each corner. Extraction adds only wiring capacitance, so the DC levels agree to six digits.

Cause
-----

The error is in the NMOS mirror. At fast_cold xmn1 carries 56.9 uA for the 50 uA in xmn0, because its drain sits on ``pg`` at 0.79 V while the diode sits at 0.40 V. A DC sweep of one xmn device at fast_cold, with its gate at 0.398 V, gives about 18 uA/V of output conductance at that bias, which accounts for the 14 percent. The PMOS mirror adds 3.7 percent on xmp1 and 1.8 percent on xmp2, because xmp0 works at a lower drain-source voltage. These currents come from device probes in a scratch copy of the schematic deck at each corner (typ gives 53.3 uA in xmn1).

A longer channel does not cure it. With xmn0 and xmn1 at w=16u l=2u the current at fast_cold is 0.455 mA, and at w=32u l=4u it is 0.451 mA (the same scratch copy at fast_cold).

Fix
---

The fix is not made. The drain of xmn1 must be held near the level of the diode, for example by a cascode, and that is a change to the electrical design of the block. The row keeps its window of 10 percent, because a dead 100 uA leg at fast_cold already comes out at 0.343 mA, only 0.017 mA under the lower bound.
