Gate resistance of a multi-finger M1
====================================

The first LNA wrote M1 and M2 as one instance each with ``ng=40`` and ``ng=48``. With ``rfmode=1`` the kit's model gave that instance about 42 ohm of gate resistance, against about 3 ohm for 40 single fingers in parallel, which is what the extracted netlist will simulate. The first untuned design lost 1.4 dB of noise figure to it.

M1 and M2 are now written as repeated single-finger instances (``xm1_1`` to ``xm1_40``, ``xm2_1`` to ``xm2_48``), so the schematic carries the gate resistance that the layout will have.
