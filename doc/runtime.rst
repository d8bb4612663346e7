Run time
========

The times below set the plan for corners, mismatch and extraction. They were taken on the 8-core development machine on 2026-12-23, on the schematic, with one ngspice thread for each run.

Each bench at typ
-----------------

Timed with ``signoff sim signoff/geobal.toml BENCH --corner typ``, one bench at a time. The ``sparam`` time includes the 40 mismatch samples that its rows ask for, which signoff runs side by side.

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall time
   * - ``sparam``
     - 12.2 s
   * - ``noise``
     - 1.5 s
   * - ``tran``
     - 28.7 s
   * - ``harmonic``
     - 158.3 s
   * - ``supply``
     - 15.9 s
   * - ``bias``
     - 17.4 s

The ``harmonic`` bench runs five transients of 4.5 ns with a 1 ps step through about 130 non-quasi-static RF fingers, so it is the longest run, and it sets the length of a whole sign-off run.

Whole runs
----------

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU time
   * - ``signoff run signoff/geobal.toml``
     - 3 min 50 s
     - 17 min 14 s
   * - ``.ci/run`` on a fresh clone
     - 4 min 8 s
     -

The extracted netlists, the model bench and its planted fault are not built yet, so their times are not known. The plan allows 30 minutes for CI, and the schematic run uses about a seventh of it.
