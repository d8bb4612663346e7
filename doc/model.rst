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

``model_gain`` runs the LNA into the balun, the LNA's drain admittance with its input on 50 ohm, and the balun driven from a Norton source of that admittance, first in high gain and then with ``lowgain`` at the corner's supply. The low-gain balun takes its Norton source from the low-gain drain admittance. It then runs the compiled model at small signal, with no cubic term, as a three-port from 0.1 to 20 GHz in both modes. It prints the model's ``sds21_db``, ``imbalance_db`` and ``phase_error_deg``, its parameters as ``model_*``, and the sum of the block gains against the whole circuit's Sds21 from ``benches/sparam.spice`` (``block_sum_error_db``), and the same figures of low gain with the prefix ``lowgain_`` (``lowgain_sds21_db``, ``lowgain_model_lna_gain_db``, ``lowgain_block_sum_error_db`` and so on). The low-gain comparison reads ``lowgain_sds21_db`` of the whole circuit's own low-gain run. It also prints ``band_error_db``, the largest abs(model - transistors) of Sds21 at 5.15, 5.25 and 5.35 GHz over both modes, with its parts ``high_band_error_db`` and ``lowgain_band_error_db`` and the frequency ``band_worst_ghz``. The model was fitted at 5.2 GHz only, so this is the one comparison with the transistors that the model does not meet by construction. It takes about 10 s at typ.

``model`` runs the same block benches, the whole circuit's S-parameters and both passes of the harmonic deck, each pass in its own ngspice run beside the other. The model then runs with two tones of -35 dBm at 5.18 and 5.22 GHz in each mode, settled for 10 ns and taken over 50 ns, and ``measure/twotone.py`` gives ``iip3_dbm`` and ``lowgain_iip3_dbm``, each the worse of the two sides. ``gain_error_db`` and ``lowgain_gain_error_db`` are abs(model - transistors) of Sds21 at 5.2 GHz, and ``band_error_db`` is printed as in ``model_gain`` for the row ``model_band_agreement``. The model takes nothing from the whole-circuit run that it is compared with. The harmonic deck sets the length. In the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC) the bench took 7 to 8.5 min a corner on the extraction, two corners side by side, most of it in the high-gain pass.

Each pass of the harmonic deck fits its cubic term on its five lowest levels and then goes on, only to find where the gain has fallen 1 dB below that of its lowest level. The high-gain pass fits -40 to -28 dBm in 3 dB steps and goes on in 3 dB steps to -10 dBm (the note on the high-gain limit levels). The low-gain pass fits -28 to -16 dBm, where the low-gain cubic term is large enough to see, and goes on to -10, -6, -3 and 0 dBm. Both passes run with ``chgtol=1e-12``, which the note on the harmonic passes and the off cascode fingers explains. Both passes also save ``vbin``, so the deck gives an IIP3 at ``vbin`` beside that of the whole circuit. ``vbin`` is the source of the common-gate device MB2, so that figure carries MB2's own input nonlinearity as well as the LNA's, and it is not the IIP3 of the LNA alone. The figures of the transistors are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``harmonic_iip3_dbm``, ``lowgain_harmonic_iip3_dbm``
     - IIP3 of the complex cubic term fitted to the five levels of the pass
   * - ``cubic_spread_db``, ``lowgain_cubic_spread_db``
     - spread of that IIP3 over every three of the five levels
   * - ``vbin_iip3_dbm``, ``lowgain_vbin_iip3_dbm``
     - IIP3 of v(vbin) against the EMF, fitted the same way
   * - ``lowgain_compression_db``
     - low-gain gain at -16 dBm less the gain at -28 dBm, signed, negative when the gain falls
   * - ``harmonic_limit_dbm``, ``lowgain_limit_dbm``
     - available input power at which the gain has fallen 1 dB below its gain at the lowest level of the pass (-40 and -28 dBm), interpolated between levels

The high-gain fit also prints ``harmonic_gain0_db``, ``harmonic_cubic_mag_per_v2``, ``harmonic_cubic_angle_deg``, ``harmonic_iip3_compression_dbm``, ``harmonic_compression_db`` (the fit's top level against its lowest) and ``harmonic_hd3_dbc``, and the low-gain fit the same with the prefix ``lowgain_``, apart from its compression. The bench fails if the gain at the highest level of a pass has not fallen 1 dB, and it fails on any missing, garbled or out-of-order level. Each level runs 4.5 ns from the operating point, so both 1 dB points hold the fast compression only, and the slow shift of the bias lines by the rectified signal is not in them (the note on the low-gain limit levels).

The agreement rows at 5.2 GHz cannot find a slip in the circuit, because the LNA and balun gains are measured in place and their product is Sds21 for any circuit. The project's row ``model_sds21`` therefore holds the model's own Sds21 to the specification's 9 dB, and the planted model fault (the LNA drain inductor ``Ld`` written ten times too small) fails it at every corner (the note on the model fault). The row ``model_band_agreement`` holds the model within 0.5 dB of the transistors across the band.

Results
-------

The model of each corner in high gain, from the sign-off run of commit 4de2b7f (2026-12-24, 02:47 to 02:59 UTC), on the extracted cores (``model`` bench):

.. list-table::
   :header-rows: 1

   * - Corner
     - LNA gain
     - Balun gain
     - Model and transistor Sds21
     - Cubic term, angle
     - Model IIP3, low and high side
     - Harmonic fit IIP3
     - At ``vbin``
     - 1 dB fall
     - Band error, high gain
   * - typ
     - 19.22 dB
     - -1.91 dB
     - 17.310 dB
     - 10.5 /V2, -3.4 deg
     - -6.22, -6.19 dBm
     - -6.23 dBm
     - -7.09 dBm
     - -15.5 dBm
     - 0.17 dB
   * - slow_hot
     - 18.76 dB
     - -4.06 dB
     - 14.701 dB
     - 4.64 /V2, 20.6 deg
     - -2.69, -2.65 dBm
     - -2.68 dBm
     - -4.74 dBm
     - -14.9 dBm
     - 0.15 dB
   * - slow_cold
     - 18.83 dB
     - -1.95 dB
     - 16.877 dB
     - 14.2 /V2, 16.1 deg
     - -7.53, -7.50 dBm
     - -7.54 dBm
     - -6.02 dBm
     - -15.1 dBm
     - 0.07 dB
   * - fast_cold
     - 19.29 dB
     - 0.44 dB
     - 19.726 dB
     - 15.2 /V2, -34.0 deg
     - -7.82, -7.80 dBm
     - -7.84 dBm
     - -9.81 dBm
     - -16.9 dBm
     - 0.22 dB

The model's Sds21 equals the transistors' within 2e-7 dB at every corner at 5.2 GHz, and so does the sum of the block gains. That is expected, because the LNA bench holds the balun as its load and ``vbin`` separates the two blocks, so these rows show that the model carries the block figures faithfully rather than that it predicts them. Across the band the model lies within 0.30 dB of the transistors, the worst at 5.35 GHz at every corner, where the transistors' gain has risen above its value at 5.2 GHz. The cubic term has a positive real part at every corner, so the gain rises slightly with level over the fitted range (0.02 to 0.07 dB at -28 dBm), and it goes on rising to about -20 dBm. The two-tone IIP3 of the model lies within 0.03 dB of the fit, and its worst corner is fast_cold at -7.82 dBm against the limit of -15 dBm.

The low-gain set of each corner, from the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Low-gain LNA gain
     - Model and transistor Sds21
     - Cubic term, angle
     - Model IIP3
     - Harmonic fit IIP3, spread
     - At ``vbin``
     - Gain at -16 dBm less -28 dBm
     - 1 dB fall
     - Band error
   * - typ
     - 6.54 dB
     - 4.627 dB
     - 0.884 /V2, 171.2 deg
     - 4.51 dBm
     - 4.52 dBm, 0.22 dB
     - 2.36 dBm
     - -0.072 dB
     - -6.2 dBm
     - 0.27 dB
   * - slow_hot
     - 6.27 dB
     - 2.210 dB
     - 1.79 /V2, 176.4 deg
     - 1.44 dBm
     - 1.46 dBm, 0.09 dB
     - 0.75 dBm
     - -0.147 dB
     - -8.3 dBm
     - 0.25 dB
   * - slow_cold
     - 6.40 dB
     - 4.443 dB
     - 1.48 /V2, -177.1 deg
     - 2.25 dBm
     - 2.26 dBm, 0.21 dB
     - 0.75 dBm
     - -0.122 dB
     - -8.0 dBm
     - 0.11 dB
   * - fast_cold
     - 6.40 dB
     - 6.842 dB
     - 0.865 /V2, -165.9 deg
     - 4.61 dBm
     - 4.61 dBm, 0.30 dB
     - 1.60 dBm
     - -0.069 dB
     - -7.4 dBm
     - 0.30 dB

The balun gain, imbalance and phase error are the same in both modes to the printed digits, because the balun's transfer from ``vbin`` does not depend on the drain admittance that drives it. The low-gain cubic term compresses at every corner, while the high-gain term expands. The IIP3 at ``vbin`` is 5.5 to 11.4 dB higher in low gain than in high gain, and in low gain the whole circuit's IIP3 lies 0.7 to 3.0 dB above it at every corner, so the figure at ``vbin`` cannot be read as a bound on the whole circuit.

The model holds only the weak nonlinearity of the fitted range. In high gain the transistors' gain rises slightly to about -20 dBm and has fallen 1 dB at -14.9 to -16.9 dBm (``harmonic_limit_dbm``), which the model does not show, so it is not valid above about -20 dBm for one tone, or -26 dBm a tone for two equal tones. In low gain the fitted range ends at -16 dBm, and the gain of the transistors has fallen 1 dB at -6.2 to -8.3 dBm (``lowgain_limit_dbm``), which the model does not show either.
