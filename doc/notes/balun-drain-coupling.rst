Drain coupling in the balun layout
==================================

The balun core is one column of 32 single fingers, MB1 and MB2 in AABB groups with a dummy at each end. Source, drain and vbin buses run along the column on metal3, over the source and drain strips of every finger.

What failed
-----------

The first layout placed the vbin bus between the dp and dm buses. Its extraction held 45 fF from dp to vbin and 52 fF from dm to vbin, and the phase error row missed at every corner.

============  ===========
Corner        Phase error
============  ===========
typ           -20.8 deg
slow_hot      -26.9 deg
slow_cold     -20.2 deg
fast_cold     -15.1 deg
============  ===========

These are from ``signoff sim signoff/balun.toml balun --corner C`` at each corner. When only those two capacitors were deleted from the extracted netlist and the typ deck of that run was rerun in ngspice, the phase error at typ came to -1.7 deg.

Cause
-----

A capacitance from vbin to a drain carries the input straight to that output, about 90 degrees away from the current of MB1 or MB2, and it pushes dp and dm in opposite directions. At 5.2 GHz, 45 fF has an admittance of 1.5 mS, against about 9 mS of transconductance in MB1 (16 fingers of 0.57 mS, from an operating point of the balun bench at typ on the schematic).

Fix
---

The buses now run, from the g1 side, as vbin, vss, dp, vss, dm, vss, so a vss bus lies on each side of each drain. The vss sheet on metal5 covers dp and dm alike, and the vbin strap on TopMetal1 lies over the vbin bus at the edge of the column. Three more changes were made in the same round, each checked with the same command at typ and slow_hot.

- The gate ring of the rfnmos cell is left out, and each gate is contacted at one poly head. The ring ran beside the drain strip, and dp to g1 fell from 11.4 fF to 3.4 fF. The phase error at slow_hot moved from -4.6 deg to -2.2 deg.
- A vss bus lies between dp and dm. The 44 fF between the two drains had loaded each of them twice, because they swing in antiphase.
- Dp and dm have no metal4 above their metal3. Their wiring capacitance fell from 113 fF and 111 fF to 67 fF and 65 fF, and the imbalance at typ from 0.44 dB to 0.15 dB.

Note that the gate is now fed from one end of each finger and the drains run on metal3 alone, about 0.3 um wide. Neither the gate nor the bus resistance is seen in a simulation, because the extraction gives capacitance only.

Result
------

The extracted wiring on dp is 66.9 fF and on dm 64.7 fF. The difference comes from inside the fingers, 16 on dp and 14 on dm. The balun row then gives, from ``signoff sim signoff/balun.toml balun --corner C`` with and without ``--schematic``:

============  ==================  =================  ===================  ==================
Corner        Phase, schematic    Phase, extracted   Imbalance, schem.    Imbalance, extr.
============  ==================  =================  ===================  ==================
typ           -0.33 deg           -0.36 deg          -0.13 dB             0.15 dB
slow_hot      -1.33 deg           -2.01 deg          -0.13 dB             0.12 dB
slow_cold     -0.17 deg           -0.47 deg          0.03 dB              0.27 dB
fast_cold     0.40 deg            1.22 deg           -0.13 dB             0.19 dB
============  ==================  =================  ===================  ==================

If you move a bus, keep a vss bus between vbin and each drain, and rerun the four corners.
