Behavioural model
=================

The Verilog-A model in ``model/geobal.va`` stands for the whole circuit in system simulation, and it is the model on which the specification judges IIP3. It has a 50 ohm input, a gain, the split of the two outputs, a phase and a cubic term, and it is filled at each corner from the block benches of that corner. ``make model`` compiles it with OpenVAF into ``build/geobal.osdi``. Load it with ``pre_osdi build/geobal.osdi`` in a ``.control`` block ahead of the netlist, and instantiate it as ``N1 rfin outp outm vss geobal_model`` with a ``.model geobal_model geobal`` card.

Equations
---------

The input is a 50 ohm resistor, so a matched source of EMF E gives u = E/2 on ``rfin``. The cubic term acts on u,

   y = u + (16/3) c u^3,

where c is the cubic term of the fitted fundamental gain G(A) = G0 (1 + c A^2), with A the EMF amplitude. The factor 16/3 follows from the single-tone fundamental of u + k u^3, which is 1 + (3/4) k (A/2)^2. The model's c is the magnitude of the fitted complex term, with the sign of its real part, because two-tone IM3 follows the magnitude while compression shows only the real part.

Each output is a Norton source with 50 ohm, so that it gives v = t E into its 50 ohm load, where t is that output's complex gain at ``freq``. The gains follow the figure definitions of the architecture. With Sds21 = LNA gain + balun gain in dB and r = 10^(imbalance/20) exp(j phase error),

   vd/E = Sds21 exp(j phase) / sqrt(2),   v(outm)/E = -(vd/E)/(1 + r),   v(outp)/E = r (vd/E)/(1 + r).

A first-order all-pass (1 - s tau)/(1 + s tau) with tau = 1/(2 pi freq) lags y by exactly 90 degrees at ``freq``. It is written with ``ddt`` on an internal node, since OpenVAF drops the numerator of ``laplace_nd``. Each output takes Re(t) of y and -Im(t) of the all-pass, so any phase comes out with the same bounded time constant. Away from ``freq`` the magnitude of t moves by at most 0.09 dB per 100 MHz, depending on its phase, so the products of the two-tone run at plus and minus 60 MHz stay within 0.05 dB. The model has no noise.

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
   * - ``freq``, ``r_in``, ``r_out``
     - 5.2 GHz, 50 ohm, 50 ohm
     - fixed

Benches
-------

Two command benches of ``signoff/geobal.toml`` build the model at each corner with ``python3 -m benches.model``. They read the corner's models and options from ``$SIGNOFF_HEADER`` and the cells, extracted where drawn, from ``$SIGNOFF_NETLIST``, and they take the inductors from the stage subcircuits of ``cells/geobal.spice``, so that the model follows any change of the circuit. Each deck runs in its own folder under the bench's run folder.

``model_gain`` runs the LNA into the balun, the LNA's drain admittance with its input on 50 ohm, and the balun driven from a Norton source of that admittance. It then runs the compiled model at small signal, with no cubic term, as a three-port from 0.1 to 20 GHz. It prints the model's ``sds21_db``, ``imbalance_db`` and ``phase_error_deg``, its parameters as ``model_*``, and the sum of the block gains against the whole circuit's Sds21 from ``benches/sparam.spice`` (``block_sum_error_db``). It takes about 7 s at typ.

``model`` runs the same block benches, the whole circuit's S-parameters and the harmonic deck (five levels from -40 to -28 dBm). The fit gives the cubic term and the stretch figures ``harmonic_iip3_dbm`` and ``cubic_spread_db``. The model then runs with two tones of -35 dBm at 5.18 and 5.22 GHz, settled for 10 ns and taken over 50 ns, and ``measure/twotone.py`` gives ``iip3_dbm``, the worse of the two sides. ``gain_error_db`` is abs(model - transistors) of Sds21 at 5.2 GHz. The model takes nothing from the whole-circuit run that it is compared with. The harmonic deck sets the length, about 3.5 min at typ.

The agreement row cannot find a slip in the circuit, because the LNA and balun gains are measured in place and their product is Sds21 for any circuit. The project's row ``model_sds21`` therefore holds the model's own Sds21 to the specification's 9 dB, and the planted model fault (the LNA drain inductor ``Ld`` written ten times too small) fails it at every corner (the note on the model fault).

Results
-------

The model of each corner, from ``signoff run signoff/geobal.toml`` of 2026-12-23 on the extracted cores (``model`` bench):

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
     - 19.51 dB
     - -1.80 dB
     - 17.714 dB
     - 17.714 dB
     - 11.4 /V2, -1.1 deg
     - -6.59, -6.57 dBm
     - -6.60 dBm
   * - slow_hot
     - 19.09 dB
     - -3.95 dB
     - 15.141 dB
     - 15.141 dB
     - 5.20 /V2, 22.6 deg
     - -3.18, -3.15 dBm
     - -3.18 dBm
   * - slow_cold
     - 19.07 dB
     - -1.84 dB
     - 17.228 dB
     - 17.228 dB
     - 15.3 /V2, 13.6 deg
     - -7.86, -7.83 dBm
     - -7.87 dBm
   * - fast_cold
     - 19.56 dB
     - 0.56 dB
     - 20.117 dB
     - 20.117 dB
     - 16.1 /V2, -30.3 deg
     - -8.07, -8.06 dBm
     - -8.10 dBm

The model's Sds21 equals the transistors' within 5e-8 dB at every corner, and so does the sum of the block gains. That is expected, because the LNA bench holds the balun as its load and ``vbin`` separates the two blocks, so the agreement row shows that the model carries the block figures faithfully rather than that it predicts them. The cubic term has a positive real part at every corner, so the gain rises slightly with level over the fitted range (0.02 to 0.08 dB at -28 dBm). The two-tone IIP3 of the model lies within 0.03 dB of the fit, and its worst corner is fast_cold at -8.07 dBm against the limit of -15 dBm.

The model holds only the weak nonlinearity of the fitted range. It does not show the compression of the balun near -22 dBm, where the swing on ``vbin`` reaches the overdrive of MB2, so it is not valid above about -22 dBm for one tone, or -28 dBm a tone for two equal tones.
