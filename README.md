# Geobal

Geobal is a 5.2 GHz low-noise amplifier with an integrated active balun, for the Wi-Fi receiver of a wireless microcontroller. It is built in IHP SG13G2 with sg13_lv MOS devices on a 1.2 V supply. A single-ended 50 ohm antenna signal enters at `rfin`, and a balanced pair leaves at `outp` and `outm` to drive a differential mixer.

A cascode common-source LNA with inductive source degeneration is matched to 50 ohm at its input. Its output drives a common-source/common-gate active balun. The common-gate device MB2 takes the signal on its source, and the common-source device MB1 takes it on its gate, so the two drain currents are in antiphase. Their balance rests on equal branch transconductances, a solid AC ground on the gate of MB2, and one bias line for both gates. Each drain has an L-section into its 50 ohm load. A current-mirror bias network is fed by a 50 uA reference from the bench. A receiver top, `geobal_rx`, adds the I/Q mixer that follows Geobal around the unchanged IP (the section on the receiver).

The IP has two supply domains, so that it stays stable when it is bonded into a package. The LNA, its input network and its load `Ld` sit on `vddlna` and `vsslna`, and the balun, its loads, the output coupling and the bias block on `vdd` and `vss`. Each domain holds a decoupling cell, 20 pF in series with 8 ohm.

The cascode of the LNA is split in three groups, so that a `lowgain` input can send three quarters of the signal current into `vddlna` and step the gain down by 12 dB for strong signals. The LNA current and the balun are the same in both gain modes, and the input match moves up by about 0.16 GHz in low gain.

```
                 Lg                                              Lbp   outcouple
   rfin o-----/\/\/----+--------------+      Cc   vbin    +--- MB1 (CS) ----+----||----o outp
                       |     lna      |------||----+------|
                  Ls --| M1           |            |      +--- MB2 (CG) ----+----||----o outm
                  Ld --| M2A  -> Ld   |           Lt               Cg      Lbm
                       | M2S  -> Ld   |            |
                  vdd--| M2D  -> vdd  |           vss             ^ vbal
                       +--------------+                           |
                         ^ vb   ^ casc_hi, casc_lo                |
                         |      |                                 |
   lowgain o-------------|-- two inverters                        |
   iref o--------------- bias ------------------------------------+
```

## Modes

| Mode | `lowgain` | `iref` | Cascode groups conducting | Gain |
|---|---|---|---|---|
| high gain | low | 50 uA | M2A and M2S into `Ld` (48 fingers) | every row of the specification |
| low gain | high | 50 uA | M2A into `Ld`, M2D into `vddlna` (12 and 36 fingers) | about 12 dB less |
| standby | either | stopped | none, every bias line falls towards `vss` | none |

The cascode M2 has 84 fingers in three groups on the node `mid` above M1. M2A (12 fingers, gate on `casc`) always feeds `Ld`. M2S (36 fingers, gate on `casc_hi`) feeds `Ld` in high gain, and M2D (36 fingers, gate on `casc_lo`) feeds `vddlna` in low gain. In either mode 48 fingers conduct at the same gate voltage, so M1 and its current do not move, and the signal current divides by width, a quarter into `Ld` in low gain. The input still sees the mode through the gate-drain capacitance of M1, because the impedance at `mid` changes when M2D takes its share to `vddlna`, so the least S11 moves up in frequency in low gain (`s11_min_shift_ghz`, given under Results). Two CMOS inverters inside `lna` drive `casc_hi` and `casc_lo` from `lowgain`, each through a 1 kohm rppd into its own 3 pF MIM, which holds the line at AC ground. `lowgain` is a 1.2 V CMOS input that draws no static current. The IP holds no clock and no logic, because the decision to step the gain belongs to the automatic gain control of the radio.

The cost of the split to the high-gain rows, measured on the schematic before the layout was changed, and the behaviour of the lines while they switch are described in `doc/gain_step.rst`.

### Standby

The radio enters standby by stopping `iref`. The reference diodes then drain `vb` and `vbal` in weak inversion, so the LNA and balun currents fall away over tens of microseconds rather than at once. A 0.74 Mohm rppd from the PMOS mirror's gate line `pg` to `vdd` carries the off current of the NMOS copy of the reference (xmn1), which would otherwise keep the PMOS mirror slightly on and hold the supply current above 1 uA at typ and slow_hot (the note on the standby current). It takes about 1.5 percent of the reference while running. At 85 C with typical or fast transistors it is not enough, and the `standby_current` row fails there. When `iref` returns, the slowest branch is MB2, whose gate sits behind `Cg` and the 5.7 kohm `Rb2`. The IP needs no standby input and holds no switch in the RF path.

The `standby` bench starts from the running state, stops `iref` with a 10 ns edge, reads the supply current 1, 5, 20 and 50 us later, then steps `iref` back to 50 uA and times the return of the currents in `Ld`, `Lt`, `Lbp` and `Lbm` to within 1 percent of their final values. It runs once in each gain mode. The project's rows are `standby_current` (at most 1 uA, 50 us after the stop) and `wake` (at most 1 us), each the worse of both modes at every corner.


## Results

Every figure below comes from `signoff run signoff/geobal.toml` in the sign-off run of commit ff92a10 (2026-12-24, 14:47 to 15:13 UTC, inside `.ci/run` on a clean clone), unless it names another run. `make signoff` writes the commit and the times of each configuration's run beside its run folder (`build/signoff/NAME.run`), and the datasheet cites its run from that file. The six cores `lna`, `balun`, `bias`, `outcouple`, `decap` and `rfpad` are drawn and extracted (capacitance only, the pad from its own extracted netlist), and the six inductors (lumped Q = 10 models) and the wire loads to them come from their SPICE. The IIP3 and the agreement come from the Verilog-A model, which the `model` bench fills at each corner and in each gain mode from the block benches on the same extraction. The run ends in SIGNOFF OPEN, because the project's `overdrive` row is not met and stands in `signoff/pending`. Every other row is met, and its five planted faults are caught at every corner. The six other configurations end in SIGNOFF PASS in the same CI run. Against the run before the pad (commit c896964), the pad, its clamp and the retune took 0.44 dB of Sds21 at typ and slow_hot and added about 0.1 dB of noise figure.

The specification judges high gain. The low-gain column gives the same figure with `lowgain` high, at its own worst corner, from the same run. The low-gain limits are the project's own rows (the architecture's mode rows), and where the low-gain column has none the figure is printed only.

| Figure | Limit | typ | Worst | Where | Low gain, typ | Low gain, worst (limit) | Netlist |
|---|---|---|---|---|---|---|---|
| Sds21 at 5.2 GHz | at least 9 dB | 16.87 dB | 14.27 dB | slow_hot | 4.20 dB | 1.78 dB at slow_hot | extracted cores |
| Noise figure at 5.2 GHz | at most 5.0 dB | 2.04 dB | 2.63 dB | slow_hot | 6.73 dB | 8.08 dB at slow_hot (12 dB) | extracted cores |
| S11, 5.15 to 5.35 GHz | at most -8 dB | -16.9 dB | -15.2 dB | slow_hot | -16.4 dB | -15.8 dB at slow_hot (-8 dB) | extracted cores |
| Imbalance, 3 sigma of 40 samples | within 1.0 dB | | -0.10 to 0.38 dB | slow_cold | | -0.10 to 0.38 dB (1.0 dB) | extracted cores |
| Phase error, 3 sigma of 40 samples | within 6 deg | | -0.10 to 0.70 deg | slow_cold | | -0.10 to 0.70 deg (6 deg) | extracted cores |
| Mu, 0.1 to 20 GHz | above 1 | 1.0641 | 1.0578 | slow_hot | 1.0641 | 1.0578 at slow_hot (1) | extracted cores |
| Scs21, 0.1 to 20 GHz | below 0 dB | -12.6 dB | -11.8 dB | fast_cold | -25.0 dB | -24.4 dB at fast_cold (0 dB) | extracted cores |
| Supply current, `iref` included | at most 11 mA | 5.99 mA | | typ only | | | extracted cores |
| Transient gain of a -40 dBm tone | at least 9 dB | 16.87 dB | 14.27 dB | slow_hot | | | extracted cores |
| IIP3 | at least -15 dBm, model | -5.80 dBm | -7.23 dBm | fast_cold | 4.62 dBm | 1.75 dBm at slow_hot (-8 dBm) | model |
| Model against transistors | at most 0.5 dB | 3e-8 dB | 9.5e-8 dB | fast_cold | 2.3e-7 dB | 3.9e-7 dB at fast_cold (0.5 dB) | model and extracted cores |

The rows of the gain modes, of standby, of the package and of the input pad, from the same run:

| Row | Limit | typ | Worst | Where | Netlist |
|---|---|---|---|---|---|
| `gain_step`, high-gain less low-gain Sds21 | 10 to 14 dB | 12.68 dB | 12.43 to 12.86 dB | slow_cold, fast_cold | extracted cores |
| `compression_lowgain`, gain at -16 dBm less gain at -28 dBm | within 1 dB | -0.07 dB | -0.14 dB | slow_hot | extracted cores |
| `step_settle`, M1's current in `Ls` and the load current in `Ld` within 2 % after `lowgain` switches | at most 100 ns | 48.4 ns | 71.8 ns | slow_hot | extracted cores |
| `step_headroom`, least voltage on `mid` during either edge | at least 0.15 V | 0.345 V | 0.208 V | slow_cold | extracted cores |
| `model_band_agreement`, model against transistors at 5.15, 5.25 and 5.35 GHz, both modes | at most 0.5 dB | 0.30 dB | 0.36 dB | fast_cold | model and extracted cores |
| Input where the high-gain gain has fallen 1 dB (printed) | | -15.0 dBm | -16.2 dBm | fast_cold | extracted cores |
| Input where the low-gain gain has fallen 1 dB (printed) | | -5.9 dBm | -7.9 dBm | slow_hot | extracted cores |
| `standby_current`, supply current 50 us after `iref` stops | at most 1 uA | 0.579 uA | 0.691 uA | slow_hot | extracted cores |
| `wake`, LNA and balun currents within 1 % after `iref` returns | at most 1 us | 0.377 us | 0.462 us | slow_hot | extracted cores |
| `package_mu`, mu of `rfin` to the differential output in the package, 0.1 to 20 GHz, worse mode | above 1 | 1.0641 | 1.0579 | slow_hot | extracted cores |
| `package_reflection`, largest of abs(S11), abs(S22) and abs(S33) in the package, 0.1 to 20 GHz, worse mode | below 1 | 0.9922 | 0.9929 | slow_hot | extracted cores |
| Sds21 in the package at 5.2 GHz, high gain (printed) | | 11.10 dB | 8.61 dB | slow_hot | extracted cores |
| S11 in the package, 5.15 to 5.35 GHz, high gain (printed) | | -6.42 dB | -6.16 dB | slow_hot | extracted cores |
| `esd`, M1's peak gate-to-source voltage in a 2 kV strike, worse polarity | at most 2.5 V | 2.05 V | | typ only | extracted cores |
| Pad's peak in the strike, positive and negative (printed) | | 12.3 V, -8.5 V | | typ only | extracted cores |
| `overdrive`, M1's peak gate-to-source or gate-to-drain voltage with +10 dBm in standby | at most 2.5 V | 2.77 V | 2.97 V, not met, in `signoff/pending` | fast_cold | extracted cores |
| Supply current with +10 dBm in standby (printed) | | 6.5 mA | 8.4 mA | fast_cold | extracted cores |
| M2's peak drain-to-source voltage and the LNA drain's peak with 0 dBm in high gain (printed) | | 2.16 V, 2.93 V | 2.41 V, 3.33 V | fast_cold | extracted cores |

The `overdrive` figures above come from 15 ns transients. The bench was then shortened to 10 ns to save CI time, and `signoff sim signoff/geobal.toml overdrive` with the shortened bench gave the same peaks within 1 mV at every corner (2.771 V at typ, 2.966 V at fast_cold).

In the step, M1's current (read in the loss resistor of `Ls`) is the same in both modes within 0.1 percent, 3.72 mA at typ, and dips by 8.6 to 13.6 percent (slow_hot) while the lines cross. It is back within 2 percent 17 to 44 ns after the slower edge, before the load current in `Ld` (3.72 mA in high gain and 0.93 mA in low gain at typ), which sets `step_settle` at every corner. `mid` falls to 0.207 V at slow_cold and 0.226 V at slow_hot from about 0.35 V and 0.39 V settled, so M1 keeps at least 57 mV above the row's 0.15 V, and the drivers were not changed.

The least S11 lies higher in low gain at every corner, by 0.156 GHz at typ (5.269 to 5.425 GHz) and by 0.204 GHz at fast_cold (5.299 to 5.504 GHz), where the worst in-band S11 goes from -18.3 dB to -16.4 dB (`s11_min_shift_ghz` of the `sparam` bench). The noise bench checks that its low-gain run switched: the gain from the source to the output that the two noise densities imply falls by 12.68 dB at typ, equal to `gain_step` within 1e-4 dB at every corner, and the measurement fails below 6 dB.

Some rows hold by construction, so they show that a figure is carried through rather than check the circuit again. `imbalance_lowgain` and `phase_error_lowgain` equal the high-gain rows on every one of the 40 samples, because the split of `outp` against `outm` is a ratio of two transfers from the one node `vbin`, which the mode does not change. `mu_lowgain` equals `mu`, because both are least at 0.1 GHz, where mu is 1/abs(S22) of the output network. `model_agreement`, `model_agreement_lowgain` and `block_sum` hold for any circuit, because the LNA and balun gains of the model are measured in place at 5.2 GHz and their product is Sds21. The model meets a test that it could fail in `model_sds21` and in `model_band_agreement`, which compares its Sds21 with the transistors' at 5.15, 5.25 and 5.35 GHz, where it was not fitted. The model's gain moves by less than 0.1 dB per 100 MHz (the document on the model), while the transistors' rises from 5.15 to 5.35 GHz by 0.11 to 0.44 dB, most in low gain, so the worst point of every corner lies at 5.35 GHz (0.27 dB at typ and 0.30 dB at fast_cold).

In the package both rows are least at 0.1 GHz in both modes at every corner, where the series capacitors of the outputs reflect nearly all, so `package_mu` equals `mu` on the die's pins. The bondwires detune the input match and the output L-sections, and the gain at 5.2 GHz falls to 8.6 to 13.4 dB with an in-band S11 of -6.2 to -6.4 dB, which the package recipe restores (the section on the package recipe). With the damping resistor of `decap` shorted (the planted fault) the reflection at `rfin` exceeds 1 near 1 GHz at every corner. The package with every bondwire 30 percent shorter and longer, with 5 ohm of substrate, and a kick of 1 mV for 20 ps in the package, all stable and decaying by 66 dB or more within 40 ns, are recorded in `doc/package.rst`.

The supply current after `iref` stops falls from 26.2 uA at 1 us to 4.8 uA at 5 us and 1.3 uA at 20 us at typ (28.9, 5.2 and 1.4 uA at slow_hot). Both gain modes give the same tail within 1 nA and the same wake-up within 0.2 ns, because the gain mode changes only where M1's current returns to the supply. MB2's branch is the last to settle at every corner. The tail at each corner is tabled and drawn in the datasheet.

The release run, `signoff run --release` on `signoff/geobal.toml`, `signoff/lna.toml`, `signoff/balun.toml` and `signoff/bias.toml`, recorded in commit 870dd20 (2026-12-23 10:05 UTC), was made before the gain step and ended in SIGNOFF PASS on each. It has not been made again since. What stays in `signoff/pending` are the findings kept open from the layout, the sign-off's labels and the package kick, and every cell, row and fault of the input pad, which is not built yet.

The bias network is fed from `iref` and holds no self-biased loop, so it needs no start-up circuit. The `supply` and `bias` benches start from power-up with the supply and the reference ramping together, and the benches that start from the operating point set a node guess on `iref` (the note on the reference operating point). The transient gain is within 0.01 dB of Sds21 at every corner, as it must be, since both are referred to the available power of the source. Mu is least at 0.1 GHz, where a 1.6 kohm bleed resistor on each output gives the output port its loss. The bleed was 2 kohm until the output coupling was drawn, which left mu at 1.046 at slow_hot, and the shorter resistor raises the least mu to 1.058 for 0.03 dB of Sds21 (the note on low-frequency mu).

The extraction is faster than the schematic. Its fingers carry the kit's `pre_layout=0`, which drops the overlap and fringe capacitance that the model adds to a schematic device, and the wiring capacitance that comes back is smaller. At equal inductors the extracted circuit has about 1 dB more gain and its match lies about 0.2 GHz higher, so the inductors outside the cores were retuned on the extraction. The comparison at every corner is in `doc/extraction.rst`, the crossings of supply, temperature and process in `doc/crossings.rst`, and the balance over 300 mismatch samples in `doc/mismatch300.rst`.

### Balance and bias with no mismatch

The balance of the balun with no mismatch, from the `sparam` runs of the same sign-off run, is the same in both gain modes to every printed digit, because the split of `outp` against `outm` is a ratio of two transfers from the one node `vbin`:

| Corner | Imbalance | Phase error |
|---|---|---|
| typ | -0.012 dB | 0.28 deg |
| slow_hot | -0.028 dB | -1.28 deg |
| slow_cold | 0.136 dB | 0.29 deg |
| fast_cold | 0.016 dB | 1.70 deg |

`Rb1` and `Rb2` went from 10 kohm to 5.7 kohm, so that the gate of MB2 behind `Cg` can wake within 1 us. On the balun alone (`signoff sim signoff/balun.toml balun`, extracted, recorded in commit aeded3c of 2026-12-23) the phase error with no mismatch moved from 0.23, -1.29, 0.27 and 1.59 deg to 0.27, -1.25, 0.30 and 1.64 deg at typ, slow_hot, slow_cold and fast_cold.

Every current source keeps at least 0.1 V over its saturation voltage. Extraction renames the devices inside a drawn core, so the `bias` bench no longer reads them. It steps the supply down by 0.1 V after power-up and reads how far `vb`, `vbal` and the LNA current move, and the least drain-source voltage of MB1 and MB2 from the nets. Each bound is the move that a source within 0.1 V of saturation shows at the corner where that move is least, found on the schematic in a sweep of the supply against the device probes of the earlier bench (the note on the bias step).

The table puts both side by side at every corner. The probe margins come from a run of the earlier probes beside the new bench on the schematic (`signoff sim` of a scratch configuration at each corner's supply, recorded in commit d82ce63 of 2026-12-23, before the standby bleed), and the new figures from the sign-off run of commit c896964 (2026-12-24, 04:34 to 04:49 UTC).

| Corner | M1 | M2 | MB1 | MB2 | MN1 | MP1 | MP2 | LNA current move | `vb` move | `vbal` move | MB1, MB2 drain-source |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bound | 0.1 V | 0.1 V | 0.1 V | 0.1 V | 0.1 V | 0.1 V | 0.1 V | at most 12.4 % | at most 8.4 mV | at most 7.3 mV | at least 0.32 V |
| typ | 0.284 V | 0.444 V | 0.995 V | 0.990 V | 0.442 V | 0.493 V | 0.328 V | 8.00 % | 5.02 mV | 3.91 mV | 1.077 V |
| slow_hot | 0.161 V | 0.452 V | 0.855 V | 0.851 V | 0.264 V | 0.323 V | 0.163 V | 10.09 % | 6.56 mV | 4.90 mV | 0.960 V |
| slow_cold | 0.149 V | 0.524 V | 0.911 V | 0.908 V | 0.307 V | 0.344 V | 0.176 V | 11.53 % | 7.45 mV | 4.88 mV | 0.961 V |
| fast_cold | 0.404 V | 0.440 V | 1.136 V | 1.132 V | 0.629 V | 0.662 V | 0.490 V | 6.83 % | 4.50 mV | 3.31 mV | 1.195 V |

On the schematic the new figures at each corner agree with the extracted ones within 0.05 percentage points and 0.01 mV, because extraction adds only capacitance. The cascode M2 is not watched by the step, since its drain-source voltage does not move with the supply. The standby bleed moved the new figures by at most 0.04 percentage points and 0.03 mV.

The fitted IIP3 of the transistors (the harmonic deck inside the `model` bench, complex cubic term) lies between -7.84 dBm (fast_cold) and -2.68 dBm (slow_hot) on the extraction. It is a stretch row of the project, because the specification judges IIP3 on the model, whose two-tone IIP3 lies within 0.03 dB of the fit at every corner. The spread of the fit over any three of the five levels is at most 0.65 dB (fast_cold). The harmonic deck now sets a looser charge tolerance, which moved the fitted IIP3 by up to 0.05 dB on the schematic (the note on the harmonic passes and the off cascode fingers). A two-tone run on the extracted transistors at -40 dBm per tone, made with `make twotone` on the circuit with the pad (commit eb5189c, 2026-12-24), gave -6.06 dBm at typ and -7.44 dBm at fast_cold, 0.27 dB and 0.21 dB below the model (`doc/twotone.rst`). The model's Sds21 equals that of the transistors because its LNA and balun gains are measured in place. The model, its benches and its limits are described in `doc/model.rst`.

The datasheet in `doc/datasheet.md` is the user guide to the IP. It gives every row at each corner with its source and its run, and the curves of the same sign-off run: Sds21, Scs21 and S11 at every corner, the noise figure, the balance over the 40 samples, mu at fast_cold, Sds21 and S11 in both gain modes, the gain-step transient, the standby tail and wake-up, and the model's two-tone against input power. It also says how to get the Touchstone files of each corner and mode. `make datasheet` rebuilds it from `build/signoff/geobal`.

## Drawn cores

The cores of `lna`, `balun`, `bias`, `outcouple`, `decap` and `rfpad` are drawn by one klayout.db script each in `layout/`, which places the kit's PCells, wires them and labels the ports. `make layout` writes `build/gds/CELL.gds`. Each core has a sign-off configuration of its own (`signoff/lna.toml`, `signoff/balun.toml`, `signoff/bias.toml`, `signoff/outcouple.toml`, `signoff/decap.toml`, `signoff/rfpad.toml`) with DRC, LVS, extraction and its rows on the block alone. All six passed with SIGNOFF PASS in `make signoff` inside `.ci/run` on a clean clone of commit ff92a10 (2026-12-24, 14:47 to 15:14 UTC), and the layout faults of `balun` and `outcouple` were caught by LVS.

| Core | Size | Row on the block alone | On the extraction, over the corners |
|---|---|---|---|
| `lna` | 131.0 x 94.4 um | S11 of the LNA with Lg, Ls and Ld, its drain on the balun, at most -8 dB, in each gain mode | high gain -18.7 to -15.5 dB (slow_hot), low gain -17.8 to -16.0 dB (slow_hot) |
| `balun` | 119.3 x 132.8 um | phase error with no mismatch, `vbin` driven through the LNA's output network, within 6 deg | -1.31 to 1.60 deg (fast_cold) |
| `bias` | 46.8 x 46.2 um | supply current 0.38 to 0.47 mA, `vb` 0.588 to 0.810 V, `vbal` 0.433 to 0.624 V | 0.386 to 0.454 mA, `vb` 0.652 to 0.734 V, `vbal` 0.480 to 0.566 V |
| `decap` | 208.5 x 74.8 um | Re(Z) at 0.9 GHz within 6 to 12 ohm, which a shorted resistor fails (0.018 ohm), and the capacitance -1/(omega Im Z) within 16 to 24 pF, which a lost plate fails (12.1 to 14.7 pF), in two rows because at 0.9 GHz the resistor and the reactance are nearly equal and abs(Z) cannot tell them apart | 7.61 to 8.64 ohm (fast_cold to slow_cold), 18.05 to 22.00 pF (fast_cold to slow_hot) |
| `outcouple` | 45.1 x 30.9 um | series capacitance of each path at 5.2 GHz (410 to 525 fF and 330 to 425 fF) and each bleed resistance (1.415 to 1.82 kohm), windows 2 percent outside their corner spread, which a plate of the other path's size fails | `outp` path 420 to 512 fF, `outm` path 339 to 413 fF, bleeds 1.45 to 1.78 kohm (fast_cold to slow_hot) |
| `rfpad` | 89.0 x 81.7 um | capacitance Im(Y)/omega at 5.2 GHz with the pad at 0 V, within 5 percent of its extracted value at typ (113.2 to 125.1 fF), which a missing diode fails (84.9 to 99.5 fF) and the pad on TopMetal1 fails at typ and slow_hot (126.5 and 129.5 fF) | 115.7 to 122.2 fF (fast_cold to slow_hot), `signoff sim signoff/rfpad.toml rfpad` at commit 5662641 |

M1 is one rfnmos column, and the three cascode groups M2A, M2S and M2D are three rfnmos devices stacked in a second column on one Metal3 `mid` spine, with `Cex` over the source bus and a short Metal5 and TopMetal1 ground for `Ls` and the cascode decoupling. The gate buses of M2A and M2S run on the right of the column, that of M2D on the left above M1, and the drains of M2D rise to the `vdd` line. The two inverters and their 1 kohm rppd sit at the top of the tie ring, and the 3 pF plates of `casc_hi` and `casc_lo` above `Cdec` and `Cin`. MB1 and MB2 are one column of 32 single-finger cells, dummy, A, ABBA seven times, A, dummy, with equal drain trunks on Metal4 and Metal5 shielded by `vss`, and the two 5 pF plates of `Cg` beside the column. The PMOS mirror of the bias block is one interdigitated row of 8 um fingers around a common centre, the NMOS mirror is ABBA, and the balun reference diode of four MB1 fingers sits beside the `vbal` line. The standby bleed, an rppd of 34 strips, lies under the two decoupling plates. The output coupling is a mirrored pair: each plate is fed on TopMetal1 from its side of the core, its output leaves on a Metal5 tab at the bottom edge, and its bleed rppd sits under the tab, so both paths see the same wiring and only the plate sizes differ (17.5 um and 15.7 um squares, because the two L-sections are tuned apart). The decoupling cell is three 66.8 um MIM plates in a row (6.7 pF each, below the kit's largest single MIM), fed from a 30 um TopMetal1 strap, with its 8 ohm rppd (25 um wide and 0.5 um long, the kit's shortest) under the middle plate on a 25 um drop to the tie ring. The two heads of the rppd give 2.8 of its 8 ohm and a negative temperature coefficient, so it reads highest at slow_cold. The pad cell is a 60 um TopMetal2 plate fed on TopMetal2 into the kit's two diode cells, which stand in a column on its right with the `vdd` and `vss` rails beside them. The secondary clamp of the `lna` core sits above `Cex`, fed from its top plate on TopMetal1. The pictures are drawn by `make layout-png` (`scripts/layout_png.py`).

![lna core](doc/layout_lna.png)

![balun core](doc/layout_balun.png)

![bias core](doc/layout_bias.png)

![outcouple core](doc/layout_outcouple.png)

![decap core](doc/layout_decap.png)

![rfpad core](doc/layout_rfpad.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| `rfin` | input | single-ended RF input, 50 ohm, AC coupled inside |
| `outp` | output | in-phase output (common-source branch), into 50 ohm, AC coupled |
| `outm` | output | antiphase output (common-gate branch), into 50 ohm, AC coupled |
| `iref` | input | 50 uA reference current, sunk by the IP |
| `lowgain` | input | 1.2 V CMOS, high for the low-gain mode |
| `vdd` | supply | 1.2 V, 1.08 V to 1.32 V, for the balun, its loads, the output coupling and the bias block |
| `vss` | ground | ground of the balun domain, the reference of `iref` and `lowgain` |
| `vddlna` | supply | 1.2 V, 1.08 V to 1.32 V, for the LNA, its input network and `Ld` |
| `vsslna` | ground | ground of the LNA domain, which meets `vss` only on the board and through the substrate |

## The receiver `geobal_rx`, first cut

The specification names the mixer that follows Geobal as later work. `geobal_rx` is that receiver's first cut: Geobal unchanged, a double-balanced I/Q passive mixer in voltage mode on `outp` and `outm`, and one LO inverter a phase on an LO supply domain of its own, `vddlo` and `vsslo`, with a third `decap`. It is built as transistors and simulated with the drawn cores of Geobal extracted and the mixer from its schematic, because the mixer is not drawn yet. Its configuration is `signoff/geobal_rx.toml`, and its rows are the project's.

```
                    geobal_rx
   rfin o--[ geobal ]--outp--+--Rt--vss   +---------------------+
                       outm--|--+--Rt--vss| I quad, 4 x 6 um    |--o bbi, bbib
                             |  |         | Q quad, 4 x 6 um    |--o bbq, bbqb
                             +--+---------+---------------------+
                                             gi gib   gq gqb
   loi, loib, loq, loqb o--[ one inverter a phase, vddlo/vsslo, 2 pF bypass ]
                           [ decap on vddlo/vsslo ]
```

| Port | Direction | Function |
|---|---|---|
| `rfin`, `iref`, `lowgain`, `vdd`, `vss`, `vddlna`, `vsslna` | as Geobal's | Geobal's own pins, unchanged |
| `loi`, `loib`, `loq`, `loqb` | input | LO at 0, 180, 90 and 270 degrees, 50 percent, 1.2 V CMOS from the radio's divider; `loq` a quarter period behind `loi`. Each pin drives one inverter, 68 to 91 fF at 5.2 GHz (`lo_pin_ff` of the `mixer` bench, slow_hot to fast_cold) |
| `bbi`, `bbib`, `bbq`, `bbqb` | output | differential I and Q baseband, DC at 0 V, into a high impedance. The match assumes 0.3 pF on each pin (the switches' junctions aside): the input of the next stage, with no resistor in series and no capacitor across a pair |
| `vddlo` | supply | 1.2 V, 1.08 V to 1.32 V, for the LO inverters only |
| `vsslo` | ground | ground of the LO inverters, which meets `vss` only on the board and through the substrate |

Each RF node is always joined to one I and one Q baseband pin, and each pin is recharged from one RF node's voltage to the other's at every LO edge. At 0.3 pF a pin, each RF node therefore sees about 1/(8 f C_pin), 80 ohm, whatever the switches' resistance. The termination `Rt`, an rppd of 104 ohm at typ, makes 50 ohm with it, so Geobal sees the load it was tuned into. A larger baseband capacitance lowers the node's resistance and the match; a capacitor across a pair counts twice. The switches are 6 um each (three 2 um fingers), and each inverter has 16 single-finger devices a side, a 2/0.13 um pull-up and a weak 0.5/0.26 um pull-down, which slows the falling gate edge so that each switch conducts for about half the period. Its length keeps the threshold spread of the pull-down, which sets the switches' off instant, small enough for the I/Q phase row (the note on the mixer's pull-down).

Figures from `signoff run signoff/geobal_rx.toml` of 2026-12-24 (19:23 to 19:31 UTC), on the circuit and benches that the receiver landed with, the drawn cores extracted and the mixer from its schematic. The rows are met at every corner on the schematic of the mixer and stand in `signoff/pending` until it is drawn. The run ended in SIGNOFF OPEN. The planted fault, one half of the Q quad with `loq` and `loqb` exchanged (`tests/faults/mixer_q_swap.patch`), was caught by `mixer_gain` at every corner, where the Q gain fell to -89 to -102 dB.

| Row | Bench | Limit | typ | Worst | Where |
|---|---|---|---|---|---|
| `rx_function_typ`, `rx_gain`, receiver gain from the source EMF to differential I or Q, the lower | `rx` | at least 5 dB | 10.23 dB | 8.36 dB | slow_hot |
| `rx_idd`, average current of every supply, LO running | `rx` | at most 11 mA | 7.68 mA | | typ only |
| `mixer_gain`, `mixer_gain_high`, differential baseband over differential RF at the mixer's pins | `mixer` | -5 to -3.5 dB | -4.13 dB | -4.27 dB, -3.74 dB | slow_hot, slow_cold |
| `sideband`, upper against lower tone | `mixer` | at most 0.5 dB | 0.02 dB | 0.04 dB | slow_cold |
| `mixer_match`, each RF port against 50 ohm | `mixer` | at most -15 dB | -20.4 dB | -17.8 dB | fast_cold |
| `lo_current`, average current of `vddlo` | `mixer` | at most 4 mA | 1.67 mA | 1.82 mA | fast_cold |
| `iq_gain_error`, mean and 3 sigma of 40 samples | `mixer` | within 0.2 dB | | -0.05 to 0.05 dB | slow_cold |
| `iq_phase_error`, mean and 3 sigma of 40 samples | `mixer` | within 1.5 deg | | -1.09 to 1.04 deg | slow_cold |
| `lo_feedthrough`, current at 5.2 GHz into each RF port, mean and 3 sigma of 40 samples | `mixer` | at most 30 uA | | 2.33 uA | slow_cold |
| Receiver noise figure, an estimate (printed) | `rx` | | 2.18 dB | 2.89 dB | slow_hot |
| LO power at `rfin` on the die (printed) | `rx` | | -157.4 dBm | -163.5 to -157.4 dBm | typ |

The receiver gain is about Geobal's Sds21 less 3 dB (the EMF against the 50 ohm load) plus the mixer's gain, and the I/Q split in `rx` is 90.00 deg at every corner with no mismatch. ngspice has no periodic noise analysis, so the noise figure is an estimate: the `.noise` of the receiver with the LO frozen (one I pair and one Q pair conducting) at 5.2 GHz and its odd harmonics up to 45 GHz, the noise at the RF node folded into the baseband with the square wave's weight of 1/n^2, the tail past the ninth harmonic at the ninth's density. It lies 0.01 to 0.04 dB above the frozen figure, because the noise at the RF node at the LO's harmonics adds only 0.25 to 1 percent to the noise at 5.2 GHz once weighted. The LO power at `rfin` cancels on the die by symmetry, because the four gates on each RF node are alike and a quarter period apart; its row waits for the LO domain in the package. With the step held at 0.25 ps, the `mixer` run at slow_cold gave a gain 0.0004 dB lower than with its 1 ps step, and the sample of the 40 with the largest phase error gave 0.7473 deg against 0.7477 deg.

What of the receiver is not built yet stands in `signoff/pending`: the drawn mixer, the `lo_leakage` row in the package, the receiver's standby, the model's mixer, its IIP2 and the datasheet's receiver pages.

## Integration in a package

Geobal stays stable in a package only with its two supply domains apart and each domain decoupled on the die. Bond the pins as follows and provide what the table asks for.

| Domain | Pins | Holds | Current that returns in it |
|---|---|---|---|
| LNA | `vddlna`, `vsslna` | `lna`, `Lg`, `Ls`, `Ld`, one `decap` | M1's input loop through `Ls`, the drain current through `Ld`, and in low gain the current that M2D dumps into the supply |
| balun | `vdd`, `vss` | the balun, `Lt`, `Lbp`, `Lbm`, `outcouple`, `bias`, one `decap` | the output currents of MB1 and MB2, and the bias currents |

Only the signal current through `Cc` crosses between the domains. With one supply pin and one ground pin the outputs' currents share a bondwire with M1's input loop, and the packaged circuit oscillates near the band (the note on the package oscillation). Each domain keeps its own decoupling, because the current that it returns at RF must not reach the other domain's wires. The decoupling is damped, since 20 pF alone would resonate with the 1.5 nH of its supply and ground wires near 1 GHz. The 8 ohm in series is close to sqrt(L/C) of that loop, so the loop's Q is about 1.

The grounds meet on the board. Do not join `vss` and `vsslna` with metal on the die. The substrate joins them anyway, and the package bench holds 20 ohm there (5 ohm is tabled in `doc/package_table.rst`). `iref` and `lowgain` are referred to `vss`.

The package rows assume one bondwire of 1 nH and 0.1 ohm on every signal and supply pin, and two wires in parallel (0.5 nH and 0.05 ohm) on each of `vss` and `vsslna`, with the 50 ohm source and loads and an ideal 1.2 V supply on the board side. `make package` repeats the rows at fast_cold and slow_hot with every wire 30 percent shorter and 30 percent longer, and with 5 ohm of substrate, and kicks the packaged circuit in a transient (`doc/package.rst`).

The chip must provide the following:

- Four supply pins on their own bondwires, `vdd`, `vddlna`, `vss` and `vsslna`, each ground pin bonded twice, or each ground on its own downbonds as the recipe below gives.
- One supply of 1.08 to 1.32 V for `vdd` and `vddlna`, decoupled on the board at the pins. Both may come from the same regulator.
- Both grounds on the board's ground plane, close to the pins.
- A 50 uA reference current sunk into `iref`, and `lowgain` as a 1.2 V CMOS level.
- The package recipe below, or a matching network of its own on the board. The rows of the specification hold at the die's own pins, where the 50 ohm source and loads are defined. In the plain package the bondwires detune the match and the output L-sections, and the gain and match there are printed only.
- A rail clamp between `vddlna` and `vsslna` in the chip's pad ring, of at most about 1 ohm at 1.3 A. The pad diodes steer a positive strike on `rfin` into `vddlna`, and M1's gate clamp rides on that rail, so a clamp of 2 ohm would lift the gate above its 2.5 V row.

### The package recipe

The plain package of the `package` bench proves stability, but its two wires on `vsslna` add 0.5 nH to the 0.45 nH of `Ls`, which no board network can take back. Build the package as follows, and the gain, match and noise figure stay within the specification's limits at every corner.

| Part | Recipe |
|---|---|
| `vsslna` and `vss` | each downbonded to the exposed paddle on its own downbonds, at most 0.15 nH for `vsslna`, the paddle on the board's ground |
| Pin order along the die's edge | `vddlna`, `lowgain`, `rfin`, `iref`, `vdd` |
| `rfin` | a series board capacitor of 0.67 pF (an 0402 part with 0.4 nH of ESL and 0.2 ohm of ESR), sized as 1/(omega^2 (1 nH + ESL)) to cancel the 1 nH bondwire and its own ESL at 5.2 GHz |
| `outp`, `outm` | kept on the die, where they feed the mixer |

`rfin` lies between the two control pins, whose wires carry almost no RF current, and the supply wires lie one pin away from it. No ground wire shares the row, so the balun's ground current never couples into M1's input loop. The `package_board` bench holds this recipe, with every wire of the row at 1 nH and 0.1 ohm, each coupled to its neighbours with k = 0.5, 20 ohm of substrate between the grounds, and 50 ohm from `outp` and from `outm` to `vss` on the die.

| Figure, high gain | Limit (project) | Plain package, typ | Plain package, slow_hot | Recipe, typ | Recipe, slow_hot | Recipe, worst |
|---|---|---|---|---|---|---|
| Sds21 at 5.2 GHz (`package_sds21`) | at least 9 dB | 11.10 dB | 8.61 dB | 14.66 dB | 12.11 dB | 12.11 dB at slow_hot |
| S11, 5.15 to 5.35 GHz (`package_s11`) | at most -8 dB | -6.42 dB | -6.16 dB | -12.06 dB | -11.64 dB | -11.64 dB at slow_hot |
| Noise figure at 5.2 GHz (`package_nf`) | at most 5 dB | | | 2.17 dB | 2.80 dB | 2.80 dB at slow_hot |
| Mu, 0.1 to 20 GHz, worse mode (`package_board_mu`) | above 1 | 1.0641 | 1.0579 | 1.0641 | 1.0578 | 1.0578 at slow_hot |
| Largest reflection, worse mode (`package_board_reflection`) | below 1 | 0.9922 | 0.9929 | 0.9973 | 0.9975 | 0.9975 at slow_hot |
| Sds21 at 5.2 GHz, low gain (printed) | | 0.72 dB | -1.82 dB | 3.38 dB | 0.95 dB | 0.95 dB at slow_hot |
| S11, 5.15 to 5.35 GHz, low gain (printed) | | -7.74 dB | -6.79 dB | -18.61 dB | -15.12 dB | -15.12 dB at slow_hot |

The plain package's figures come from the `package` bench in the CI run of commit 7296695 (2026-12-24, 15:40 to 16:40 UTC), which holds the same die. That run's `package` bench finished, and the run itself failed when its `model` bench timed out on a machine loaded with other runs (`doc/runtime.rst`). The recipe's figures come from `make package` at fast_cold and slow_hot on the content of commit b85071c (2026-12-24, 15:40 to 16:46 UTC) and from `signoff sim signoff/geobal.toml package_board --corner typ,slow_cold` on the same content (16:47 UTC). The noise figure counts the ESR of the board part and the resistance of the wires, and it is 0.13 to 0.17 dB above the die's own. The recipe still holds every row with every wire 30 percent shorter and longer, with k = 0.3, and with the downbond at 0.3 nH, twice the recipe's, where the worst case gives 11.48 dB and -11.61 dB at slow_hot (`doc/package.rst`). The on-die `Ls` was not lowered, so the die is the same as at the die's own pins.

## Input pad and ESD

`rfin` is a 60 um pad on TopMetal2 in the cell `rfpad`, which sits in the LNA domain. The kit's `diodevdd_2kv` takes a positive strike from the pad into `vddlna`, and its `diodevss_2kv` takes a negative strike from `vsslna`. Both are the kit's 2 kV cells, so the pad is rated for 2 kV of the human-body model together with the rail clamp that the chip provides. The pad and its diodes add about 0.12 pF at 5.2 GHz (55 fF of junction, the rest the pad plate and the metal of the diode cells). The substrate loss under the pad is not extracted, because extraction gives capacitance only.

The pad diodes protect the pad, not M1, whose gate sits behind the 3 pF `Cin` and would see most of a fast edge. The `lna` core therefore holds a secondary clamp on M1's gate: the drain junctions of an off 8-finger nmos to `vsslna` and an off 8-finger pmos to `vddlna`, each 16 um wide. `Cin` limits their current to a few milliamperes in a strike. With 2 kV into `rfin` and 1 ohm of rail clamp, M1's gate reaches 2.05 V against its source in a positive strike and 0.93 V in a negative one at typ (`signoff sim signoff/geobal.toml esd` on commit 21dfea7), against the project's row of 2.5 V. The kit's diode models are not characterised at the pad's peak current of about 1.3 A, so the pad's own peak is printed only.

A strong tone is a harder case. With +10 dBm in standby, a transmitter's leakage through the T/R switch, the clamp holds the gate itself between -0.96 and 2.18 V, but M1's source rings on `Ls` at each clamped edge and M1's gate-to-source peak reaches 2.76 V at typ and 2.96 V at fast_cold. The `overdrive` row (2.5 V) is therefore not met and stands in `signoff/pending` with three recorded attempts (the note on the overdrive clamp).

The pad and the clamp detuned the match, and `Lg` went from 3.20 to 3.30 nH and `Ls` from 0.42 to 0.45 nH. Against the circuit without them (sign-off run of commit c896964), Sds21 fell by 0.44 dB at typ and slow_hot, and the noise figure rose by about 0.1 dB.

Magic does not extract the kit's ESD diodes, so `rfpad` signs off on a netlist that `make layout` writes with `scripts/rfpad_extract.py`. The script finds both diodes and the nets they sit on with the kit's KLayout LVS deck, takes the wiring capacitance from Magic, and fails when a diode is missing or drawn the other way round from the schematic.

## Blocks

| Subcircuit | File | Ports | Drawn |
|---|---|---|---|
| `lna` | `cells/lna.spice` | `in src drain vb lowgain vdd vss` | `layout/lna.py` |
| `balun` | `cells/balun.spice` | `in vbin dp dm vbal vss` | `layout/balun.py` |
| `bias` | `cells/bias.spice` | `iref vb vbal vdd vss` | `layout/bias.py` |
| `outcouple` | `cells/outcouple.spice` | `dp dm outp outm vss` | `layout/outcouple.py` |
| `decap` | `cells/decap.spice` | `vdd vss` | `layout/decap.py` |
| `rfpad` | `cells/rfpad.spice` | `pad vdd vss` | `layout/rfpad.py` |
| `ind_q10` | `cells/inductor.spice` | `a b`, parameter `l` | no |
| `geobal` | `cells/geobal.spice` | `rfin outp outm iref lowgain vdd vss vddlna vsslna` | no |
| `mixer` | `cells/mixer.spice` | `rfp rfm loi loib loq loqb bbi bbib bbq bbqb vddlo vsslo vss` | not yet |
| `geobal_rx` | `cells/geobal_rx.spice` | `rfin iref lowgain loi loib loq loqb bbi bbib bbq bbqb vdd vss vddlna vsslna vddlo vsslo` | no |

The top `geobal` holds the blocks and three stages around them: `lna_input` (Lg, Ls), `lna_load` (Ld) and `balun_load` (Lt and the drain feeds Lbp and Lbm), each with the estimated wire loads of the runs from the drawn cores to the inductors. `lna`, `lna_input`, `lna_load` and one `decap` sit on `vddlna` and `vsslna`, and the other blocks and the second `decap` on `vdd` and `vss`. Every listed cell is drawn, so every transistor row simulates the extracted cores, with only the six inductors and those wire loads from SPICE. The leaf blocks are the cells of the sign-off configuration, so every bench simulates the extraction of a drawn block, and the benches include the top. A change to the SPICE of a drawn block reaches no simulation until its layout script draws it too.

## Running it

You need ngspice 45, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 or later with its `venv` module, and `signoff`, the sign-off command installed on this machine. `make deps`, which `make test` and `make typical` call, creates a virtual environment in `build/venv` and installs the packages pinned in `requirements.txt` into it (KLayout's Python module among them), so a system Python that refuses installs (a Debian one, for example) is left alone. The environment also sees the interpreter's own packages, and a package already there at its pinned version is not fetched again. Every Python step of the Makefile, and the measurement commands that `signoff` starts as `python3`, run in that environment. Set `HOST_PYTHON` to build it from another interpreter. Only a run whose last line is SIGNOFF PASS is signed off. The six drawn cores stand at SIGNOFF PASS. The whole circuit stands at SIGNOFF OPEN, because the project's `overdrive` row is not met, and the receiver `geobal_rx` at SIGNOFF OPEN, because its mixer is not drawn yet. The project's open items are listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make layout` | draws the six cores into `build/gds/` and writes the extracted netlist of `rfpad` |
| `make model` | compiles `model/geobal.va` with OpenVAF into `build/geobal.osdi` |
| `make test` | installs the Python packages into `build/venv`, compiles the model, draws the cores, runs `signoff run` on each configuration in `signoff/`, the receiver's after the others and the others side by side, with the measurement tests beside them, writes each run's commit and times to `build/signoff/NAME.run` and its console to `build/signoff/NAME.log`, prints the logs in order, writes the Touchstone files, and prints `signoff/pending` |
| `make typical` | installs the Python packages into `build/venv`, runs every bench of the whole circuit at the typical corner, each into its own run folder `build/typical/BENCH` beside its console log `build/typical/BENCH.log`, and prints the table of results, which it reads from the run folders |
| `make compare` | runs `sparam` and `noise` at every corner on the schematic and on the extraction, and writes `doc/extraction_table.rst` |
| `make crossings` | runs the crossings configuration `crossings/crossings.toml` and writes `doc/crossings_table.rst` |
| `make mismatch300` | runs `sparam` on 300 mismatch samples at slow_cold |
| `make plots`, `make layout-png` | draw `build/typical.png` from the runs of `make typical`, and the pictures of the cores |
| `make datasheet` | writes `doc/datasheet.md` and its curves from the sign-off run in `build/signoff/geobal` |
| `make touchstone` | writes `build/touchstone/geobal_CORNER_MODE.s3p` (MODE `highgain` or `lowgain`) for every corner from the sign-off run in `build/signoff/geobal`, and reads each back against the run's Sds21, S11 and gain step |
| `make package` | runs `package` at fast_cold and slow_hot with every bondwire 30 percent shorter and longer and with 5 ohm of substrate, the kick in the package (`package/package.toml`), and `package_board` as built, with every wire 30 percent shorter and longer, with k = 0.3 and with the downbond doubled, and writes `doc/package_table.rst` (`doc/package.rst`). It took 66 minutes on a machine loaded with other runs, and about 12 minutes on an idle one before the recipe was added |
| `make twotone` | runs a two-tone transient on the extracted circuit at typ and at the corner of the least model IIP3, about an hour a run, and writes `doc/twotone_table.rst` (`doc/twotone.rst`) |

CI runs `.ci/run`, which calls `make test`. Every command below `make test` in the table except `make touchstone` runs outside CI, and its results are recorded in `doc/`. `make compare`, `make crossings`, `make mismatch300` and `make twotone` were last run on the circuit with the input pad (commit eb5189c). Run times are recorded in `doc/runtime.rst`, the design review in `doc/design_review.rst`, and each design failure met so far in `doc/notes/`.

## Benches

| Bench | Analysis | Figures |
|---|---|---|
| `sparam` | three-port S-parameters, 0.1 to 20 GHz, in high gain and then in low gain | `sds21_db s11_max_db s11_min_ghz imbalance_db phase_error_deg mu_min mu_low scs21_max_db`, the same with the prefix `lowgain_`, `gain_step_db`, and `s11_min_shift_ghz` (low gain less high gain) |
| `noise` | `.noise` on the differential output, 4.2 to 6.2 GHz, in both modes | `nf_db` and `lowgain_nf_db` at 5.2 GHz, source noise at 290 K, and `gain_db lowgain_gain_db gain_step_db`, the gain of each mode from the ratio of its output and input noise, which must step by at least 6 dB |
| `tran` | -40 dBm tone at 5.2 GHz, 2 ns settling and 13 periods | `gain_db` |
| `supply` | transient from power-up, `iref` drawn from the supply | `idd_ma` |
| `bias` | transient from power-up, then the supply 0.1 V lower | `dlna_pct dvb_mv dvbal_mv vds_balun_v`, and the levels and branch currents |
| `step` | transient with no tone, `lowgain` up at 50 ns and down at 400 ns with 1 ns edges through 1 kohm | `settle_up_ns settle_down_ns settle_ns` (the later of M1's current in `Ls` and the load current in `Ld` within 2 %), `lna_settle_ns load_settle_ns`, `ilna_high_ma ilna_low_ma ilna_dip_pct` (M1), `iload_high_ma iload_low_ma` (`Ld`), `mid_min_v` |
| `standby` | transient with no tone, `iref` stopped at 1 us and back at 51 us with 10 ns edges, in both gain modes | `standby_ua idd_1us_ua idd_5us_ua idd_20us_ua wake_us` and the settled branch currents, the same with the prefix `lowgain_`, and `standby_worst_ua wake_worst_us` |
| `package` | the IP in its package, every pin on a bondwire (`benches/package_model.spice`, shared with `kick`; parameter `lwire`, 1 nH, each ground pin half of it) with the 50 ohm ports and the supply on the board, and `rsubstrate` (20 ohm) between `vsslna` and `vss`, three-port S-parameters from 0.1 to 20 GHz in 10 MHz steps, in high gain and then in low gain | `reflection_max reflection_ghz mu_min mu_ghz sds21_db s11_max_db`, the same with the prefix `lowgain_`, and `reflection_worst mu_worst` (the worse of both modes) |
| `esd` | transient with the IP unpowered: a 2 kV human-body-model strike (100 pF through 1.5 kohm, 10 ns rise) into `rfin`, positive and then negative, 500 ns each, with the pad ring's rail clamp as 1 ohm from `vddlna` to `vsslna` (the tester's ground) and 20 ohm of substrate to `vss`, every other pin open | `vgs_peak_v` (M1's gate to source, the worse polarity), and for each strike with the prefix `positive_` or `negative_`: `vgs_peak_v vgd_peak_v pad_peak_v vddlna_peak_v clamp_peak_a strike_peak_a` |
| `overdrive` | a 5.2 GHz tone behind 50 ohm that rises over four periods, +10 dBm available in standby (`iref` stopped), then 0 dBm in high gain, 10 ns each | for each run with the prefix `standby_` or `highgain_`: `vgs_peak_v vgd_peak_v m1_peak_v` (M1's gate against its source and its drain, and the worse of both), `m2_vds_peak_v drain_peak_v`, and `idd_ma`, the supply current over the last 20 periods |
| `kick` | outside CI (`package/package.toml`): the same package from power-up, kicked at 600 ns by a 1 mV, 20 ps pulse behind the 50 ohm source, 40 ns, in both modes | `early_pp_mv late_pp_mv` (differential output 1 to 5 ns after the kick and over the last 4 ns), `decay_db ring_ghz`, the same with the prefix `lowgain_`, and `decay_worst_db` |
| `mixer` | the mixer alone (`signoff/geobal_rx.toml`): its RF ports driven in antiphase from two 50 ohm sources with tones at LO + 162.5 MHz and LO - 325 MHz, the LO from four 25 ps pulse sources behind 100 ohm, 0.3 pF on each baseband pin, 2 ns settling and 32 LO periods, charge tolerance 1e-15 C | `gain_i_db gain_q_db gain_min_db gain_max_db`, the same of the lower tone with the prefix `lsb_`, `sideband_db`, `iq_gain_error_db iq_phase_error_deg` (and `lsb_`), `match_p_db match_m_db match_db`, `lo_feedthrough_p_ua lo_feedthrough_m_ua lo_feedthrough_ua`, `lo_current_ma`, and `lo_pin_ff` (Im(Y)/omega of `loi` at 5.2 GHz) |
| `rx` | the whole receiver (`signoff/geobal_rx.toml`): a -40 dBm tone at LO + 162.5 MHz behind 50 ohm, the same LO and loads, 32 LO periods, then `.noise` into the mixer with the LO frozen at 5.2 GHz and its harmonics | `gain_i_db gain_q_db gain_min_db iq_phase_deg`, `idd_ma` and the current of each domain, `lo_rfin_dbm`, `nf_frozen_db`, and `nf_estimate_db` (the noise folded by the odd LO harmonics, an estimate) |
| `balun` | the balun alone at 5.2 GHz, `vbin` driven through the LNA's output network (`signoff/balun.toml`) | `phase_error_deg imbalance_db` |
| `levels` | the bias block alone from power-up (`signoff/bias.toml`) | `idd_ma vb_v vbal_v` |
| `decap` | the decoupling cell alone at 0.9 GHz, `vdd` driven at the corner's supply (`signoff/decap.toml`) | `decap_resistance_ohm` (Re(Z)) and `decap_capacitance_pf` (-1/(omega Im Z)) |
| `outcouple` | the output coupling alone, each plate driven at 5.2 GHz with both outputs on AC ground, and 0.1 V on each output (`signoff/outcouple.toml`) | `cs_p_ff cs_m_ff rbleed_p_ohm rbleed_m_ohm` |
| `model_gain` | command: the LNA into the balun, the LNA's drain admittance, the balun driven through it, the model at small signal, and the whole circuit's S-parameters, each in both modes | the model's `sds21_db imbalance_db phase_error_deg`, its parameters `model_*`, `block_sum_error_db`, the same with the prefix `lowgain_`, and `band_error_db` (the worse of `high_band_error_db` and `lowgain_band_error_db`) with `band_worst_ghz` |
| `model` | command: the same, the harmonic deck (high gain: -40 to -28 dBm in 3 dB steps for the fit, then on to -10 dBm for the 1 dB point; low gain: -28 to -16 dBm for the fit, then -10 to 0 dBm for the 1 dB point) and its fits, and the model with two tones at 5.18 and 5.22 GHz in both modes | `iip3_dbm`, `gain_error_db`, `band_error_db`, `harmonic_iip3_dbm`, `cubic_spread_db`, `harmonic_limit_dbm`, `vbin_iip3_dbm` (from `vbin`, the source of MB2, so it holds MB2's own input nonlinearity beside the LNA's), the fit's figures, and `lowgain_iip3_dbm lowgain_gain_error_db lowgain_compression_db lowgain_limit_dbm lowgain_vbin_iip3_dbm` |

The rppd bias resistors do contribute noise in `.noise`, as a run at typ that printed the contribution of each device showed. The benches write raw data into their run folder, and the scripts in `measure/` turn it into figures. Every gain is referred to the EMF of the 50 ohm source. The mixed-mode figures reorder the ports to `outp`, `outm`, `rfin` before the conversion, because scikit-rf pairs the first two ports. The phase error is the angle of -S21/S31, wrapped into (-180, 180]. `s11_min_ghz` is the frequency of the least S11 from 4 to 7 GHz, and `mu_low` is mu at 0.1 GHz. The cubic term is fitted to the complex gain against the square of the source amplitude, so its quadrature part counts in IIP3 as well as the part that compression shows.

## Logic

The IP holds no logic. The gain step is set by the `lowgain` input from the radio's automatic gain control, through two inverters of the `lna` core, so the project has no SystemVerilog, no OpenROAD flow and no logic fault.
