Crossings
=========

The four corners of the sign-off pair the slow process with low supply and the fast process with high supply. The crossings that the specification's ranges also allow were run once outside CI, with ``make crossings`` on 2026-12-23, recorded in commit c9ff7e2 (2026-12-23 08:49 UTC) and its table regenerated in commit eab746e, on the three extracted cores before the cascode was split with the output match and the inductors from their SPICE. The run is ``signoff run crossings/crossings.toml``, which holds the shortest bench of each block (``sparam`` for the match and the balun, ``noise`` for the LNA, ``bias`` for the bias network) and no mismatch.

================================ ======= ====== ======= ===================================
Crossing                         MOS     Supply Temp.   Resistors, capacitors, HBT
================================ ======= ====== ======= ===================================
``slow_cold_high``               ss      1.32 V -40 C   wcs
``fast_hot_low``                 ff      1.08 V 85 C    bcs
``fast_hot_high``                ff      1.32 V 85 C    bcs
``slow_mos_fast_passives``       ss      1.08 V -40 C   bcs
``fast_mos_slow_passives``       ff      1.32 V 85 C    wcs
================================ ======= ====== ======= ===================================

Every row is met at every crossing, so no block needed mending and no crossing was added as a row of the project. The least gain is at ff, 1.08 V and 85 C (16.6 dB), where the noise figure is also the highest (2.2 dB). The bias figures do not depend on the passives, because no resistor carries bias current, and mu at 0.1 GHz follows the resistor corner of the bleed resistors alone.

.. include:: crossings_table.rst
