Inductor model in the LNA configuration
=======================================

The first run of ``signoff sim signoff/lna.toml sparam --corner typ --schematic`` stopped in ngspice with "unknown subckt" on ``xlg``, the ``ind_q10`` instance of ``Lg``.

The sign-off copies into a bench only the subcircuits of the listed cells and of what they instantiate. The LNA core instantiates no inductor, and ``geobal.spice`` no longer includes ``inductor.spice``, so ``ind_q10`` reached no run even though the schematic list names its file. In the whole-circuit configuration it is found because ``outmatch`` instantiates it.

The configuration now also lists ``cells/inductor.spice`` under ``[spice] include``, so every simulation reads it once. The schematic list keeps the file as well, and LVS of ``lna`` is not disturbed by it (93 devices and 6 ports match in ``signoff run signoff/lna.toml``).
