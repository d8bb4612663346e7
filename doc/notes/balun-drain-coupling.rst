Drain coupling in the balun layout
==================================

The balun core is one column of 32 single fingers, MB1 and MB2 in AABB groups with a dummy at each end. Every bus is a trunk on metal4 and metal5 along the column, and short metal3 straps drop the source and drain strips of each finger onto their own trunk. From the g1 side the trunks are vbin, vss, dp, vss, dm and vss.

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

The buses were placed, from the g1 side, as vbin, vss, dp, vss, dm, vss, so a vss bus lies on each side of each drain. The buses ran on metal3 then, the vss sheet on metal5 covered dp and dm alike, and the vbin strap on TopMetal1 lay over the vbin bus at the edge of the column. Three more changes were made in the same round, each checked with the same command at typ and slow_hot.

- The gate ring of the rfnmos cell is left out, and each gate is contacted at one poly head. The ring ran beside the drain strip, and dp to g1 fell from 11.4 fF to 3.4 fF. The phase error at slow_hot moved from -4.6 deg to -2.2 deg.
- A vss bus lies between dp and dm. The 44 fF between the two drains had loaded each of them twice, because they swing in antiphase.
- Dp and dm got no metal4 above their metal3. Their wiring capacitance fell from 113 fF and 111 fF to 67 fF and 65 fF, and the imbalance at typ from 0.44 dB to 0.15 dB.

Note that the gate is fed from one end of each finger. Its resistance is not seen in a simulation, because the extraction gives capacitance only, and for fingers of 3 um it is accepted.

The extracted wiring on dp was then 66.9 fF and on dm 64.7 fF. The difference comes from inside the fingers, 16 on dp and 14 on dm. The balun row gave, from ``signoff sim signoff/balun.toml balun --corner C`` with and without ``--schematic``:

============  ==================  =================  ===================  ==================
Corner        Phase, schematic    Phase, extracted   Imbalance, schem.    Imbalance, extr.
============  ==================  =================  ===================  ==================
typ           -0.33 deg           -0.36 deg          -0.13 dB             0.15 dB
slow_hot      -1.33 deg           -2.01 deg          -0.13 dB             0.12 dB
slow_cold     -0.17 deg           -0.47 deg          0.03 dB              0.27 dB
fast_cold     0.40 deg            1.22 deg           -0.13 dB             0.19 dB
============  ==================  =================  ===================  ==================

Narrow drain buses
------------------

That layout was clean in DRC and LVS and met the row, but dp and dm ran on metal3 alone, 0.3 um wide and about 100 um long, and vbin was alike. From ``signoff sim signoff/geobal.toml bias --corner fast_cold``, with the balun on its schematic, MB1 carries 1.23 mA and MB2 0.89 mA. The buses therefore carried about 4 mA per um of thin metal, and each drain had about 30 ohm in series at the 0.103 ohm per square of metal3 to metal5 in the kit's extraction rules. Neither shows in a simulation, because the extraction gives capacitance only.

The cause was the landing of the buses. Each bus had to reach the strips with a Via2 cut, so all six fitted over the 2.9 um of a strip.

Each bus is now a trunk on metal4 and metal5, stitched by Via4 cuts at every finger, and metal3 keeps only the short straps from a strip to its own trunk. The trunks no longer have to lie over the strips, so they spread over about 6 um, and the g2 line grew 1 um wider so that its drops to TopMetal1 could move 1 um away from the fingers. Dm lies past the end of the drain strips, so its straps reach back under the middle vss trunk to their cuts. Metal4 and metal5 have the same sheet resistance and are stitched at every finger, so they share the current by width. Each drain trunk has about 6 ohm from end to end.

========  ========  ===========  ===========  ===========  ============
Net       Current   Metal4       Metal5       Thin total   Density
========  ========  ===========  ===========  ===========  ============
dp        1.23 mA   0.80 um      0.80 um      1.60 um      0.77 mA/um
dm        0.89 mA   0.80 um      0.80 um      1.60 um      0.56 mA/um
vbin      0.89 mA   1.08 um      1.08 um      2.16 um      0.41 mA/um
vss       1.23 mA   0.90 um      2.01 um      2.91 um      0.42 mA/um
========  ========  ===========  ===========  ===========  ============

Vbin also keeps its TopMetal1 strap of 1.64 um. The vss figures count the three trunks of 0.30 um and, on metal5, the sheet beside the right trunk (0.51 um and 0.90 um either side of the g2 drops). Each metal3 strap carries the current of one finger, at most 77 uA.

The first trunks stood 0.26 um apart, near the minimum space. Each drain then had about 105 fF of wiring and the imbalance at slow_cold rose from 0.27 dB to 0.48 dB, from ``signoff run signoff/balun.toml --only drc,lvs,pex,spec``. At 0.5 um apart the drains are back near 68 fF. The vbin strap on TopMetal1 then moved out over the g1 line, 1.2 um clear of dp, which took dp to vbin from 2.6 fF to 1.9 fF. The extracted wiring pairs are these, from ``signoff run signoff/balun.toml``:

=====================================  =============  ==========
Wiring                                 Metal3 buses   Trunks
=====================================  =============  ==========
all nets (``balun.wiring_fF``)         398.5 fF       368.2 fF
dp total                               66.9 fF        68.7 fF
dm total                               64.7 fF        68.2 fF
dp to dm                               1.3 fF         0.4 fF
vbin to dp                             1.1 fF         1.9 fF
vbin to dm                             8.3 fF         8.1 fF
=====================================  =============  ==========

Vbin to dm hardly changed, because most of it lies inside the MB2 fingers, where the source and drain strips run side by side. The same run gives, at each corner on the extraction:

============  ===========  =========
Corner        Phase error  Imbalance
============  ===========  =========
typ           -0.12 deg    0.19 dB
slow_hot      -1.85 deg    0.16 dB
slow_cold     -0.28 deg    0.31 dB
fast_cold     1.56 deg     0.24 dB
============  ===========  =========

If you move a trunk, keep a vss trunk between vbin and each drain and 0.5 um between the trunks, and rerun the four corners.
