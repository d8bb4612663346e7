The package kick does not start from the operating point
=========================================================

The kick in the package was to start from the operating point: a transient of the ``kick`` deck, with every pin on its bondwire, kicked by a 1 mV, 20 ps pulse behind the 50 ohm source. With Gear integration it stopped at its first step at every corner tried, with ngspice reporting a time step too small near 1e-14 s and trouble with the node between the ``rfin`` bondwire and its resistance. The runs below were each a 0.3 ns transient of the deck (``signoff sim package/package.toml kick``, 2026-12-24 between 04:08 and 04:20 UTC, on the circuit that commit c896964 holds, typ on the schematic unless named).

============================================================ ===========================
Change to the deck                                           First step
============================================================ ===========================
none                                                         fails
both ``decap`` cells removed                                  fails
the ``decap`` rppd written as an ideal 8 ohm resistor         converges
an ``op`` before the transient, or ``gmin`` of 1e-15          fails
10 kohm across each bondwire                                  converges
trapezoidal integration                                       converges at typ, and at slow_hot on the extraction, fails at fast_cold on the extraction
low gain run first                                            the first transient fails, whichever mode it is
start from power-up (supplies and ``iref`` from zero)         converges at fast_cold on the extraction
============================================================ ===========================

A second transient in the same deck, after a first one had failed, started from the same operating point to every printed digit and ran. The reference had a second fault of the same kind: an ideal current source in series with a bondwire leaves the node between them without a defined voltage.

Cause
-----

Not found. The Newton iteration of the first time step does not converge, and the runs point at the first step's treatment of the kit's rppd devices once every ground reaches the source through an inductor. This was not confirmed inside the simulator.

Fix
---

The ``kick`` deck starts from power-up, as the ``supply`` and ``bias`` benches do: the supply and ``iref`` ramp up together in 200 ns, the circuit settles for 400 ns, and the kick comes at 600 ns. The reference source has an output resistance of 1 Mohm, which moves the reference by about 1 percent. The deck integrates with the trapezoidal rule, which adds no numerical damping that could hide a slow growth.

The step must be held. Left to the truncation error, the step grew to about 0.5 ns after the kick (91 points in 50 ns), because a ringing of a millivolt is far inside the error tolerance of nodes near 1 V, and the trapezoidal rule then showed a wobble of 0.7 mV near 0.47 GHz that the circuit does not have. A largest step of 2.5 ps over the whole transient held it, but at about 7 ms a step on the extraction that costs about 30 minutes a mode. The deck now leaves the settling to the truncation error and holds the step from 599 ns on with a pulse source that drives only its own resistor. Its edges and the ends of its flat parts are break points every 5 ps. A first form of that source, without flat parts, did not hold the step. With flat parts the time points after 599 ns lie 0.87 ps apart at the median and 2.6 ps at most (a trial to 610 ns at fast_cold on the extraction, 2026-12-24 near 05:17 UTC).

The trapezoidal run from the operating point that did start, at slow_hot on the extraction with 1 ps steps, decayed from 3.7 uV peak to peak 1 to 5 ns after the kick to below 1 nV in both modes.
