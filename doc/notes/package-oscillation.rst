One supply and one ground oscillate in the package
==================================================

With every pin on a bondwire (1 nH and 0.1 ohm, 0.5 nH and 0.05 ohm for the ground) and the 50 ohm ports on the board side, the circuit of commit 5fe2a41, which had one ``vdd``, one ``vss`` and no decoupling, is unstable in high gain. The ``package`` deck with the two LNA supply pins removed, run on a scratch copy of that commit (``signoff sim signoff/geobal.toml package --corner typ,fast_cold --samples 0``, extracted cores, 2026-12-24 near 04:25 UTC), gave these figures:

========= ========================= ================= ====================
Corner    Largest reflection        Least mu          Sds21 in the package
========= ========================= ================= ====================
typ       abs(S11) 10.7 at 5.28 GHz -1.24 at 5.02 GHz 28.5 dB
fast_cold abs(S11) 4.3 at 5.38 GHz  -1.25 at 5.03 GHz 23.1 dB
========= ========================= ================= ====================

The same copy on the schematic at typ (2026-12-24 near 04:08 UTC) gave abs(S11) 2.6 at 5.15 GHz. In low gain the same copy reached 1.05 at 5.13 GHz at fast_cold.

Cause
-----

The degeneration current of M1 and the output currents of the balun return through the one ground wire, and ``Ld`` shares the supply wire with the balun's drain feeds. The common wire impedance (about 30 ohm at 5 GHz) closes a loop from the outputs back into M1's input loop, and the input then shows a negative real part near the band. In low gain the current that M2D dumps into the supply takes the same path.

Fix
---

The LNA gets its own domain (``vddlna``, ``vsslna``) with ``lna``, ``Lg``, ``Ls`` and ``Ld``, and the balun, its loads, the output coupling and the bias block stay on ``vdd`` and ``vss``. The grounds meet on the board. Each domain holds a ``decap`` cell, 20 pF in series with 8 ohm, which returns the RF supply current on the die. The damping matters, because 20 pF alone resonates with the 1.5 nH of its supply and ground wires near 1 GHz. With the resistor shorted (the decap fault, a scratch copy built with its patch and run on the extracted cores, 2026-12-24 near 04:10 UTC) the package shows abs(S11) of 1.04 to 1.05 near 1.03 GHz at every corner and mu of -1.09 to -1.07.

The ``package`` rows of the fix are met at every corner in both modes, on the extracted cores in the sign-off run of commit c896964 (2026-12-24, 04:34 to 04:49 UTC). The largest reflection is 0.991 to 0.993, at 0.1 GHz, where the outputs' series capacitors reflect nearly all, and the least mu, 1.058 to 1.072, lies at the same point.
