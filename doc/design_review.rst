Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation against the specification, and again by a second reading of the plan (SR1). The first whole circuit and the plan for its layout and model were then reviewed against run results, the sign-off tool's documentation and the kit's DRC deck (DR14 to DR21), and the model fault once more when it was built (DR22). The plan for the gain modes and the drawn output coupling was reviewed against the specification, the signed-off circuit files and the kit's corner libraries (DR23 to DR27), and the plan for the package and the input pad against the runs of the package (DR28 to DR34). The package recipe was reviewed against the runs of the plain package (DR48 and DR49), and the plan for the receiver's mixer against the architecture's budgets and an ideal-switch run (DR43 to DR47). The landed low-gain mode was then read again against its run results, which gave DR35 to DR42. Each entry names the run that covers it by the commit it ran on and its time. The figures of the sign-off were refreshed from the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC). The sign-off run of commit c896964 (2026-12-24, 04:34 to 04:49 UTC), after the supplies were split, gave the same figures to their printed digits, except the balance over the 40 samples, whose draws moved with the devices of the two ``decap`` cells (imbalance -0.10 to 0.36 dB, phase error 0.02 to 0.58 deg). Runs outside the sign-off that were not kept are named by the commit that recorded their figures, and their figures describe the circuit of that commit. The table keeps each finding with its failing case, its severity, what was done about it, and the run or test that shows it. Where the covering run belongs to a part that is not built yet, the entry says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Every budget ended exactly on its limit, so the extra gate capacitance of extracted RF fingers (up to 20 %) left Sds21 near 7.4 to 8 dB and NF above 5.0 dB at slow_hot.
     - serious
     - Typical budget of 14 dB, 3.3 dB and -10 dBm on the schematic, with reserves for corners and extraction. Inductors are retuned on the extracted netlist.
     - ``sparam`` and ``noise`` at every corner on the schematic and on the extraction (``make compare`` on the three-core circuit, recorded in commit c9ff7e2 of 2026-12-23, in ``doc/extraction.rst``). At equal inductors the extraction has 0.9 to 1.3 dB more Sds21 and 0.13 to 0.27 dB less NF, because the extracted fingers carry ``pre_layout=0``. After the retune on the extraction the worst corner, slow_hot, has 14.70 dB and 2.47 dB in the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC).
   * - DR2
     - Separate 1:18 to 1:27 mirrors for MB1 and MB2 put 8 to 10 mV of threshold error into the balance, a 3 sigma imbalance of 1.5 to 2.5 dB.
     - serious
     - One reference diode (``vbal``) biases both balun gates through their own rppd resistors, at 1:4 with 3.6 um2 of gate area.
     - The 40-sample imbalance row at slow_cold on the extracted balun (-0.12 to 0.35 dB in the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC)), and the 300-sample run of ``make mismatch300`` in ``doc/mismatch300.rst``, made before the cascode was split.
   * - DR3
     - The kit draws a 2 nm length offset for each instance whatever its area, and a multi-finger schematic device draws once where its extraction draws each finger.
     - serious
     - MB1 and MB2 are repeated single-finger instances with L of at least 0.18 um, and the three-sigma budget is (limit - abs(mean))/1.25.
     - The 40-sample rows on the schematic and on the extracted balun (``make compare``, recorded in commit c9ff7e2 of 2026-12-23): the sigma of Sds21 is 0.270 dB and 0.231 dB, and the spreads of imbalance and phase error are tabled in ``doc/extraction.rst``.
   * - DR4
     - The rule gm1 = gm2 + gmb2 left out the gate dividers, the output resistances and the feedforward through Cgd of MB1, about 0.6 dB and -2 to -3.5 degrees of systematic error.
     - serious
     - Cg of 10 pF and Cci of 3 pF or more, and the two L-sections tuned apart to absorb the phase.
     - ``sparam`` at every corner with no mismatch on the extraction (0.136 dB and 0.29 degrees at slow_cold in the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC), tabled in the README), and the mean of the 40-sample run.
   * - DR5
     - With ``vbin`` held up by a current sink, the common-gate gate needed about 1.05 V at the slow corners, which a PMOS leg on 1.08 V could not keep in saturation.
     - serious
     - The tail inductor ``Lt`` returns ``vbin`` to ground, so MB2 sits at the same gate-source voltage as MB1.
     - The ``bias`` bench at every corner on the extraction, held by the rows ``bias_margin_lna``, ``bias_margin_vb``, ``bias_margin_vbal`` and ``bias_margin_balun`` (DR17), in the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC), and the crossings run of ``make crossings`` on the circuit before the split, recorded in commit c9ff7e2 of 2026-12-23, where every row is met (``doc/crossings.rst``).
   * - DR6
     - A phase error taken as a phase difference less 180 degrees reads -359 degrees for a sample at 181 degrees, so about half of a balanced sample set would fail.
     - serious
     - Phase error is the angle of -S21/S31, wrapped into (-180, 180].
     - ``tests/test_sparam.py``: 179 and 181 degrees at absolute phases of 0 and plus or minus 100 degrees, and one output at zero, which must fail.
   * - DR7
     - signoff does not check the sign of a dB figure against a lone maximum, so a model error of -2.8 dB would pass.
     - serious
     - The model bench prints abs(model - transistors).
     - ``tests/test_model.py``: the model 2 dB low and 2 dB high and 0.49 and 0.51 dB off, on both sides, and a missing figure, which must fail. The planted model fault (DR16, DR22).
   * - DR8
     - A transient gain taken as vd/vin reads 3 dB above Sds21, so a circuit at 6.5 dB would pass the function rows.
     - serious
     - Every gain is referred to the source EMF, and ``tran.gain_db`` is differential output power over available input power.
     - ``tests/test_tone.py`` (a known tone, the 3 dB case and a factor of 2), and ``tran.gain_db`` against ``sparam.sds21_db`` at typ in the README. The block-gain sum is the row ``block_sum`` on ``model_gain``, within 1e-7 dB of Sds21 at every corner on the extraction (the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC)).
   * - DR9
     - scikit-rf pairs the first two ports in its mixed-mode conversion, so the natural port order pairs the input with an output.
     - moderate
     - The measurement reorders the ports to outp, outm, rfin before it converts.
     - ``tests/test_sparam.py``: S21 = 0.5 and S31 = -0.5 give Sds21 = 0.707 and no common mode.
   * - DR10
     - A match centred on the schematic detunes after extraction, to -7.9 dB at 5.35 GHz.
     - moderate
     - Part of the input capacitance is a MIM beside Cgs, and S11 is held to -12 dB on the schematic.
     - ``sparam`` at every corner, schematic against extracted (``make compare``). At equal inductors the S11 minimum lies 0.16 to 0.25 GHz higher on the extraction (recorded in commit c9ff7e2 of 2026-12-23). Lg and Ls were retuned on the extraction, and the worst S11 is -15.04 dB at slow_hot (the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC)).
   * - DR11
     - Run time was not planned, and an extracted transient can take 30 to 100 s.
     - moderate
     - Transients start from the operating point, settle 2 ns and measure 13 periods.
     - The timed runs in ``doc/runtime.rst``: one extracted ``tran`` at slow_cold takes 43.8 s (recorded in commit 499cc3f of 2026-12-23), and ``signoff run signoff/geobal.toml`` with the model benches, both modes, standby and three faults 11 min 46 s (the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC)).
   * - DR12
     - A cubic term fitted above the balun's cut-off level breaks, the tanks filter HD3, and the worst corner of IIP3 is not known.
     - moderate
     - Five harmonic levels from -40 to -28 dBm, below the level where the swing on ``vbin`` reaches the overdrive of MB2, a fit that must agree from any three, and IIP3 judged at every corner.
     - The stretch rows ``iip3_harmonic`` and ``cubic_spread`` on the ``model`` bench at every corner. The spread is at most 0.65 dB (fast_cold), and the worst IIP3 lies at fast_cold (the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC)).
   * - DR13
     - At 0.1 GHz the circuit is nearly lossless and mu tends to 1/abs(S22), about 1.0005, so rounding decides the row.
     - moderate
     - Mu is printed with six significant digits. The low-frequency loss came from the output L-sections, not from the bias resistors as planned, and mu was 1.00005 at fast_cold on the first circuit (see the note on low-frequency mu). The bleed resistors of DR14 now set it.
     - ``sparam`` at every corner in ``signoff run``, with mu at 0.1 GHz (``mu_low``) tabled in ``doc/extraction.rst``. The datasheet plots mu from 0.1 to 20 GHz at fast_cold.
   * - SR1
     - Compression shows only the real part of the cubic term. Near the third-order null of M1 the real parts can cancel, so a term at 120 degrees reads IIP3 about 3 dB high (-14 dBm against a true -17 dBm).
     - serious
     - The harmonic bench keeps the phase of the fundamental at each level, and the fit takes the complex gain against A2, so IIP3 comes from abs(c).
     - ``tests/test_harmonic.py`` with a known quadrature term. The case held on the first circuit's transistors (schematic, recorded in commit e495367 of 2026-12-23), where the fitted term at slow_hot lay at 66 degrees and its real part alone read IIP3 3.9 dB high. On the extraction the term at slow_hot lies at 20.6 degrees (the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC)). The model's cubic term is abs(c) with the sign of its real part, and the compiled model's two-tone IIP3 of a term at 120 degrees is tested against the intercept of abs(c) in ``tests/test_model.py``.
   * - DR14
     - Below 1 GHz each output sees the series MIM into a nearly lossless inductor, so S22 tends to a full reflection and mu reads 1.00005 at 0.1 GHz.
     - serious
     - A bleed rppd of 2 kohm (w = 1 um, l = 7.5 um) from each output to ``vss``, so ``outmatch`` has a ``vss`` port.
     - ``sparam`` at every corner on the schematic, before and after (``signoff sim signoff/geobal.toml sparam --corner C --samples 0`` on copies with and without the bleed, recorded in commit c9ff7e2 of 2026-12-23): mu at 0.1 GHz rose from 1.00005 to 1.00007 to between 1.0464 (slow_hot) and 1.0575 (fast_cold), for 0.094 to 0.101 dB of Sds21. The extraction gives the same mu (``doc/extraction.rst``).
   * - DR15
     - Once a block is drawn, a fault written into its SPICE never reaches a simulation, so a circuit fault in ``cells/lna.spice`` or ``cells/balun.spice`` would read as the clean copy.
     - serious
     - The circuit fault sits in ``cells/geobal.spice``, which stays schematic: ``Ls`` a factor of ten too large.
     - ``tests/faults/ls_tenfold.patch``, caught by the row ``s11`` on the extraction at every corner (-3.91 to -3.19 dB) in the faults check of the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC).
   * - DR16
     - The LNA and balun gains are measured in place, so their product is Sds21 for any circuit, and no honest circuit slip can fail ``model_agreement``.
     - serious
     - A short command bench ``model_gain`` prints the model's own Sds21, held to 9 dB by the project row ``model_sds21``, and the model fault is aimed at it. The plan's slip on ``Lt`` proved too weak, so the fault sits on ``Ld`` (DR22).
     - ``tests/faults/ld_tenth.patch``, caught by ``model_sds21`` on ``model_gain`` at all four corners in the faults check of the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC), from -14.70 to -10.40 dB.
   * - DR17
     - The ``bias`` bench read device probes by instance name, which extraction renames, so the first drawn core would have voided ``bias_margin``.
     - serious
     - The bench steps the supply down by 0.1 V after power-up and reads the moves of ``vb``, ``vbal`` and the LNA current from nets and from the loss resistors of the undrawn inductors. The bounds were set against the old probes in a sweep of the supply at every corner. The balun devices, which the step cannot see, are held by their drain-source voltage from the nets (the note on the bias step).
     - The ``bias`` bench at every corner on the extraction in the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC), with the old probes and the new figures side by side at every corner in the README. The bias block's own rows (``signoff/bias.toml``) fail a dead 100 uA or 200 uA leg at every corner.
   * - DR18
     - ``Cg`` as one 10 pF MIM covers 6675 um2, and the kit's DRC allows 5625 um2 for one MIM (MIM.g).
     - moderate
     - ``Cg`` is two 5 pF plates of 57.75 um square, in the schematic and in the layout, each with its own return.
     - ``drc`` of ``signoff/balun.toml``: zero errors (``make signoff`` of commit 4de2b7f, 2026-12-24 02:47 UTC).
   * - DR19
     - The run-time plan assumed seconds a run on the schematic, and it ran the harmonic deck three times a corner.
     - moderate
     - The harmonic deck runs once a corner, inside ``model``, and the model fault reruns only ``model_gain``. An extracted ``tran`` at slow_cold was timed before the plan was fixed.
     - ``doc/runtime.rst``: 43.8 s for ``tran`` and 229 s for ``harmonic`` at slow_cold on the extraction (recorded in commits 499cc3f and c9ff7e2 of 2026-12-23). The harmonic deck has no bench entry of its own, and the faults check took 16 s in the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC).
   * - DR20
     - A two-tone run over 25 ns holds 129.5 periods of the lower tone, and after a 2 ns settle the gate bias of MB2 is still moving through ``Cg`` and its 10 kohm.
     - moderate
     - Two-tone runs take 50 ns, and a transistor two-tone settles for at least 100 ns.
     - The model's two-tone in ``model`` (50 ns after 10 ns, which the model's 31 ps all-pass needs), with ``measure/twotone.py`` refusing a window of a fractional spacing and a run whose empty bins are not 20 dB below IM3 (``tests/test_twotone.py``). ``make twotone`` on the transistors is recorded in ``doc/twotone.rst``.
   * - DR21
     - ``ind_q10`` was defined twice, by the configuration's schematic list and by an include in the top, and every run log warned of an ignored redefinition.
     - moderate
     - The top no longer includes the inductor. The configuration's schematic list supplies it once, and the configurations of ``lna`` and ``balun``, whose cells use no inductor, read it by one ``[spice] include``.
     - The ngspice logs of the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC) hold no redefinition warning.
   * - DR22
     - The model fault of the plan, ``Lt`` a factor of ten off, is not caught at every corner. The admittance on ``vbin`` has a real part of about 25 mS at typ, mostly gm + gmb of MB2, and ``Lt`` tunes out only about 5 mS, so ten times more ``Lt`` costs at most 0.9 dB of Sds21 and ten times less leaves 10.71 dB at typ and 15.55 dB at fast_cold.
     - moderate
     - The model fault is the LNA drain inductor ``Ld`` written ten times too small in ``cells/geobal.spice``, which stays schematic and which the LNA gain of the model follows. The design is unchanged.
     - ``signoff sim signoff/geobal.toml model_gain --samples 0`` at every corner on copies with each slip (recorded in commit 0ccf89f of 2026-12-23, the note on the model fault), and the faults check of the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC).
   * - DR23
     - The plan promised that low gain carries up to -10 dBm. The step acts after M1, whose gate swings about 1.22 E in the matched input loop, so M1 was expected to cut off near -11 dBm. A cubic term fitted far below that cannot show it.
     - serious
     - Low gain is held to -16 dBm within 1 dB of its small-signal gain on the transistors, by the row ``compression_lowgain`` from the low-gain pass of the harmonic deck. The pass goes on to 0 dBm only to find where the gain has fallen 1 dB, and that level is stated as the limit of the mode. Stronger signals need attenuation ahead of M1.
     - ``compression_lowgain`` inside ``model`` at every corner in the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC): -0.07 to -0.15 dB (slow_hot). The gain has fallen 1 dB at -6.2 dBm at typ and -8.3 dBm at slow_hot, above the -11 dBm of the estimate (the note on the low-gain limit levels). ``tests/test_harmonic.py`` holds the interpolation of that level to known answers.
   * - DR24
     - With ``iref`` stopped, each reference diode drains its line in weak inversion and the mirrors multiply that current, so the supply current is about 9 uA at 1 us and 1 uA only after 12 to 15 us. A standby deck that starts from the operating point in standby reads only leakage and passes.
     - moderate
     - The ``standby`` deck enters standby from the running state and reads the current 1, 5, 20 and 50 us after ``iref`` stops, and the datasheet gives the tail. The first runs found the current held above 1 uA by the off current of xmn1 through the PMOS mirror, and a 0.74 Mohm rppd from ``pg`` to ``vdd`` in the bias core removes it (the note on the standby current). The tail also runs about three times the estimate (26.2 uA at 1 us at typ), because the mirrors multiply the diode currents by more in weak inversion.
     - ``standby_current`` at every corner in the sign-off run of commit b37eafd (2026-12-24, 00:30 to 00:41 UTC): 0.555 uA at typ and 0.662 uA at slow_hot, the worse of both gain modes. Before the bleed, 1.267 and 2.730 uA. ``tests/test_standby.py`` holds the measurement to known tails and settlings.
   * - DR25
     - MB2's current is within 1 percent only when its gate is within about 1 mV, about 6.5 time constants of (Rb2 + 0.5 kohm)(Cg + gates), 0.85 us at slow_cold with 10 kohm, which leaves the 1 us wake-up no reserve for extraction.
     - moderate
     - ``Rb1`` and ``Rb2`` are 5.7 kohm, the geometry of the cascode gate resistor, in the schematic and in the balun script.
     - The phase error with no mismatch on the extracted balun alone before and after the change (``signoff sim signoff/balun.toml balun`` and ``signoff run signoff/balun.toml``, recorded in commit aeded3c of 2026-12-23): 0.23, -1.29, 0.27 and 1.59 deg against 0.27, -1.25, 0.30 and 1.64 deg at typ, slow_hot, slow_cold and fast_cold. ``wake`` at every corner in the sign-off run of commit b37eafd (2026-12-24, 00:30 to 00:41 UTC): 0.377 us at typ and 0.462 us at slow_hot, set by MB2's branch at every corner.
   * - DR26
     - A low-gain IIP3 of -5 dBm had no margin on paper, the IIP3 of the first stage was measured nowhere, and at the high-gain levels the low-gain cubic term moves the gain by about 0.004 dB, inside the scatter of the fit.
     - moderate
     - The low-gain pass of the harmonic deck fits from -28 to -16 dBm, and the row ``iip3_lowgain`` asks for at least -8 dBm. Both passes print the IIP3 of ``vbin`` against the source EMF. ``vbin`` is the source of MB2, so that figure carries MB2's own input nonlinearity beside the LNA's and is named the IIP3 at ``vbin``, not that of the LNA alone (DR38).
     - ``iip3_lowgain`` at every corner in the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC): 4.51 dBm at typ and 1.44 dBm at slow_hot, with ``lowgain_cubic_spread_db`` at most 0.30 dB. The IIP3 at ``vbin`` is -7.09 dBm at typ and -9.81 dBm at fast_cold in high gain, below the whole circuit's -6.23 and -7.84 dBm, and 2.36 dBm at typ in low gain, where the whole circuit's 4.52 dBm beats it at every corner.
   * - DR27
     - Moving ``Lbp`` and ``Lbm`` out of ``outmatch`` removes the vectors that the ``bias`` bench reads for the MB1 and MB2 currents, and the cell lists name ``outmatch``, so the ``bias_margin`` rows would lose their figures.
     - moderate
     - The probes, the cell lists and the model's stage list moved in the change that drew ``outcouple``. The bench now reads ``Lbp`` and ``Lbm`` in the stage ``balun_load`` of the top level, and the block benches of ``lna`` and ``balun`` instantiate ``outcouple`` beside it.
     - The four ``bias_margin`` rows at every corner in the sign-off run of commit b37eafd (2026-12-24, 00:30 to 00:41 UTC), with the same figures as before within 0.04 percentage points and 0.03 mV. ``model_gain`` and ``model`` at every corner in the same run.
   * - DR28
     - signoff's Magic flow does not extract the kit's ESD diodes, so a correct input pad would fail LVS, its extraction would hold only the pad metal, and a swapped-diode fault would change nothing that is simulated.
     - serious
     - ``rfpad`` signs off on the netlist that ``scripts/rfpad_extract.py`` writes in ``make layout``: both diodes found by the kit's KLayout LVS deck on the labelled ports, beside Magic's wiring capacitance. The tool row ``rfpad-extraction`` in ``signoff/pending`` says why.
     - ``signoff run signoff/rfpad.toml`` at commit 5a44125 (DRC, LVS, pex and the row on the block alone). ``tests/test_rfpad_extract.py`` on the drawn pad, a pad with a diode left out, one with a diode reversed and a garbled file. The swapped-diode fault caught by ``s11`` at every corner (``signoff run signoff/geobal.toml --only faults`` in a scratch copy of commit 4a31fa7: S11 -3.25 to -4.28 dB).
   * - DR29
     - One row on abs(Z) of ``decap`` at 0.9 GHz, within 6 to 12 ohm, sits on its own edge, because 8 ohm is close to the reactance of 20 pF there. A correct cell can fail it at fast_cold and a shorted resistor can pass it.
     - serious
     - Two rows on the block alone at 0.9 GHz: ``decap_resistance`` (Re(Z), 6 to 12 ohm) and ``decap_capacitance`` (-1/(omega Im Z), 16 to 24 pF).
     - ``signoff/decap.toml`` at every corner in the sign-off run of commit c896964 (2026-12-24, 04:33:58 to 04:34:07 UTC): 7.61 to 8.64 ohm and 18.05 to 22.00 pF. Scratch copies of the committed cell, each drawn and written together and run through ``signoff run signoff/decap.toml``: the resistor strapped reads 0.018 ohm at every corner and fails, and one plate left out reads 12.07 to 14.73 pF and fails.
   * - DR30
     - The pad diodes protect the pad, not M1, whose gate sits behind ``Cin`` and would see most of a fast edge.
     - serious
     - The drain junctions of an off 8-finger nmos to ``vsslna`` and an off 8-finger pmos to ``vddlna`` on M1's gate, drawn in the ``lna`` core, and the ``esd`` row on M1's peak gate-to-source voltage at typ, with 1 ohm of rail clamp in the bench.
     - ``signoff sim signoff/geobal.toml esd`` at commit 21dfea7 on the extraction (2026-12-24 near 14:45 UTC): 2.05 V for a positive strike and 0.93 V for a negative one, against 9.67 V with the pad diodes alone (schematic stand-in, commit bb4618a).
   * - DR31
     - The signal current through ``Cc`` returns through both ground wires, and the substrate joins the two grounds on the die, while the package was to be run with nominal wires only.
     - moderate
     - The ``package`` deck takes the bondwire inductance as the parameter ``lwire`` and holds ``rsubstrate`` (20 ohm) between ``vsslna`` and ``vss``. ``make package`` repeats it with every wire 30 percent shorter and longer and with 5 ohm of substrate.
     - ``package`` at every corner with 20 ohm in the sign-off run of commit c896964 (2026-12-24, 04:34 to 04:49 UTC): largest reflection 0.9914 to 0.9928 and least mu 1.0579 to 1.0716. ``make package`` on a clean clone of commit 6d90a3e (2026-12-24, 05:31 to 05:43 UTC), which holds the same circuit, at fast_cold and slow_hot in both modes: with 0.7 nH and 1.3 nH wires and with 5 ohm the largest reflection stays within 0.9914 to 0.9928 and the least mu within 1.0579 to 1.0716, both at 0.1 GHz (``doc/package.rst``). The kick of the same run decays by 66 dB or more within 40 ns.
   * - DR32
     - The catch of an undamped decoupling had been measured with both damping resistors shorted, and a fault in one instance alone had never been run.
     - minor
     - The fault ``tests/faults/decap_short.patch`` straps the resistor of the one ``decap`` cell in its layout script and writes it shorted in its schematic, so both domains lose their damping.
     - The fault caught by ``package_reflection`` at every corner in the sign-off run of commit c896964 (2026-12-24, 04:34 to 04:49 UTC). A scratch copy with the patch (``signoff sim signoff/geobal.toml package``, 2026-12-24 near 04:10 UTC) read 1.038 to 1.052 near 1.03 GHz.
   * - DR33
     - With a separate bench source for each supply pin, the supply current row would read only part of the current, the standby row would miss the tail of M1's mirror, and the bias bench's supply step would not move the LNA branch.
     - minor
     - One source feeds ``vdd`` and ``vddlna``, and both grounds lie on the bench ground, in every die-level bench and in the model's block benches.
     - ``idd``, ``standby_current`` and the four ``bias_margin`` rows at every corner in the sign-off run of commit c896964 (2026-12-24, 04:34 to 04:49 UTC), equal to the run before the split to their printed digits (6.01 mA, 0.555 uA at typ).
   * - DR34
     - A window on the pad's capacitance wider than about 7 percent would pass a pad drawn on the wrong top metal.
     - minor
     - The window is 5 percent of the extracted value at typ, 113.2 to 125.1 fF.
     - ``signoff sim signoff/rfpad.toml rfpad`` at commit 5662641: 115.7 to 122.2 fF over the corners. Scratch copies: the pad on TopMetal1 reads 126.5 fF at typ and 129.5 fF at slow_hot and fails there (123.0 fF at fast_cold passes, since the move is 7.3 fF, not the 13 fF of the finding), and a diode left out reads 84.9 to 99.5 fF and fails.
   * - DR35
     - ``step_settle`` read the loss resistor of ``Ld``, which in low gain carries a quarter of M1's current, and called it the LNA current. M1's own current was never read, and it dips by 8 to 13 percent while the lines cross.
     - serious
     - The ``step`` bench reads M1's current in the loss resistor of ``Ls`` and the load current in that of ``Ld``, and ``step_settle`` is the later of the two to settle within 2 percent. The step plot of the datasheet draws both.
     - ``step_settle`` at every corner in the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC): 33.4 to 71.8 ns (slow_hot), set by the load current at every corner, while M1's current dips by 8.6 to 13.6 percent and settles in 17 to 44 ns. ``tests/test_step.py`` holds a case in which the ``Ls`` trace settles later than the ``Ld`` trace, on either edge.
   * - DR36
     - ``mid`` falls to 0.205 V at slow_cold during the step up, which leaves M1 near triode for about 20 ns, and no row judged it.
     - moderate
     - The project's row ``step_headroom``, the least voltage on ``mid`` during either edge, at least 0.15 V at every corner. The drivers were left as they are, since the row is met with 57 mV to spare.
     - ``step`` at every corner in the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC): 0.207 V at slow_cold, 0.226 V at slow_hot, 0.345 V at typ and 0.461 V at fast_cold. ``tests/test_step.py`` holds the least point on either edge in both orders.
   * - DR37
     - The documents said that high gain compresses near -22 dBm. No run reached it, because the high-gain pass stopped at -28 dBm.
     - moderate
     - The high-gain pass goes on above its fit in 3 dB steps to -10 dBm, and the ``model`` bench prints the input at which the gain has fallen 1 dB, ``harmonic_limit_dbm``. The first levels, up to -16 dBm, fell short at typ and slow_hot (the note on the high-gain limit levels). The README, the datasheet and the model document give the measured point.
     - The harmonic deck inside ``model`` at every corner in the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC): -15.5 dBm at typ, -14.9 dBm at slow_hot, -15.1 dBm at slow_cold and -16.9 dBm at fast_cold. The gain still rises slightly up to about -20 dBm. ``tests/test_harmonic.py`` holds the extra levels outside the fit, a pass short of 1 dB, and a missing or extra level.
   * - DR38
     - The IIP3 printed as that of the LNA alone was read at ``vbin``, which carries the common-gate device's own input nonlinearity, and in low gain the whole circuit beat it at every corner.
     - moderate
     - The figure is renamed ``vbin_iip3_dbm`` (``lowgain_vbin_iip3_dbm``), and DR26, the model document and the README say what it holds.
     - The harmonic deck's low-gain pass in the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC): the whole circuit's IIP3 lies 0.7 to 3.0 dB above that at ``vbin`` at every corner (4.52 against 2.36 dBm at typ).
   * - DR39
     - The documents said that the input match does not move with the mode. The least S11 moves from 5.27 to 5.43 GHz at typ.
     - minor
     - The README, the gain-step document and the datasheet give the shift, and the ``sparam`` bench prints it as ``s11_min_shift_ghz``.
     - ``sparam`` in both modes in the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC): 0.156 GHz at typ, 0.106 GHz at slow_hot, 0.097 GHz at slow_cold and 0.204 GHz at fast_cold, where the worst in-band S11 goes from -18.3 to -16.4 dB. ``tests/test_sparam.py`` holds the shift in both directions.
   * - DR40
     - ``nf_lowgain`` passed a low-gain noise file that never switched (1.91 dB against 12 dB).
     - moderate
     - The noise measurement takes each mode's gain as 20 log(onoise/inoise) and fails when it drops by less than 6 dB between the modes.
     - ``tests/test_noise.py`` and ``tests/test_ngdata.py``: identical files, swapped modes and a drop of 5.9 dB fail, and 6.1 dB passes. In the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC) the drop equals ``gain_step`` within 1e-4 dB at every corner (12.68 dB at typ).
   * - DR41
     - The low-gain balance rows, ``mu_lowgain``, ``model_agreement_lowgain`` and ``block_sum`` equal other figures by construction, so the model had no agreement that it could miss.
     - moderate
     - The rows stay, and the README and the datasheet say which hold by construction and why. The project's row ``model_band_agreement`` compares the model's Sds21 with the transistors' at 5.15, 5.25 and 5.35 GHz in both modes, at most 0.5 dB. The model as built meets it, so it keeps its single-frequency gain.
     - ``model`` at every corner in the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC): 0.27 dB at typ, 0.25 dB at slow_hot, 0.11 dB at slow_cold and 0.30 dB at fast_cold, each worst in low gain at 5.35 GHz. ``tests/test_model.py`` holds the worst point in either mode and at each frequency, and a missing point or a value that is not a number, which must fail.
   * - DR42
     - Several runs of one date were cited as one run, and the datasheet took its date from a file's time, so the figures of DR1 to DR22 could not be traced to a kept run.
     - minor
     - ``make signoff`` writes the commit, the state of the work tree and the start and end of each configuration's run to ``build/signoff/NAME.run``, and the datasheet cites its run from that file and fails without it. The README, the datasheet and this record cite each run by its commit and time, and figures of runs that were not kept name the commit that recorded them.
     - ``tests/test_run_identity.py`` and ``tests/test_datasheet.py`` (a missing or garbled identity fails, a changed tree is named). The datasheet of the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC).
   * - DR43
     - The capacitance on each baseband pin loads the RF node. With 0.3 pF a pin, each pin is recharged from one RF node's voltage to the other's at every LO edge, which each RF node sees as about 80 ohm, so a 50 ohm termination would give about 31 ohm, a reflection of -12.5 dB against the -15 dB row, and 2.4 dB less gain from the L-sections.
     - serious
     - The mixer's input is budgeted as 1/(8 f C_pin) per RF node, and ``Rt`` (rppd, 104 ohm at typ) is sized so that it and the mixer make 50 ohm. No capacitor sits across a pair, and the README states the 0.3 pF that the match assumes.
     - ``mixer_match`` and ``rx_gain`` at every corner in ``signoff run signoff/geobal_rx.toml`` of 2026-12-24 (19:23 to 19:31 UTC), the drawn cores of Geobal extracted and the mixer from its schematic: the match is -20.4 dB at typ and -17.8 dB at fast_cold, and the receiver gain 10.23 dB at typ and 8.36 dB at slow_hot. Both rows stand in ``signoff/pending`` until the mixer is drawn.
   * - DR44
     - Delay mismatch in the LO path breaks the I/Q phase row. One picosecond of skew is 1.87 degrees at 5.2 GHz, and a tapered chain of three inverters has about 1.2 ps of sigma at slow_cold.
     - serious
     - One inverter a phase, fed from its pin, each device 16 single-finger instances. The first pull-down of 0.5/0.13 um fingers still missed the row (sigma 0.51 deg, -1.56 deg at mean and 3 sigma), because the slow falling edge that it makes on purpose turns its threshold spread into skew; fingers of 0.5/0.26 um keep its current and halve its variance (the note on the mixer's pull-down). The limit stays.
     - ``iq_phase_error`` on 40 samples at slow_cold in ``signoff run signoff/geobal_rx.toml`` of 2026-12-24 (19:23 to 19:31 UTC), the drawn cores of Geobal extracted and the mixer from its schematic: -1.09 to 1.04 deg at mean and 3 sigma against 1.5 deg.
   * - DR45
     - The LO current budget counted only the switch gates and typ. With the chain's own drains and crossover a minimal chain draws 4.3 to 4.5 mA at fast_cold, which takes the receiver past 11 mA.
     - serious
     - Switches of 6 um (the voltage-mode gain does not depend on their resistance), one inverter a phase, the budget taken at every corner, and the LO pin's capacitance printed by the ``mixer`` bench and stated in the README.
     - ``lo_current`` at every corner and ``rx_idd`` at typ in ``signoff run signoff/geobal_rx.toml`` of 2026-12-24 (19:23 to 19:31 UTC), the drawn cores of Geobal extracted and the mixer from its schematic: 1.53 to 1.82 mA (fast_cold), 7.68 mA for the receiver at typ, and 68 to 91 fF on each LO pin.
   * - DR46
     - The planned windows of 24.6 ns made ``mixer`` 2.4 to 4 minutes a run, which would have taken CI to 35 to 53 minutes with its 40 samples.
     - serious
     - Windows of 32 LO periods (6.154 ns) with the tone at LO + 162.5 MHz and the lower tone at LO - 325 MHz, and one ``mixer`` sample and one ``rx`` run timed at slow_cold before the rows went in. The first ``rx`` had not finished after 30 minutes with a charge tolerance of 1e-15 C, so it keeps the decks' 1e-12 C, which moves no printed figure of the ``mixer`` bench (the note on the receiver's charge tolerance). ``make test`` runs the receiver's configuration after the others.
     - ``doc/runtime.rst``: ``mixer`` 42 to 47 s and ``rx`` 3 min 14 s at slow_cold, and the whole receiver configuration 7 min 38 s alone; CI's wall time is recorded there.
   * - DR47
     - The LO leakage at ``rfin`` and the I/Q rows at the corners without samples hold by symmetry, so judged without mismatch they prove nothing.
     - serious
     - A row on the LO current into each RF port at mean plus 3 sigma of 40 samples (at most 30 uA), the LO power at ``rfin`` printed with the note that it cancels on the die, its -60 dBm row kept in ``signoff/pending`` until the package deck holds the LO domain, and the I/Q rows judged on samples only.
     - ``lo_feedthrough`` on 40 samples at slow_cold in ``signoff run signoff/geobal_rx.toml`` of 2026-12-24 (19:23 to 19:31 UTC), the drawn cores of Geobal extracted and the mixer from its schematic: 2.33 uA. The LO power at ``rfin`` is -157.4 dBm at typ and at most that at the other corners; ``lo-leakage`` stands in ``signoff/pending``.
   * - DR48
     - In the plain package Sds21 at 5.2 GHz fell to 9.2 dB at slow_hot against 14.7 dB on the die, S11 in the band rose to -6.4 dB and the low-gain Sds21 was -1.1 dB. The two 1 nH wires on ``vsslna`` add 0.5 nH to ``Ls``, which no board network can take back.
     - serious
     - A package recipe in the README: ``vsslna`` and ``vss`` each on their own downbonds to the paddle (at most 0.15 nH for ``vsslna``), a series board capacitor on ``rfin`` sized with its own ESL, and the outputs on the die. The ``package_board`` bench holds it, with the project's rows ``package_sds21`` (at least 9 dB), ``package_s11`` (at most -8 dB) and ``package_nf`` (at most 5 dB) at every corner. The on-die ``Ls`` was not lowered.
     - ``package_board`` with ``signoff sim signoff/geobal.toml`` at every corner on the content of commit b85071c (2026-12-24, 16:47 UTC, and ``make package`` 15:40 to 16:46 UTC): Sds21 12.11 dB, S11 -11.64 dB and NF 2.80 dB at slow_hot, the worst corner, against 8.61 dB and -6.16 dB in the plain package. With the downbond doubled Sds21 is 11.48 dB, and with the wires 30 percent longer S11 is -9.38 dB (``doc/package.rst``).
   * - DR49
     - The plain package couples no bondwire to its neighbour, while 1 mm wires at 100 um pitch couple with k near 0.5. With a ground wire of the balun domain beside one of the LNA's input loop, mu of the input to the differential output fell to 0.876 near 4.4 GHz at fast_cold.
     - serious
     - The recipe states a pin order (``vddlna``, ``lowgain``, ``rfin``, ``iref``, ``vdd``) with both grounds on downbonds, so no ground wire shares the row. The ``package_board`` deck couples each wire to its neighbours with k as a parameter, 0.5 as built, and repeats the stability rows as ``package_board_mu`` and ``package_board_reflection`` in both gain modes.
     - ``package_board`` at every corner on the content of commit b85071c: the least mu is 1.0578 at slow_hot, at 0.1 GHz, in both modes. ``make package`` with k = 0.3 gives the same mu and moves Sds21 by 0.01 dB (``doc/package.rst``).
   * - DR50
     - A strong tone at ``rfin`` stresses the 1.2 V devices. With +10 dBm at 5.2 GHz in standby, the series-resonant input took M1's gate to 3.28 V against its source and 3.84 V against its drain at typ.
     - serious
     - The ``overdrive`` bench and its row, M1's peak gate-to-source and gate-to-drain voltage within 2.5 V in standby at every corner, and the peaks of M2 and the LNA drain printed in standby and at 0 dBm in high gain.
     - ``overdrive`` at every corner. With the clamp the gate itself stays between -0.96 and 2.18 V, but M1's source rings on ``Ls`` and the gate-to-source peak is 2.76 V at typ and 2.96 V at fast_cold on the extraction, so the row stands in ``signoff/pending`` with three attempts (the note on the overdrive clamp).
   * - DR51
     - At 85 C with typical and fast transistors ``standby_current`` exceeds 1 uA: mirror leakage holds ``vb`` high enough for M1 to conduct.
     - moderate
     - None in the circuit; the datasheet and the README state it.
     - ``standby-hot`` in ``signoff/pending``.
