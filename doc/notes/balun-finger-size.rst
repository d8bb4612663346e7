Balun finger size against the bias budget
=========================================

The first balun fingers were 5 um by 0.18 um. The reference diode of ``vbal`` must have at least 3.5 um2 of gate and carry at least a quarter of the current of MB1, and with that finger a reference at the density of MB1 needed about 0.5 mA for an overdrive near 0.2 V, by the DC sweeps of single fingers on the schematic at typ, which is the whole bias budget.

The fingers are now 3 um by 0.3 um (0.9 um2). Four reference fingers give 3.6 um2 at 1:4 against the 16 fingers of MB1, at 200 uA, and the longer channel also keeps the 2 nm length offset of each instance small.
