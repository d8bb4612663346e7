High-gain gain still within 1 dB at -16 dBm
===========================================

The documents said that high gain compresses near -22 dBm, where the swing on ``vbin`` was expected to reach the overdrive of MB2. No run had shown it, because the high-gain pass of the harmonic deck stopped at -28 dBm. The pass first went on to -25, -22, -19 and -16 dBm to find where the gain has fallen 1 dB. At typ and slow_hot on the extracted cores (``signoff sim signoff/geobal.toml model --corner C --samples 0``, commit acdb4aa with the new levels uncommitted, 2026-12-24 near 02:00 UTC), the gain at -16 dBm was only 0.75 dB and 0.50 dB below that at -40 dBm, so the measurement stopped with its error that the highest level falls short.

The gain of high gain still rises a little up to -22 dBm at every corner, and it falls fast only above -19 dBm. Against -40 dBm the gain moved by +0.18, +0.03, -0.75 and -2.24 dB at -22, -19, -16 and -13 dBm at typ, and by +0.16, -0.26, -1.31 and -2.93 dB at fast_cold (the same runs, final levels, 02:09 to 02:26 UTC). The pass now goes on in 3 dB steps to -13 and -10 dBm, which puts the 1 dB point between two levels with at least 0.9 dB of fall to spare at every corner. The 1 dB point lies between -16.9 dBm (fast_cold) and -14.9 dBm (slow_hot), about 7 dB above the level the plan had stated.

As in low gain, each level runs 4.5 ns from the operating point, so the figure holds the fast compression only.
