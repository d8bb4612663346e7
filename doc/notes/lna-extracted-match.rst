Input match of the extracted LNA core
=====================================

On the extracted core the S11 row of ``signoff/lna.toml`` is met at every corner, but the S11 minimum sits 0.17 to 0.25 GHz higher than on the schematic and is 4 to 5 dB shallower. The schematic figures come from ``signoff sim signoff/lna.toml sparam --corner C --schematic`` and the extracted ones from ``signoff run signoff/lna.toml``, each at the corner of its row. The minimum is read from the S11 sweep of the same runs.

=========  =========  =========  ===========  ===========  ==========  ==========
\          S11                   Sds21                     S11 minimum
---------  --------------------  ------------------------  ----------------------
Corner     schematic  extracted  schematic    extracted    schematic   extracted
=========  =========  =========  ===========  ===========  ==========  ==========
typ        -17.67 dB  -12.09 dB  16.45 dB     17.20 dB     5.25 GHz    5.46 GHz
slow_hot   -15.83 dB  -11.37 dB  13.67 dB     14.44 dB     5.26 GHz    5.41 GHz
slow_cold  -16.21 dB  -12.47 dB  15.86 dB     16.75 dB     5.19 GHz    5.36 GHz
fast_cold  -18.81 dB  -12.58 dB  18.87 dB     19.56 dB     5.24 GHz    5.48 GHz
=========  =========  =========  ===========  ===========  ==========  ==========

S11 is the worst value from 5.15 to 5.35 GHz. Two effects cause the change. They were separated by rerunning the typ deck of ``signoff run signoff/lna.toml`` with its extracted netlist edited.

The extracted fingers carry ``pre_layout=0``. In the kit's model this drops the overlap and fringe capacitance that ``pre_layout=1`` estimates for a schematic device, and the capacitance-only extraction gives back only part of it (13.9 fF from ``gate`` to ``src`` and 4.4 fF from ``gate`` to ``mid``). With ``pre_layout=1`` and no wiring capacitance, the minimum is at 5.26 GHz as on the schematic. With ``pre_layout=0`` and no wiring capacitance, it is at 5.94 GHz. Note that the architecture (section Layout) expects the extracted fingers to see more gate capacitance than the schematic, whereas here they see less.

The bottom plate of Cin is on ``gate``, and its Metal5 gives most of the 31.8 fF from ``gate`` to ``vss``. That shunt lowers the real part of the input impedance. Without it the minimum is -18.9 dB at 5.66 GHz. Moving the capacitance to ``in``, as turning Cin over would, changed S11 by only 0.2 dB, so Cin keeps the orientation of the schematic.

``Lg`` lies outside the core, so the match is recentred on the extracted whole circuit.

Contact strips of M1 and M2
---------------------------

The first layout used the full Metal2 strips that the rfnmos PCell draws over every contact strip. The extraction then gave 38.6 fF from ``drain`` to ``mid`` and 32.2 fF from ``mid`` to ``src``, and S11 was -10.91 dB at slow_hot. The PCells are now drawn without Metal2, and each strip gets a Metal2 pad over its own half only (sources left, drains right), so no source pad faces a drain pad. This gives 21.3 fF and 17.8 fF, and -11.37 dB at slow_hot.
