Schematic against extraction
============================

When this table was made, every row of the sign-off was judged on the three cores extracted (``lna``, ``balun`` and ``bias``, capacitance only), with the output match and the six inductors from their SPICE. The output coupling has been drawn since, and the table has not been made again. The table compares that netlist with the schematic of the same circuit at equal inductor values, which are the values retuned on the extraction. It was made by ``make compare`` and recorded in commit c9ff7e2 (2026-12-23 08:49 UTC), which runs ``signoff sim signoff/geobal.toml sparam`` and ``noise`` with and without ``--schematic`` at every corner, and ``scripts/extraction_table.py``.

The extraction is faster than the schematic, not slower. The extracted fingers carry ``pre_layout=0``, so the kit's model drops the overlap and fringe capacitance that it estimates for a schematic device, and the wiring capacitance that the extraction adds back is smaller. At equal inductors the extraction therefore has about 1 dB more gain, 0.2 dB less noise, and its S11 minimum 0.16 to 0.25 GHz higher. The inductors were retuned on the extraction, as the note on the retune records, so the schematic column is off tune by the same amount in the other direction.

Balance changes with the drawn balun, mostly through the drain wiring and the finger capacitance of MB1 and MB2 (the note on drain coupling in the balun). The 40-sample spread is nearly the same on both netlists, because every finger of MB1 and MB2 is its own instance in the schematic as in the extraction.

.. include:: extraction_table.rst
