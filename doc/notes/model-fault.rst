Model fault on the tail inductor
================================

The plan aimed the model fault at the tail inductor ``Lt``, written a factor of ten off in ``cells/geobal.spice``, to be caught by the row ``model_sds21`` (the model's Sds21 of at least 9 dB) at every corner. It is not caught there. The model's Sds21 with the slip, from ``signoff sim signoff/geobal.toml model_gain --corner C --samples 0`` on a copy of the project with ``Lt`` changed (2026-12-23), is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Clean (5.95 nH)
     - ``Lt`` ten times larger (59.5 nH)
     - ``Lt`` ten times smaller (0.595 nH)
     - ``Ld`` ten times smaller (0.342 nH)
   * - typ
     - 17.71 dB
     - 17.30 dB
     - 10.71 dB
     - -12.04 dB
   * - slow_hot
     - 15.14 dB
     - 15.13 dB
     - 6.05 dB
     - -14.37 dB
   * - slow_cold
     - 17.23 dB
     - 17.34 dB
     - 8.91 dB
     - -12.37 dB
   * - fast_cold
     - 20.12 dB
     - 19.20 dB
     - 15.55 dB
     - -10.13 dB

The cause is the low impedance of ``vbin``. Its admittance at typ is 24.7 - j3.7 mS, mostly gm + gmb of MB2 (an ac probe on ``vbin`` in a copy of the balun deck of the sign-off run), while ``Lt`` only tunes out about 160 fF, an admittance of 5 mS at 5.2 GHz. A larger ``Lt`` leaves that 5 mS in place, so the gain falls by at most 0.9 dB. A smaller one shunts ``vbin`` with 51 mS and costs 4 to 9 dB, which fails the row only at the slow corners, and at slow_cold by 0.09 dB.

The fault was moved to the LNA drain inductor ``Ld``, written ten times too small in the same file, which stays schematic. It detunes the LNA's drain tank and takes the model's Sds21 below -10 dB at every corner, so ``model_sds21`` on ``model_gain`` catches it with a margin of 19 dB or more (``tests/faults/ld_tenth.patch``). The design is unchanged.
