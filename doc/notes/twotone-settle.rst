Two-tone run not settled after 10 ns
====================================

The first run of the two-tone bench settled for 10 ns before its 50 ns window, to time the deck (``signoff sim twotone/twotone.toml twotone --corner typ --at settle=10e-9``). The measurement refused it, because the bins halfway between the products were only 15.0 dB below IM3 at -40 dBm per tone, and 15.3 dB at -31 dBm.

The cause is the gate of MB2, which follows the rectified signal through ``Cg`` and its 10 kohm with a 100 ns time constant. The 5.18 GHz output tone drifted by about 3 parts in 10000 across the window, which spreads a skirt around each tone. That skirt scales with the square of the level, like IM3, so no choice of level cures it.

The bench now settles for 500 ns, five time constants. The empty bins then sit 72 to 89 dB below IM3 at typ and fast_cold, at both levels.
