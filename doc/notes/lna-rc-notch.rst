TopMetal1 notch at Rc
=====================

When the cascode was split into M2A, M2S and M2D, the first layout of the LNA core failed DRC once in ``signoff run signoff/lna.toml --only drc,lvs``, with TM1.b (TopMetal1 space or notch at least 1.64 um) at (85.275, 16.22). The ``casc`` landing had moved down to the middle of M2A, between y = 11.64 and 15.64 um, but Rc still started at y = 16.0 um. The TopMetal1 of its via stack then reached 0.23 um above the landing, and that step left a notch of 1.35 um against the top plate of Cdec.

Rc now starts at y = 15.5 um, so its via stack lies wholly inside the landing. Its 11 um body and the vdd line above it are unchanged.
