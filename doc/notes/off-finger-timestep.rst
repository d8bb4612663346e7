Time step held down by the off cascode fingers
==============================================

After the cascode was split, the ``bias`` bench took 10 min 11 s at typ on the schematic (``signoff sim signoff/geobal.toml bias --corner typ --schematic --samples 0``, 2026-12-23), against 17.4 s before, and printed the same figures to five digits. Its transient from power-up had 86,728 time points where it had 3,157.

Cause
-----

The RF model of ``sg13_lv_nmos`` (``rfmode=1``) is the non-quasi-static PSP, with five collocation points of channel charge in every finger (``swnqs = 5`` in the kit's model card). In high gain the 36 fingers of M2D sit with their gates at 0 V and their sources on ``mid`` near 0.5 V. While the supply settles after its ramp, the charge states of those fingers move by very small amounts, and ngspice's truncation error control, with its default charge tolerance of 1e-14 C, held the step near 1 ps from 200 to 290 ns. A run of the deck to 300 ns took 2.6 s with ``rfmode=0`` on M2D and several minutes with ``rfmode=1``. Switching the fingers to ``rfmode=0`` is no fix, because that model card also changes their charge width and fringe capacitance: it raised the high-gain Sds21 by 0.09 dB and the low-gain Sds21 by 0.27 dB at typ.

Fix
---

Every transient deck of the whole circuit (``bias``, ``supply``, ``tran``, ``step``, the harmonic deck and the two-tone deck) sets ``.options chgtol=1e-12`` in its netlist (the notes on the stalled gain-step transient and on the harmonic passes). With it the ``bias`` deck ran in 26 s, and every printed figure agreed with the slow run in every printed digit. Raising ``trtol`` from 7 to 30 had the same effect on this deck, but not on the gain-step transient at slow_cold, which sets the same charge tolerance. The RF transients are not saved by their 1 ps step limit: ``tran`` at fast_cold on the extraction had not finished after 6 minutes with the default tolerance, against under a minute before the split.
