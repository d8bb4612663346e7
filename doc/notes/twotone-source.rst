Two-tone source read as a constant
==================================

The two tones come from one amplitude-modulated source, ``am()``, because an ngspice source holds one waveform and the two tones must share one EMF node. A first trial wrote its arguments as amplitude, offset, modulation frequency and carrier frequency, the order that older ngspice manuals give. ngspice 45 reads ``am()`` as offset, modulation offset, modulation amplitude, modulation frequency and carrier frequency, so that source gave a constant equal to its first argument, and a four-argument form gave values near 1e7 V. No error or warning was printed.

The bench now writes ``am(0 0 {2*tone} 20meg 5.2g)``. Its product 2A sin(2 pi 20 MHz t) sin(2 pi 5.2 GHz t) is two tones of amplitude A at 5.18 and 5.22 GHz. A 50 ns run of the source alone gave both tones within 0.001 dB of A and every other bin near them below -120 dB.
