Reference operating point in mismatch samples
=============================================

In the first run of 300 mismatch samples at slow_cold (``make mismatch300``), three samples (seeds 60, 72 and 136) gave Sds21 of -56 dB, S11 of -2.8 dB and a phase error near -176 degrees. ngspice reported no error. An ``op`` of the deck of seed 60, rerun by hand, showed ``iref`` at 2.3e12 V, ``vb`` at 0.23 V, ``vbal`` at 0.14 V and 50 uA of supply current, so every bias line was off.

Cause
-----

The bench feeds ``iref`` from an ideal 50 uA source into the diode xmn0. From the initial guess of 0 V the Newton iteration can step the node so far that the device model stops conducting, and for a few sets of mismatch parameters the solver accepts that point. The circuit has only one physical operating point, so the fault is in the solution, not in the bias network.

Fix
---

Every bench that starts from the operating point (``sparam``, ``noise``, ``tran``, ``harmonic`` and the balun's own bench) sets ``.nodeset v(iref)=0.5``. With it the deck of seed 60 settles at ``iref`` = 0.488 V, ``vb`` = 0.735 V and ``vbal`` = 0.567 V, as the other samples do, and the rerun of 300 samples has no outlier (Sds21 from 16.54 to 17.74 dB). The benches that ramp the supply from zero with ``uic`` need no nodeset.
