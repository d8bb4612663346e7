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

Second step
-----------

With 2 kohm the least mu was 1.0464 at slow_hot on the extraction, where the rppd runs high, which leaves less than the 5 percent of margin that the circuit should keep near 0.1 GHz. The bleed resistors moved into the drawn cell ``outcouple`` and were shortened to l = 6 um (about 1.6 kohm at typ). The sweep below was run on the extracted ``lna``, ``balun`` and ``bias`` with ``outcouple`` from its SPICE (``signoff sim signoff/geobal.toml sparam --corner C --samples 0`` on the circuit of commit 36d1751 before its ``outcouple`` layout key was set, 2026-12-23 near 23:50 UTC). l = 6 um is the longest resistor that keeps mu above 1.05 at every corner with some reserve, and it costs 0.033 to 0.035 dB of Sds21.

=========== ========================== ========================== ========================== ==========================
Bleed l     typ                        slow_hot                   slow_cold                  fast_cold
=========== ========================== ========================== ========================== ==========================
7.5 um      mu 1.0514, Sds21 17.452 dB mu 1.0464, Sds21 14.834 dB mu 1.0472, Sds21 17.016 dB mu 1.0575, Sds21 19.871 dB
6.5 um      mu 1.0592, Sds21 17.431 dB mu 1.0534, Sds21 14.814 dB mu 1.0543, Sds21 16.995 dB mu 1.0661, Sds21 19.849 dB
6 um        mu 1.0641, Sds21 17.418 dB mu 1.0578, Sds21 14.801 dB mu 1.0588, Sds21 16.982 dB mu 1.0716, Sds21 19.836 dB
5.5 um      mu 1.0698, Sds21 17.403 dB mu 1.0631, Sds21 14.787 dB mu 1.0640, Sds21 16.968 dB mu 1.0779, Sds21 19.821 dB
5 um        mu 1.0767, Sds21 17.385 dB mu 1.0693, Sds21 14.769 dB mu 1.0703, Sds21 16.950 dB mu 1.0856, Sds21 19.802 dB
=========== ========================== ========================== ========================== ==========================
