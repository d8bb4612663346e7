# Geobal

Geobal is a 5.2 GHz low-noise amplifier with an integrated active balun, for the Wi-Fi receiver of a wireless microcontroller. It is built in IHP SG13G2 with sg13_lv MOS devices on a 1.2 V supply. A single-ended 50 ohm antenna signal enters at `rfin`, and a balanced pair leaves at `outp` and `outm` to drive a differential mixer.

A cascode common-source LNA with inductive source degeneration is matched to 50 ohm at its input. Its output drives a common-source/common-gate active balun. The common-gate device MB2 takes the signal on its source, and the common-source device MB1 takes it on its gate, so the two drain currents are in antiphase. Their balance rests on equal branch transconductances, a solid AC ground on the gate of MB2, and one bias line for both gates. Each drain has an L-section into its 50 ohm load. A current-mirror bias network is fed by a 50 uA reference from the bench.

```
                 Lg                                         Lbp, Cbop
   rfin o-----/\/\/----+--------+      Cc   vbin    +--- MB1 (CS) ---- outmatch ----o outp
                       |  lna   |------||----+------|
                  Ls --| M1, M2 |            |      +--- MB2 (CG) ---- outmatch ----o outm
                  Ld --|        |           Lt               Cg                Lbm, Cbom
                       +--------+            |
                           ^ vb             vss             ^ vbal
                           |                                |
   iref o--------------- bias ------------------------------+
```

## Results

Every figure below comes from the schematic (transistors with the kit's models, estimated wire loads, inductors as lumped Q = 10 models), in the run `signoff run signoff/geobal.toml` of 2026-12-23. No layout is drawn yet, so no figure is from an extracted netlist, and the model rows are not measured.

| Figure | Limit | typ | Worst corner | Where |
|---|---|---|---|---|
| Sds21 at 5.2 GHz | at least 9 dB | 16.55 dB | 13.77 dB | slow_hot |
| Noise figure at 5.2 GHz | at most 5.0 dB | 2.02 dB | 2.62 dB | slow_hot |
| S11, 5.15 to 5.35 GHz | at most -8 dB | -17.7 dB | -15.8 dB | slow_hot |
| Imbalance, 3 sigma of 40 samples | within 1.0 dB | | -0.18 to 0.20 dB | slow_cold |
| Phase error, 3 sigma of 40 samples | within 6 deg | | -0.45 to 0.08 deg | slow_cold |
| Mu, 0.1 to 20 GHz | above 1 | 1.00006 | 1.00005 | fast_cold |
| Scs21, 0.1 to 20 GHz | below 0 dB | -15.7 dB | -15.3 dB | fast_cold |
| Supply current, `iref` included | at most 11 mA | 6.11 mA | | typ only |
| Transient gain of a -40 dBm tone | at least 9 dB | 16.54 dB | 13.76 dB | slow_hot |
| IIP3 | at least -15 dBm, model | not measured | | model not built |
| Model against transistors | at most 0.5 dB | not measured | | model not built |

The bias network is fed from `iref` and holds no self-biased loop, so it needs no start-up circuit. The `supply` and `bias` benches start from power-up with the supply and the reference ramping together. The transient gain at typ is within 0.01 dB of Sds21, as it must be, since both are referred to the available power of the source. Mu is least at 0.1 GHz, where it tends to 1/abs(S22) of the nearly lossless output L-sections, so it is printed with six significant digits.

### Balance and bias with no mismatch

The balance of the balun with no mismatch, from the `sparam` runs of the same sign-off run, is:

| Corner | Imbalance | Phase error |
|---|---|---|
| typ | -0.147 dB | -0.35 deg |
| slow_hot | -0.142 dB | -1.33 deg |
| slow_cold | 0.014 dB | -0.18 deg |
| fast_cold | -0.144 dB | 0.36 deg |

Every current source keeps at least 0.1 V over its saturation voltage, a row of the project's own. The `bias` bench prints the margin of each source after power-up. At typ (`make typical`, 2026-12-23) they are:

| Device | Role | Margin |
|---|---|---|
| M1 | LNA input | 0.28 V |
| M2 | LNA cascode | 0.44 V |
| MB1 | balun, common source | 0.99 V |
| MB2 | balun, common gate | 0.99 V |
| MN1 | bias, NMOS mirror | 0.44 V |
| MP1 | bias, source into `vbal` | 0.49 V |
| MP2 | bias, source into `vb` | 0.33 V |

The least margin over the corners is 0.149 V, on M1 at slow_cold.

The fitted IIP3 of the transistors (harmonic bench, complex cubic term) lies between -4.4 dBm (fast_cold) and -0.7 dBm (slow_hot). It is a stretch row of the project, because the specification judges IIP3 on the model. At slow_hot the cubic term lies at 66 degrees, so its real part alone, which is all that compression shows, would read IIP3 3.9 dB high. The spread of the fit over any three of the five levels is at most 0.61 dB.

The curves below come from the typical runs of `make typical`, drawn by `make plots` (`scripts/plot_typical.py`).

![Sds21, Scs21, S11, noise figure, balance and mu at typ](doc/typical.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| `rfin` | input | single-ended RF input, 50 ohm, AC coupled inside |
| `outp` | output | in-phase output (common-source branch), into 50 ohm, AC coupled |
| `outm` | output | antiphase output (common-gate branch), into 50 ohm, AC coupled |
| `iref` | input | 50 uA reference current, sunk by the IP |
| `vdd` | supply | 1.2 V, 1.08 V to 1.32 V |
| `vss` | ground | one ground for every block |

## Blocks

| Subcircuit | File | Ports |
|---|---|---|
| `lna` | `cells/lna.spice` | `in src drain vb vdd vss` |
| `balun` | `cells/balun.spice` | `in vbin dp dm vbal vss` |
| `bias` | `cells/bias.spice` | `iref vb vbal vdd vss` |
| `outmatch` | `cells/outmatch.spice` | `d out vdd`, with the shunt inductor and the series MIM as parameters |
| `ind_q10` | `cells/inductor.spice` | `a b`, parameter `l` |
| `geobal` | `cells/geobal.spice` | `rfin outp outm iref vdd vss` |

The top `geobal` holds the blocks, the inductors Lg, Ls, Ld and Lt, and the estimated wire loads of the runs to the inductors. The output inductors Lbp and Lbm sit in the two `outmatch` instances. The leaf blocks are the cells of the sign-off configuration, and the benches include the top.

## Running it

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages pinned in `requirements.txt`, and `signoff`, the sign-off command installed on this machine. Only a run whose last line is SIGNOFF PASS is signed off. The present verdict is SIGNOFF OPEN, with the open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | runs every bench at the typical corner on the schematic and prints the table of results |
| `make plots` | draws `doc/typical.png` from the runs of `make typical` |
| `make test` | installs the Python packages, runs the measurement tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

CI runs `.ci/run`, which calls `make test`. Run times are recorded in `doc/runtime.rst`, the design review in `doc/design_review.rst`, and each design failure met so far in `doc/notes/`.

## Benches

| Bench | Analysis | Figures |
|---|---|---|
| `sparam` | three-port S-parameters, 0.1 to 20 GHz | `sds21_db s11_max_db imbalance_db phase_error_deg mu_min scs21_max_db` |
| `noise` | `.noise` on the differential output, 4.2 to 6.2 GHz | `nf_db` at 5.2 GHz, source noise at 290 K |
| `tran` | -40 dBm tone at 5.2 GHz, 2 ns settling and 13 periods | `gain_db` |
| `harmonic` | the same tone at -40 to -28 dBm in 3 dB steps | gain and phase at each level, HD2, HD3, complex cubic term, `iip3_dbm`, `cubic_spread_db` |
| `supply` | transient from power-up, `iref` drawn from the supply | `idd_ma` |
| `bias` | transient from power-up | margin of each current source, `margin_v` |

The rppd bias resistors do contribute noise in `.noise`, as a run at typ that printed the contribution of each device showed. The benches write raw data into their run folder, and the scripts in `measure/` turn it into figures. Every gain is referred to the EMF of the 50 ohm source. The mixed-mode figures reorder the ports to `outp`, `outm`, `rfin` before the conversion, because scikit-rf pairs the first two ports. The phase error is the angle of -S21/S31, wrapped into (-180, 180]. The cubic term is fitted to the complex gain against the square of the source amplitude, so its quadrature part counts in IIP3 as well as the part that compression shows.
