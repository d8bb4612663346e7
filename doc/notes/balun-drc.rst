DRC of the balun layout
=======================

Three rules of the kit's DRC deck failed while the balun core was drawn. The first two were found by ``signoff run signoff/balun.toml --only drc,lvs`` and the third by ``signoff run signoff/balun.toml --only drc,lvs,pex,spec``.

TopMetal1 notch (TM1.b)
-----------------------

The first layout failed TM1.b four times near x = 8.9 um. The connectors from the g2 strap on TopMetal1 to the Cg top plates stopped about 0.5 um short of the strap ends and of the top-plate edges. Each step left a notch of 1.2 um between the strap and a top plate, below the 1.64 um that TM1.b asks. The connectors now end level with the strap at the ends of the column and with the top-plate edges between the two plates.

Metal5 endcap of Via4 (M5.c1)
-----------------------------

When the buses were spaced again for six buses, M5.c1 failed 64 times at x = 1.86 um. The vss sheet on metal5 began at the centre of the left vss bus, so half of every Via4 on that bus lay outside it. The vbin strip on metal5 was moved to the left of its own bus, over the edge of the g1 line, which gave the vss sheet room to start at x = 1.65 um. Since the buses became trunks on metal4 and metal5, the sheet starts at the right vss trunk.

Metal5 space to the Cci tie (M5.f)
----------------------------------

When vbin became a trunk on metal4 and metal5, M5.f failed once at x = 0.2 um. The trunk stood 0.30 um from the metal5 tie of Cci, which joins the wide bottom plate of Cci, and next to a line wider than 5 um M5.f asks for 0.6 um. The via stacks of that tie now sit 0.4 um deeper in the g1 line, at x = -0.70 um, so the trunk keeps 0.62 um.
