Touchstone files refused a finished sign-off run
=================================================

The first clean-clone CI with ``make touchstone`` (commit 2e5dd27, 2026-12-24) stopped after every configuration had passed, with "row imbalance at slow_cold, 3sigma of 40 samples is given twice". The script had been tried only on run folders of ``signoff sim --samples 0``, which hold one line a row and place. A whole sign-off run writes a 3-sigma row as two lines at one place, the mean less and plus three sigma.

The script now keeps only the four rows that its read-back check uses (``sds21``, ``s11``, ``gain_step`` and ``s11_lowgain``) and still refuses any of those given twice. A test writes both lines of a 3-sigma row into the synthetic run, and the script was rerun on the run folder of commit b37eafd, where it wrote all eight files and matched every figure.
