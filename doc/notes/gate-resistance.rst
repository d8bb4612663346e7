Gate resistance of a multi-finger M1
====================================

The first LNA wrote M1 and M2 as one instance each with ``ng=40`` and ``ng=48``. With ``rfmode=1`` the kit's model gave that instance about 42 ohm of gate resistance, against about 3 ohm for 40 single fingers in parallel, which is what the extracted netlist will simulate. In a tuning run of the first untuned design on the schematic at typ, it cost 1.4 dB of noise figure.

M1 and M2 are now written as repeated single-finger instances (``xm1_1`` to ``xm1_40``, ``xm2_1`` to ``xm2_48``), so the schematic carries the gate resistance that the layout will have.
