TopMetal1 space beside Cdec
===========================

The first layout of the LNA core failed DRC once in ``signoff run signoff/lna.toml``, with TM1.b (TopMetal1 space at least 1.64 um) at (85.425, 3.63). The TopMetal1 of the ground strip beside the ``src`` pad ran to x = 84.9 um, 1.05 um from the top plate of Cdec, which is on ``casc``.

The TopMetal1 of the strip now ends at x = 84.3 um. The Metal5 under it still runs into the bottom plate of Cdec, so the ground of ``Ls`` and of the cascode decoupling is unchanged.
