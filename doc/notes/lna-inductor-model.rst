Inductor model in the LNA configuration
=======================================

The first run of ``signoff sim signoff/lna.toml sparam --corner typ --schematic`` stopped in ngspice with "unknown subckt" on ``xlg``, the ``ind_q10`` instance of ``Lg``.

The sign-off copies into a bench only the subcircuits of the listed cells and of what they instantiate. The LNA core instantiates no inductor, and ``geobal.spice`` no longer includes ``inductor.spice``, so ``ind_q10`` reached no run even though the schematic list names its file. In the whole-circuit configuration it is found because ``outmatch`` instantiates it.

The configuration now lists ``cells/inductor.spice`` under ``[spice] include`` instead of in its schematic list, so every simulation reads it once, and LVS of ``lna`` compares the core alone (93 devices and 6 ports match in ``signoff run signoff/lna.toml``). The balun's configuration meets the same case and reads the inductor the same way. Once ``outmatch`` gave way to the drawn ``outcouple``, which holds no inductor, the whole-circuit, crossings and two-tone configurations met the same case ("unknown subckt" on ``xlg`` in ``signoff sim signoff/geobal.toml sparam --corner slow_hot``, 2026-12-23) and read it the same way.
