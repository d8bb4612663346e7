Low-gain gain still within 1 dB at -8 dBm
=========================================

The low-gain pass of the harmonic deck first ran four levels above the fit, at -14, -12, -10 and -8 dBm, to find the input level at which the gain has fallen 1 dB. At typ on the schematic (``signoff sim signoff/geobal.toml model --corner typ --schematic``, 2026-12-23), in a run with ``trtol=50`` (the note on the harmonic passes and the off cascode fingers), the gain at -8 dBm was only 0.38 dB below that at -28 dBm, so the measurement would stop with its error that the highest level falls short.

M1's gate swing passes its overdrive near -11 dBm, but the fundamental compresses slowly after that point. A run at -6, -4, -2 and 0 dBm with the same setting gave falls of 0.62, 1.10, 1.90 and 3.02 dB. The limit levels are now -10, -6, -3 and 0 dBm, which put the 1 dB point between two levels with 2 dB of fall to spare at typ.

Each level runs 4.5 ns from the operating point, so the figure holds the fast compression only. The slow shift of the bias lines by the rectified signal, through ``Cin`` and the gate resistor or ``Cg`` and ``Rb2``, has not settled in that time.
