Retune on the extracted cores
=============================

With the three cores extracted and the inductors of the schematic tune, every row was still met, but the match and the gain had moved up in frequency. At slow_hot S11 was -10.96 dB worst in band with its minimum at 5.39 GHz, and Sds21 peaked at 5.50 to 5.65 GHz over the corners (``signoff sim signoff/geobal.toml sparam`` at each corner, first balun layout). The extracted fingers carry ``pre_layout=0``, which drops the overlap and fringe capacitance that the kit's model estimates for a schematic device, and the capacitance-only extraction gives back only part of it. The circuit is therefore faster than the schematic, not slower as the architecture's budget assumed. The bottom plate of Cin adds about 32 fF from the gate to ground, which lowers the real part of the input.

Attempts
--------

Each attempt was a set of runs of ``signoff sim signoff/geobal.toml sparam --samples 0`` on copies of the project with the inductors edited, at the corners named.

1. ``Lg`` alone, 3.00 to 3.35 nH (typ and slow_hot, lna extracted). The minimum came back to 5.24 GHz at 3.25 nH, but stayed shallow (-13.9 dB at typ, -12.3 dB at slow_hot), because the real part was low.
2. ``Ls`` from 0.30 to 0.48 nH with ``Lg`` at 3.10 and 3.20 nH (typ and slow_hot). A larger ``Ls`` restored the real part and cost gain: 0.48 nH gave -17.6 dB at typ for 0.8 dB less Sds21. ``Lg`` = 3.20 nH and ``Ls`` = 0.42 nH were kept, for -14.1 dB at slow_hot.
3. ``Ld`` and ``Lt`` scaled together by 1.05 to 1.20 (typ and slow_hot, all three cores extracted). The gain peak fell from 5.45 to 5.10 GHz. A factor of 1.13 (``Ld`` = 3.42 nH) puts it at 5.20 to 5.30 GHz.
4. Balance at slow_cold. The larger ``Lt`` raised the imbalance to 0.32 dB at slow_cold, over the 0.2 dB that the systematic budget allows. ``Lt`` was held at 5.95 nH and the output L-sections retuned. The shunt inductors alone would have had to move by 0.5 to 0.7 nH, because they turn the phase far more than the amplitude, so the series capacitor of ``outp`` was used with them (``lsh`` = 2.65 nH, ``cw`` = ``cl`` = 17.5 um). That left 0.06 dB and 0.05 degrees at slow_cold with the first balun layout, and 0.105 dB and 0.27 degrees with the widened balun buses. A further step (2.62 nH, 17.8 um) brought slow_cold to 0.004 dB but moved the other corners to -0.16 dB and raised Scs21 at fast_cold from -10.7 to -9.0 dB, so it was not kept.
