Gain peak below the band
========================

The first tune met every row at 5.2 GHz in the sign-off run on the schematic of 2026-12-23, but its Sds21 peaked at 4.4 GHz and its S11 minimum lay at 5.55 GHz. The gain fell by about 3.7 dB/GHz through the band, so it varied by 0.7 dB over 5.15 to 5.35 GHz, and the extra capacitance of an extracted netlist would have moved the peak further below 5.2 GHz. The cause was a search that scored the figures at 5.2 GHz alone.

Lg, Ls, Ld, Lt, Cc and the MIM beside Cgs were retuned for the least Sds21 over the band with the peak between 5.3 and 5.6 GHz, and the output L-sections then for balance at slow_cold. In the next sign-off run on the schematic, at typ, the peak is at 5.35 GHz and the S11 minimum at 5.25 GHz. Sds21 at slow_hot rose from 12.65 to 13.8 dB, the common-mode gain fell from -10.8 to -15.0 dB at fast_cold, and the noise figure was unchanged.
