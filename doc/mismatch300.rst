Balance over 300 mismatch samples
=================================

The sign-off judges imbalance and phase error on 40 fixed-seed mismatch samples at slow_cold, whose sigma carries about 11 percent of error. The same bench was run once on 300 samples outside CI, with ``make mismatch300`` (``signoff sim signoff/geobal.toml sparam --corner slow_cold --samples 300``), recorded in commit c9ff7e2 (2026-12-23 08:49 UTC), on the three extracted cores before the cascode was split. The 40-sample figures come from the sign-off run of the same circuit that this commit records.

================================= ============ ============
Figure at 5.2 GHz, slow_cold      40 samples   300 samples
================================= ============ ============
Imbalance, mean                   0.118 dB     0.104 dB
Imbalance, sigma                  0.074 dB     0.078 dB
Imbalance, mean - 3 sigma         -0.103 dB    -0.131 dB
Imbalance, mean + 3 sigma         0.340 dB     0.339 dB
Phase error, mean                 0.275 deg    0.256 deg
Phase error, sigma                0.088 deg    0.109 deg
Phase error, mean - 3 sigma       0.010 deg    -0.070 deg
Phase error, mean + 3 sigma       0.540 deg    0.583 deg
Sigma of Sds21                    0.231 dB     0.223 dB
================================= ============ ============

The specification allows 1.0 dB and 6 degrees. The 300-sample three sigma is a third of the budget of (limit - abs(mean))/1.25 for the imbalance and about a fourteenth of it for the phase error. The phase sigma of the 40-sample set is 19 percent below that of the 300 samples, somewhat more than the 11 percent that a sample of 40 carries at one sigma.

The first 300-sample run lost three samples (seeds 60, 72 and 136) whose operating point had settled with ``iref`` near 1e12 V and every bias line off, which the note on the reference operating point describes. The figures above come from the run after the benches were mended.
