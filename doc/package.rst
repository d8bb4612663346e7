Geobal in a package
===================

The rows of the specification are taken at the die's own pins. The ``package`` bench of the sign-off places the IP on bondwires instead: 1 nH and 0.1 ohm on every signal and supply pin, two wires in parallel (0.5 nH and 0.05 ohm) on each of ``vss`` and ``vsslna``, and 20 ohm of substrate between the two grounds, with the 50 ohm source and loads and an ideal 1.2 V supply on the board side. Its rows ``package_mu`` and ``package_reflection`` are judged at every corner in both gain modes. This record repeats the bench with the package at its edges and kicks the packaged circuit in a transient. Both run outside CI.

Runs
----

``make package`` runs ``signoff sim signoff/geobal.toml package`` at fast_cold and slow_hot with the deck's parameters as built, with ``lwire`` at 0.7 nH and 1.3 nH (every wire 30 percent shorter and longer, the ground wires with it), and with ``rsubstrate`` at 5 ohm. It then runs the ``kick`` bench of ``package/package.toml`` at the same two corners, and ``scripts/package_table.py`` writes the table below from the logs. The figures come from ``make package`` on a clean clone of commit 6d90a3e (2026-12-24, 05:31 to 05:43 UTC), on the extracted cores, which hold the circuit of the sign-off run of commit c896964.

The ``kick`` deck powers the package up from zero (the supply and ``iref`` ramp in 200 ns), lets it settle until 600 ns, and then applies a pulse of 1 mV for 20 ps behind the 50 ohm source. It keeps the differential output from 10 ns before the pulse to 40 ns after it, first in high gain and then in low gain. The record gives the peak-to-peak output from 1 to 5 ns after the pulse and over the last 4 ns, their ratio as the decay, and the frequency of the ringing from 0.5 to 5 ns. A transient from the operating point would not start in this package, as the note on the package kick describes.

Results
-------

Every case is stable in both modes. The largest reflection and the least mu lie at 0.1 GHz in every case, where the series capacitors of the outputs reflect nearly all, and they do not move with the wires or the substrate. The bondwires detune the match and the output L-sections, so the gain and S11 in the package move with the wire length. They are printed for the integrator, whose board network sets them.

The kicked output rings at 3.1 to 4.0 GHz and falls by 66 to 115 dB within 40 ns, to the numerical floor of the run (below 1 nV). The early peak to peak is 0.8 to 15 uV, because a pulse of 20 ps carries little energy in the band.

.. include:: package_table.rst
