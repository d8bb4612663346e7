Harmonic passes held down by the off cascode fingers
====================================================

The first ``model`` run with the low-gain pass of the harmonic deck (``signoff sim signoff/geobal.toml model --corner typ --schematic``) stopped at the bench's 30 minutes with seven of the nine low-gain levels done. The deck asks for a 1 ps step, but the truncation-error control took far smaller steps: the 2.5 ns window held 6087 points at -28 dBm and 21014 at -16 dBm, and the level at -12 dBm took 6 minutes. At fast_cold the high-gain pass was slow at every level, with 23006 points at -40 dBm against 4083 at typ, and the whole bench took 26 min 25 s.

Cause
-----

The split cascode brought it. The high-gain level at -40 dBm, run for 3 ns at fast_cold, took 3075 accepted steps and 17 s with the cells from before the split, the same with only the new balun, and 27570 steps and 178 s with the present cells. This is the charge tolerance of the note on the time step held down by the off cascode fingers, which the RF decks were expected to escape because of their 1 ps limit.

Fix
---

Both passes set ``chgtol=1e-12``. It was first given as the ``option`` command in the ``.control`` block, which the first ``reset`` dropped, as the point count showed, so it was repeated after every ``reset``. It is now an ``.options`` card in the netlist, as in the other transient decks, which holds across ``reset``: on the extraction at typ, in a run of the deck by hand with the first three low-gain levels, every window held 2501 points, against 7976 for the first level of the same deck without the card. Each window then holds 2501 points up to -10 dBm. The table compares the fitted figures with the default run of the same corner.

.. list-table::
   :header-rows: 1

   * - Pass and corner
     - Run time of the pass
     - Gain of each level
     - Fitted IIP3
     - ``cubic_spread_db``
     - IIP3 at ``vbin``
   * - high gain, fast_cold
     - 2 min 44 s instead of 26 min
     - 0.0023 dB lower and 0.23 deg later at every level
     - -5.867 instead of -5.891 dBm
     - 0.067 instead of 0.090 dB
     - 0.009 dB higher
   * - low gain, typ
     - 6 min 24 s, the default did not finish
     - 0.0007 to 0.0009 dB higher from -28 to -16 dBm
     - 4.13 instead of 4.17 dBm
     - 0.21 instead of 0.13 dB
     - within 0.001 dB

A larger ``trtol`` was tried first. With ``trtol=50`` the low-gain pass at typ took 8 min 27 s, and its fitted IIP3 moved by 0.21 dB. On the high-gain pass at typ, it moved the fitted IIP3 by 0.06 dB and ``cubic_spread_db`` from 0.30 to 0.13 dB, more than ``chgtol`` does.
