Behavioural model
=================

The Verilog-A model in ``model/geobal.va`` stands for the whole circuit in system simulation, and it is the model on which the specification judges IIP3. It has a 50 ohm input, a gain, the split of the two outputs, a phase and a cubic term for each gain mode, and it is filled at each corner from the block benches of that corner. ``make model`` compiles it with OpenVAF into ``build/geobal.osdi``. Load it with ``pre_osdi build/geobal.osdi`` in a ``.control`` block ahead of the netlist, and instantiate it as ``N1 rfin outp outm lowgain vss geobal_model`` with a ``.model geobal_model geobal`` card. Drive ``lowgain`` as you would drive the IP, low for high gain and at 1.2 V for low gain. The input draws no current.

.. list-table::
   :header-rows: 1

   * - Terminal
     - Function
   * - ``rfin``
     - input, 50 ohm to ``vss``
   * - ``outp``, ``outm``
     - outputs, each a Norton source with 50 ohm to ``vss``
   * - ``lowgain``
     - gain control, low for high gain, high for low gain
   * - ``vss``
     - reference

Equations
---------

The input is a 50 ohm resistor, so a matched source of EMF E gives u = E/2 on ``rfin``. The cubic term acts on u,

   y = u + (16/3) c u^3,

where c is the cubic term of the fitted fundamental gain G(A) = G0 (1 + c A^2), with A the EMF amplitude. The factor 16/3 follows from the single-tone fundamental of u + k u^3, which is 1 + (3/4) k (A/2)^2. The model's c is the magnitude of the fitted complex term, with the sign of its real part, because two-tone IM3 follows the magnitude while compression shows only the real part.

Each output is a Norton source with 50 ohm, so that it gives v = t E into its 50 ohm load, where t is that output's complex gain at ``freq``. The gains follow the figure definitions of the architecture. With Sds21 = LNA gain + balun gain in dB and r = 10^(imbalance/20) exp(j phase error),

   vd/E = Sds21 exp(j phase) / sqrt(2),   v(outm)/E = -(vd/E)/(1 + r),   v(outp)/E = r (vd/E)/(1 + r).

A first-order all-pass (1 - s tau)/(1 + s tau) with tau = 1/(2 pi freq) lags y by exactly 90 degrees at ``freq``. It is written with ``ddt`` on an internal node, since OpenVAF drops the numerator of ``laplace_nd``. Each output takes Re(t) of y and -Im(t) of the all-pass, so any phase comes out with the same bounded time constant. Away from ``freq`` the magnitude of t moves by at most 0.09 dB per 100 MHz, depending on its phase, so the products of the two-tone run at plus and minus 60 MHz stay within 0.05 dB. The model has no noise.

Gain modes
----------

The model holds two parameter sets, one for each gain mode. The low-gain set has the same names as the high-gain set with the prefix ``lowgain_``. A weight

   w = (1 + tanh((V(lowgain) - lowgain_threshold) / lowgain_width)) / 2

moves the model from one set to the other, with 0.6 V and 0.05 V as defaults, so w is below 1e-10 at 0 V and above 1 - 1e-10 at 1.2 V. The complex gain t of each output and the cubic term c are blended as (1 - w) high + w low. OpenVAF has no events, so a hard switch on ``lowgain`` cannot be written, and a smooth weight keeps the derivatives continuous for the simulator. Between the two levels the model gives a mixture of the two sets, which stands for no state of the circuit. Use it only to let a system simulation pass through the step, and judge each mode with ``lowgain`` at its level.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Taken from
   * - ``lna_gain_db``, ``lna_phase_deg``
     - v(vbin)/(E/2), with the balun on ``vbin``
     - ``benches/lna.spice``
   * - ``balun_gain_db``, ``balun_phase_deg``
     - vd/(sqrt(2) v(vbin)), ``vbin`` driven through the LNA's output admittance
     - ``benches/lna_output.spice``, then ``benches/balun.spice``
   * - ``imbalance_db``, ``phase_error_deg``
     - 20 log abs(v(outp)/v(outm)) and the angle of -v(outp)/v(outm)
     - ``benches/balun.spice``
   * - ``cubic``
     - c in 1/V^2 of EMF amplitude, signed by its real part
     - ``benches/harmonic.spice``, fitted by ``measure/harmonic.py``
   * - ``lowgain_lna_gain_db`` to ``lowgain_cubic``
     - the seven figures above in low gain
     - the same benches with ``lowgain`` at the supply, the balun driven from the low-gain drain admittance
   * - ``lowgain_threshold``, ``lowgain_width``
     - 0.6 V and 0.05 V of the weight
     - fixed
   * - ``freq``, ``r_in``, ``r_out``
     - 5.2 GHz, 50 ohm, 50 ohm
     - fixed

Benches
-------

Two command benches of ``signoff/geobal.toml`` build the model at each corner with ``python3 -m benches.model``. They read the corner's models and options from ``$SIGNOFF_HEADER`` and the cells, extracted where drawn, from ``$SIGNOFF_NETLIST``, and they take the inductors from the stage subcircuits of ``cells/geobal.spice``, so that the model follows any change of the circuit. Each deck runs in its own folder under the bench's run folder.

``model_gain`` runs the LNA into the balun, the LNA's drain admittance with its input on 50 ohm, and the balun driven from a Norton source of that admittance, first in high gain and then with ``lowgain`` at the corner's supply. The low-gain balun takes its Norton source from the low-gain drain admittance. It then runs the compiled model at small signal, with no cubic term, as a three-port from 0.1 to 20 GHz in both modes. It prints the model's ``sds21_db``, ``imbalance_db`` and ``phase_error_deg``, its parameters as ``model_*``, and the sum of the block gains against the whole circuit's Sds21 from ``benches/sparam.spice`` (``block_sum_error_db``), and the same figures of low gain with the prefix ``lowgain_`` (``lowgain_sds21_db``, ``lowgain_model_lna_gain_db``, ``lowgain_block_sum_error_db`` and so on). The low-gain comparison reads ``lowgain_sds21_db`` of the whole circuit's own low-gain run. It takes about 6 s at typ.

``model`` runs the same block benches, the whole circuit's S-parameters and both passes of the harmonic deck, each pass in its own ngspice run beside the other. The model then runs with two tones of -35 dBm at 5.18 and 5.22 GHz in each mode, settled for 10 ns and taken over 50 ns, and ``measure/twotone.py`` gives ``iip3_dbm`` and ``lowgain_iip3_dbm``, each the worse of the two sides. ``gain_error_db`` and ``lowgain_gain_error_db`` are abs(model - transistors) of Sds21 at 5.2 GHz. The model takes nothing from the whole-circuit run that it is compared with. The harmonic deck sets the length. On the schematic the bench took 6 min 43 s at typ and 7 min 4 s at fast_cold (``signoff sim signoff/geobal.toml model --schematic``, 2026-12-23), most of it in the low-gain pass.

The high-gain pass runs five levels from -40 to -28 dBm. The low-gain pass runs five levels from -28 to -16 dBm, where the low-gain cubic term is large enough to fit, and then -10, -6, -3 and 0 dBm, which serve only to find where the gain has fallen 1 dB. Both passes run with ``chgtol=1e-12``, which the note on the harmonic passes and the off cascode fingers explains. Both passes also save ``vbin``, so the deck gives the IIP3 of the LNA alone, with the balun as its load, beside that of the whole circuit. The figures of the transistors are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``harmonic_iip3_dbm``, ``lowgain_harmonic_iip3_dbm``
     - IIP3 of the complex cubic term fitted to the five levels of the pass
   * - ``cubic_spread_db``, ``lowgain_cubic_spread_db``
     - spread of that IIP3 over every three of the five levels
   * - ``lna_iip3_dbm``, ``lowgain_lna_iip3_dbm``
     - IIP3 of v(vbin) against the EMF, fitted the same way
   * - ``lowgain_compression_db``
     - low-gain gain at -16 dBm less the gain at -28 dBm, signed, negative when the gain falls
   * - ``lowgain_limit_dbm``
     - available input power at which the low-gain gain has fallen 1 dB below its gain at -28 dBm, interpolated between levels

The high-gain fit also prints ``harmonic_gain0_db``, ``harmonic_cubic_mag_per_v2``, ``harmonic_cubic_angle_deg``, ``harmonic_iip3_compression_dbm``, ``harmonic_compression_db`` and ``harmonic_hd3_dbc``, and the low-gain fit the same with the prefix ``lowgain_``, apart from its compression. The bench fails if the gain at 0 dBm has not fallen 1 dB, and it fails on any missing, garbled or out-of-order level. Each level runs 4.5 ns from the operating point, so ``lowgain_limit_dbm`` holds the fast compression only, and the slow shift of the bias lines by the rectified signal is not in it (the note on the low-gain limit levels).

The agreement row cannot find a slip in the circuit, because the LNA and balun gains are measured in place and their product is Sds21 for any circuit. The project's row ``model_sds21`` therefore holds the model's own Sds21 to the specification's 9 dB, and the planted model fault (the LNA drain inductor ``Ld`` written ten times too small) fails it at every corner (the note on the model fault).

Results
-------

The model of each corner in high gain, from ``signoff run signoff/geobal.toml`` of 2026-12-23 with the gain step, on the extracted cores (``model`` bench):

.. list-table::
   :header-rows: 1

   * - Corner
     - LNA gain
     - Balun gain
     - Model Sds21
     - Transistor Sds21
     - Cubic term, angle
     - Model IIP3, low and high side
     - Harmonic fit IIP3
   * - typ
     - 19.25 dB
     - -1.80 dB
     - 17.452 dB
     - 17.452 dB
     - 10.1 /V2, -5.6 deg
     - -6.06, -6.03 dBm
     - -6.06 dBm
   * - slow_hot
     - 18.78 dB
     - -3.95 dB
     - 14.834 dB
     - 14.834 dB
     - 4.24 /V2, 18.7 deg
     - -2.30, -2.27 dBm
     - -2.29 dBm
   * - slow_cold
     - 18.86 dB
     - -1.84 dB
     - 17.016 dB
     - 17.016 dB
     - 13.6 /V2, 15.2 deg
     - -7.36, -7.33 dBm
     - -7.37 dBm
   * - fast_cold
     - 19.31 dB
     - 0.56 dB
     - 19.871 dB
     - 19.871 dB
     - 15.1 /V2, -37.1 deg
     - -7.79, -7.77 dBm
     - -7.81 dBm

The model's Sds21 equals the transistors' within 1e-7 dB at every corner, and so does the sum of the block gains. That is expected, because the LNA bench holds the balun as its load and ``vbin`` separates the two blocks, so the agreement row shows that the model carries the block figures faithfully rather than that it predicts them. The cubic term has a positive real part at every corner, so the gain rises slightly with level over the fitted range (0.02 to 0.07 dB at -28 dBm). The two-tone IIP3 of the model lies within 0.03 dB of the fit, and its worst corner is fast_cold at -7.79 dBm against the limit of -15 dBm.

The low-gain set of each corner, from the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Low-gain LNA gain
     - Model and transistor Sds21
     - Cubic term, angle
     - Model IIP3
     - Harmonic fit IIP3, spread
     - LNA alone, high and low gain
     - Gain at -16 dBm less -28 dBm
     - 1 dB fall
   * - typ
     - 6.57 dB
     - 4.767 dB
     - 0.917 /V2, 173.2 deg
     - 4.35 dBm
     - 4.36 dBm, 0.20 dB
     - -7.18, 2.30 dBm
     - -0.075 dB
     - -6.4 dBm
   * - slow_hot
     - 6.29 dB
     - 2.343 dB
     - 1.82 /V2, 177.4 deg
     - 1.36 dBm
     - 1.37 dBm, 0.08 dB
     - -4.82, 0.71 dBm
     - -0.150 dB
     - -8.4 dBm
   * - slow_cold
     - 6.42 dB
     - 4.581 dB
     - 1.54 /V2, -175.7 deg
     - 2.10 dBm
     - 2.11 dBm, 0.20 dB
     - -6.13, 0.69 dBm
     - -0.126 dB
     - -8.2 dBm
   * - fast_cold
     - 6.42 dB
     - 6.984 dB
     - 0.909 /V2, -165.0 deg
     - 4.39 dBm
     - 4.39 dBm, 0.27 dB
     - -9.90, 1.56 dBm
     - -0.072 dB
     - -7.5 dBm

The balun gain, imbalance and phase error are the same in both modes to the printed digits, because the balun's transfer from ``vbin`` does not depend on the drain admittance that drives it. The low-gain cubic term compresses at every corner, while the high-gain term expands. In low gain the LNA alone sets most of the IIP3, and its IIP3 is 5.5 to 11.5 dB higher than in high gain. That points to its drain swing, 12 dB smaller in low gain, as the main source of its nonlinearity in high gain. In high gain the LNA alone has a lower IIP3 than the whole circuit at every corner but slow_cold, so there the cubic terms of the two stages partly cancel.

The model holds only the weak nonlinearity of the fitted range. It does not show the compression of the balun near -22 dBm, where the swing on ``vbin`` reaches the overdrive of MB2, so it is not valid above about -22 dBm for one tone, or -28 dBm a tone for two equal tones. In low gain the fitted range ends at -16 dBm, and the gain of the transistors has fallen 1 dB at -6.4 to -8.4 dBm (``lowgain_limit_dbm``), which the model does not show.
