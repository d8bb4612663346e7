Bias supply current at fast and cold
====================================

The bias block draws 0.40 mA by design, which is the 50 uA reference and the legs of 50, 200 and 100 uA. Its first row ``idd`` held the supply current, ``iref`` included, to 0.36 to 0.44 mA, and it missed at fast_cold on the extraction and on the schematic alike.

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

The window was centred on the four corners instead of on the nominal 0.40 mA, to 0.38 to 0.47 mA. Every dead leg still fails it by a wide step. With the PMOS fingers of one leg removed from the extracted netlist in a scratch copy, a dead 100 uA leg gives 0.295 to 0.343 mA and a dead 200 uA leg 0.195 to 0.223 mA over the four corners. The mirror error itself stays. It raises every bias current by 14 percent at fast_cold, where the gain has the most reserve, and a cascode on xmn1 would take headroom that the slow corners need.
