S-parameter vectors dropped by a save list
==========================================

The first ``sparam`` bench had ``save rfin outp outm`` ahead of the ``sp`` analysis. ngspice then kept only those node voltages, and the bench failed with "no such vector s_1_1" in every run.

The bench now has no save list, because the S-parameter vectors are derived from the port currents and need the full solution.
