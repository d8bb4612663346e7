Low-frequency mu is set by the output L-sections
================================================

The plan expected the bias resistors to keep some loss in the circuit near 0.1 GHz, so that mu stays clearly above 1. In the sign-off runs of the first whole circuit on the schematic (2026-12-23), mu of the input and differential output two-port is lowest at 0.1 GHz, 1.00006 at typ, and tends to 1/abs(S22). At that frequency each output port sees the series MIM capacitor (about 4 kohm) into an inductor with a few ohms of loss, so S22 is almost a full reflection, and no bias resistor lies on that path.

The row was met, because the figure is printed with six significant digits and the L-sections do have loss, but only by five parts in a hundred thousand.

Fix
---

``outmatch`` now has a ``vss`` port and a 2 kohm rppd (w = 1 um, l = 7.5 um) from its output to ground. On the schematic at every corner (``signoff sim signoff/geobal.toml sparam --corner C --samples 0``, 2026-12-23, on copies with and without the resistor) mu at 0.1 GHz rose from 1.00005 to 1.00007 to between 1.0464 and 1.0575, and Sds21 fell by 0.094 to 0.101 dB.

======================= ========== ========== ========= ==========
Corner                  typ        slow_hot   slow_cold fast_cold
======================= ========== ========== ========= ==========
mu at 0.1 GHz, before   1.00006    1.00007    1.00007   1.00005
mu at 0.1 GHz, after    1.05142    1.04638    1.04716   1.05745
Sds21, before           16.545 dB  13.765 dB  15.962 dB 18.966 dB
Sds21, after            16.447 dB  13.666 dB  15.861 dB 18.872 dB
======================= ========== ========== ========= ==========
