# Geobal datasheet

Geobal is a 5.2 GHz low-noise amplifier with an integrated active balun, for the Wi-Fi receiver of a wireless microcontroller. It is built in IHP SG13G2 with sg13_lv MOS devices and runs from 1.2 V. You feed it the single-ended signal of a 50 ohm antenna at `rfin`, and it drives a differential mixer with a balanced pair at `outp` and `outm`.

A cascode common-source LNA with inductive source degeneration gives the 50 ohm input match and most of the gain. It drives a common-source/common-gate active balun, in which MB1 takes the signal on its gate and MB2 on its source, so the two drain currents are in antiphase. Each balun drain has an L-section into its 50 ohm load. A current-mirror network biases both stages from a reference current that you supply. Imbalance and phase error are not trimmed. A `lowgain` input steps the gain down by about 12 dB for strong signals, and stopping the reference current puts the IP in standby.

Every figure in this datasheet comes from one sign-off run, {{run}}, unless its caption says otherwise.

## Ports

| Port | Direction | Function |
|---|---|---|
| `rfin` | input | single-ended RF input, 50 ohm, AC coupled inside |
| `outp` | output | in-phase output of the common-source branch, AC coupled, into 50 ohm |
| `outm` | output | antiphase output of the common-gate branch, AC coupled, into 50 ohm |
| `iref` | input | 50 uA reference current, sunk by the IP, stopped for standby |
| `lowgain` | input | 1.2 V CMOS, high for the low-gain mode |
| `vdd` | supply | 1.2 V nominal, 1.08 to 1.32 V, for the balun, the output coupling and the bias |
| `vss` | ground | ground of the balun domain, and the reference of `iref` and `lowgain` |
| `vddlna` | supply | 1.2 V nominal, 1.08 to 1.32 V, for the LNA |
| `vsslna` | ground | ground of the LNA domain, joined to `vss` on the board only |

## Supply and reference current

Geobal runs from one supply of 1.2 V nominal, brought in on two pairs of pins: `vddlna` and `vsslna` for the LNA, its input network and its load `Ld`, and `vdd` and `vss` for the balun, its loads, the output coupling and the bias block. Feed `vdd` and `vddlna` from the same supply, and join `vss` and `vsslna` on the board's ground plane, not on the die. Each domain holds 20 pF of decoupling in series with 8 ohm. The section In a package gives the reasons and the bondwires that the package rows assume. Every row of the specification is taken at the die's own pins, with one source on both supply pins and both grounds on the testbench ground, so the supply current below is that of the whole IP. You must feed a 50 uA current into `iref` from a source referred to `vdd`. An NMOS and a PMOS mirror copy the reference into two diodes, one finger of M1 for the LNA gate line `vb` and four fingers of MB1 for both balun gates on `vbal`, and the LNA and balun currents follow those diodes. The supply current in the table below counts the reference current too.

The bias network has no self-biased loop, so it needs no start-up circuit. The supply and the reference may ramp up together. The testbenches that start from power-up ramp both from zero in 200 ns.

## Gain modes

| Mode | `lowgain` | What changes |
|---|---|---|
| high gain | low | nothing: every row of the specification is judged in this mode |
| low gain | high | the LNA sends three quarters of its signal current into `vddlna`, so the gain falls by about 12 dB while the current and the balun stay as they are, and the input match moves up by about 0.16 GHz |
| standby | either | `iref` stopped: every bias current falls away and only leakage remains after some tens of microseconds |

Drive `lowgain` from a 1.2 V CMOS output of the radio's gain control, referred to `vdd` and `vss`. It drives the gates of two small inverters and draws no static current. The testbenches drive it through 1 kohm with 1 ns edges. After an edge, M1's current and the share of it that reaches the load `Ld` both settle within 2 percent in the time of the row `step_settle`, and the step up is the slower edge. While the cascode lines cross, M1's current dips by about 10 percent and its drain `mid` falls, which the row `step_headroom` holds at 0.15 V or more. There is no clock or register inside the IP.

Use low gain when the input is stronger than high gain can carry. In high gain the gain rises slightly up to about -20 dBm and has fallen by 1 dB at an input of {{highgain_limit}}, from the harmonic testbench on the transistors of {{run}}. In low gain, a tone of -16 dBm keeps its gain within 1 dB of the small-signal gain at every corner (row `compression_lowgain`), and the gain has fallen by 1 dB at an input of {{lowgain_limit}}, from the harmonic testbench on the transistors of {{run}}. That level is the limit of the mode. A stronger signal needs attenuation ahead of the LNA, which Geobal does not hold. The noise figure rises in low gain, because the noise of the balun is referred to the input through 12 dB less gain.

The low-gain rows are the project's own: `gain_step`, `step_settle`, `step_headroom` and the rows whose names end in `_lowgain` in the table below. The least S11 lies about 0.16 GHz higher in low gain than in high gain, because the input sees the changed cascode load through the gate-drain capacitance of M1, and the worst in-band S11 of each mode is in the table of figures at each corner. The Verilog-A model has a second set of parameters for low gain, filled from the block testbenches run with `lowgain` high, and it changes set smoothly as the voltage on `lowgain` passes half the supply.

## Standby

Stop the current into `iref` to put Geobal in standby, and start it again to wake it. No other input is needed. The reference diodes drain their lines in weak inversion, so the supply current falls as a tail rather than at once. The table gives that tail after `iref` stops with a 10 ns edge, and the time after `iref` returns within which the LNA current and the three balun currents all stay within 1 percent of their final values. Each figure is the worse of the two gain modes, from bench `standby` of {{run}}. The rows `standby_current` (at most 1 uA at 50 us) and `wake` (at most 1 us) are the project's own.

The `standby_current` row is met at the four corners in the table. It fails at 85 C with typical and fast transistors, where leakage through the bias mirrors holds the supply current above 1 uA.

{{standby_tail}}

Allow for the tail if your system budgets the standby current over short idle periods. The wake-up is set by the gate of MB2, which charges behind `Cg`, and it sits well inside the receive-to-transmit turnaround of 802.11.

## In a package

The rows of the specification hold at the die's own pins. Bonded into a package, Geobal must also stay stable, because an oscillation cannot be trimmed away off chip. The package testbench puts every pin on a bondwire of 1 nH and 0.1 ohm, and each ground pin on two wires in parallel (0.5 nH and 0.05 ohm), with 20 ohm of substrate between `vsslna` and `vss`, the 50 ohm source and loads and an ideal supply on the board side. Its rows, the project's own, are `package_mu` (mu of `rfin` to the differential output above 1) and `package_reflection` (the largest of abs(S11), abs(S22) and abs(S33) below 1), from 0.1 to 20 GHz, each the worse of both gain modes, at every corner, in bench `package` of {{run}}. Both are least at 0.1 GHz, where the outputs' series capacitors reflect nearly all.

The LNA's input loop, its load and the current that M2D dumps in low gain return in the LNA domain, and the balun's output currents in the balun domain. With one supply pin and one ground pin those currents share a wire, and the packaged circuit oscillates near 5.3 GHz. Each domain's decoupling is damped, because 20 pF alone resonates with the 1.5 nH of its supply and ground wires near 1 GHz. With the damping resistor shorted, the reflection at `rfin` reaches about 1.05 near 1 GHz at every corner.

The same testbench was run outside the sign-off at fast_cold and slow_hot with every bondwire 30 percent shorter (0.7 nH) and 30 percent longer (1.3 nH), and with 5 ohm of substrate instead of 20 ohm (`make package` on the extracted cores in a clean clone of commit 6d90a3e, 2026-12-24, 05:31 to 05:43 UTC). The table gives the worst of both corners and both gain modes.

| Package | Largest reflection | Least mu | Sds21 at 5.2 GHz, high gain |
|---|---|---|---|
| 1 nH wires, 20 ohm substrate | 0.9928 | 1.0579 | 9.2 to 14.1 dB |
| 0.7 nH wires | 0.9928 | 1.0579 | 10.9 to 15.9 dB |
| 1.3 nH wires | 0.9927 | 1.0579 | 7.9 to 12.6 dB |
| 5 ohm substrate | 0.9928 | 1.0579 | 10.5 to 15.7 dB |

The largest reflection and the least mu lie at 0.1 GHz in every case and do not move with the wires. In the same run the package was powered up, and at 600 ns a pulse of 1 mV for 20 ps was applied behind the 50 ohm source. The differential output rang at 3.1 to 4.0 GHz and fell by 66 to 115 dB within 40 ns, in both gain modes at both corners, to below 1 nV, where the run's numerical floor lies. Nothing grew. A testbench from the operating point would not start in this package (the project's note on the package kick), so the kick testbench starts from power-up.

The gain and match in the package are printed only, since the board's matching network belongs to you. The bondwires pull the match and the output L-sections off the band, so Sds21 in the package at 5.2 GHz is {{package_gain}} in high gain.

### The package recipe

In the plain package the two wires on `vsslna` add 0.5 nH to `Ls`, which no board network can take back. Build the package as the table gives, and the gain, match and noise figure hold the specification's limits at every corner.

| Part | Recipe |
|---|---|
| `vsslna` and `vss` | each downbonded to the exposed paddle on its own downbonds, at most 0.15 nH for `vsslna` |
| Pin order | `vddlna`, `lowgain`, `rfin`, `iref`, `vdd`, with no ground wire in the row |
| `rfin` | a series board capacitor of 0.67 pF, 0402, with 0.4 nH of ESL and 0.2 ohm of ESR |
| `outp`, `outm` | kept on the die, where they feed the mixer |

The testbench `package_board` holds this recipe with 1 nH wires of 0.1 ohm, each coupled to its neighbours with k = 0.5. Its rows, the project's own, are `package_sds21` (at least 9 dB), `package_s11` (at most -8 dB in the band), `package_nf` (at most 5 dB) and the two stability rows of the plain package, judged at every corner in bench `package_board` of {{run}}. The table of rows gives their figures. The same testbench was run outside the sign-off at fast_cold and slow_hot with every wire 30 percent shorter and longer, with k = 0.3, and with the downbond at 0.3 nH (`make package` on the content of commit b85071c, 2026-12-24, 15:40 to 16:46 UTC). Every row held in every case, with Sds21 of at least 11.48 dB and S11 of at most -9.38 dB.

## Input pad and ESD

`rfin` is a pad with the kit's 2 kV ESD diodes, `diodevdd_2kv` to `vddlna` and `diodevss_2kv` from `vsslna`, and M1's gate behind `Cin` has a secondary clamp of two junctions to the same rails. Your chip's pad ring must provide the rail clamp between `vddlna` and `vsslna`, with at most about 1 ohm at 1.3 A. With that clamp, a 2 kV strike of the human-body model into the unpowered `rfin` raises M1's gate to 2.05 V against its source (positive strike) and 0.93 V (negative strike) at typ, from bench `esd` on commit 21dfea7, against the project's row of 2.5 V. The kit's diode models are not characterised at the strike's current of about 1.3 A. The pad and its diodes add about 0.12 pF to `rfin`, which the match includes.

Keep a strong tone away from `rfin` in standby. With +10 dBm at 5.2 GHz while `iref` is stopped, M1's gate reaches 2.76 V against its source at typ and 2.96 V at fast_cold, above the project's 2.5 V row, which stays open.

## Operating conditions

The figures hold over the process corners of the kit, a supply from 1.08 to 1.32 V and a temperature from -40 to 85 C, except the `standby_current` row (section Standby). The sign-off judges every row at the four corners below. The slow corners take the low supply and the fast corner the high one. The other crossings of process, supply, temperature and passives were run once outside the sign-off and are recorded in the project's document Crossings, where every row is met. That record was made before the cascode was split for the gain step, so it describes the earlier circuit, and it has not been run again on this one.

{{corners}}

Mismatch is simulated on 40 samples with fixed seeds at slow_cold and 1.08 V, where the balance rows are judged.

## Driving and loading

Drive `rfin` from a 50 ohm source. `rfin` needs no DC bias, because the input capacitor blocks DC inside the IP. The gate inductor `Lg` and the source inductor `Ls` set the input match, which is centred on 5.25 GHz.

Load `outp` and `outm` with 50 ohm each to ground, as the input of the mixer does. This is 100 ohm differential with the common mode terminated in 25 ohm, and every gain, the common-mode gain and the stability factor hold for that load. A load that leaves the common mode open is not covered. Each output has a series MIM capacitor and a 1.6 kohm rppd bleed resistor to `vss`, so it sits at 0 V DC.

Every gain is referred to the EMF of the 50 ohm source, so Sds21 is the transducer gain from the available input power to the power in the two loads. Sds21 is (S21 - S31)/sqrt(2) and Scs21 is (S21 + S31)/sqrt(2), with port 1 `rfin`, port 2 `outp` and port 3 `outm`. The imbalance is 20 log abs(S21/S31) and the phase error is the angle of -S21/S31, both signed. Mu is taken on the two-port of `rfin` and the differential output, with the common mode terminated.

In high gain, keep the input below the 1 dB point given under Gain modes. The harmonic testbench drives -40 to -10 dBm in high gain and -28 to 0 dBm in low gain, and fits the cubic term on the five lowest levels of each mode.

## Specification

The table gives every row of the Geobal specification and, marked "project", the rows that the project adds. Each row is judged at every corner, unless the specification names fewer, and the balance rows over the mismatch samples. Worst is the value closest to the limit, and Where names its corner. For the two balance rows, Worst gives the mean minus and plus three sigma of the samples, and Typical gives the figure at typ without mismatch. Status is the verdict of the sign-off run on that row. A stretch row is printed and gates nothing.

Source tells you what was simulated. "extraction" means the five drawn cores `lna`, `balun`, `bias`, `outcouple` and `decap` extracted with capacitance only, with the six inductors and the wire loads to them from their SPICE. "model" means the Verilog-A model of Geobal, compiled with OpenVAF, which takes its gain, balance and cubic term at each corner from testbenches of the extracted blocks. The model testbenches also run the harmonic testbench and the block testbenches on the transistors, and the rows taken from those come from the extraction. {{unmeasured}}

{{rows}}

The figures of the rows at each corner are:

{{corner_figures}}

## Curves

Each curve is drawn from the data files of the run named in its caption, with the same measurement code that gives the rows their figures.

![Sds21, Scs21 and S11 at every corner](datasheet_sparam.png)

Sds21, Scs21 and S11 from 0.1 to 20 GHz and from 4.2 to 6.2 GHz, at every corner. The grey band is 5.15 to 5.35 GHz, the black bar the S11 limit and the triangle the Sds21 limit. Bench `sparam` of {{run}}.

![Noise figure at every corner](datasheet_nf.png)

Noise figure from `.noise`, with the source noise at 290 K, at every corner. Bench `noise` of {{run}}.

![Imbalance and phase error at slow_cold](datasheet_balance.png)

Imbalance and phase error at slow_cold over the 40 mismatch samples (mean, mean and three sigma, least and most) and with no mismatch. The rows judge them at 5.2 GHz (grey line). Bench `sparam` of {{run}}.

![Stability factor mu at fast_cold](datasheet_mu.png)

Stability factor mu at fast_cold, the corner of highest gain, with the limit of 1. The least mu of every corner is in the table of figures at each corner. Bench `sparam` of {{run}}.

![Sds21 and S11 in both gain modes](datasheet_modes.png)

Sds21 and S11 from 4.2 to 6.2 GHz in high gain (solid) and low gain (dashed), at every corner. The grey band is 5.15 to 5.35 GHz and the black bar the S11 limit. Bench `sparam` of {{run}}.

![Gain step transient](datasheet_step.png)

The drive of `lowgain`, M1's current read in the loss resistor of `Ls` (solid) and the load current read in that of `Ld` (dashed), and the node `mid` between M1 and the cascode, as `lowgain` steps up at 50 ns and down at 400 ns, at every corner. Bench `step` of {{run}}.

![Standby tail and wake-up](datasheet_standby.png)

Supply current after `iref` stops (left, the black line at 1 uA and the grey one at 50 us), and the currents in `Ld`, `Lt`, `Lbp` and `Lbm` against their final values after `iref` returns (right, the black line at 1 us), in high gain at every corner. Bench `standby` of {{run}}.

![Gain compression and IM3 of the model](datasheet_model.png)

Output per tone, third-order product and gain change of the Verilog-A model against input power per tone, at typ and at the corner of least IIP3. `scripts/model_curves.py` rebuilds the model of each corner from the figures that the `model` bench of {{run}} printed, and runs it with two tones at 5.18 and 5.22 GHz. The grey band holds the single-tone levels of the harmonic fit, and the dotted lines carry the small-signal slopes of 1 and 3 up to the intercept. The gain rises slightly with level, because the fitted cubic term has a positive real part at every corner.

## Drawn cores

The cores of `lna`, `balun`, `bias`, `outcouple` and `decap` are drawn with the kit's PCells, each by its own script, and each is clean in DRC and LVS in its own sign-off configuration. The six inductors lie outside the cores.

| Core | Size | Contents |
|---|---|---|
| `lna` | 131.0 x 94.4 um | M1 as one rfnmos column, the cascode groups M2A, M2S and M2D stacked in a second column on one `mid` spine, `Cex` over the source bus, a short ground for `Ls` and the cascode decoupling, the two inverters with their 1 kohm rppd at the top of the tie ring, and the 3 pF plates of `casc_hi` and `casc_lo` above `Cdec` and `Cin` |
| `balun` | 119.3 x 132.8 um | MB1 and MB2 in one column of 32 single-finger cells (dummy, A, ABBA seven times, A, dummy) with equal drain trunks, and the two 5 pF plates of `Cg` |
| `bias` | 46.8 x 46.2 um | the PMOS mirror interdigitated about a common centre, the NMOS mirror in ABBA, the balun reference diode beside the `vbal` line, and the 0.74 Mohm standby bleed under the decoupling plates |
| `outcouple` | 45.1 x 30.9 um | the two series plates and the two 1.6 kohm bleed resistors as a mirrored pair, each plate fed from its side and each output on a Metal5 tab at the bottom edge |
| `decap` | 208.5 x 74.8 um | three 6.7 pF plates in a row, fed from a wide TopMetal1 strap, and the 8 ohm rppd (25 um wide) under the middle plate on a wide drop to the tie ring, one instance in each domain |

![lna core](layout_lna.png)

![balun core](layout_balun.png)

![bias core](layout_bias.png)

![outcouple core](layout_outcouple.png)

![decap core](layout_decap.png)

## S-parameter files

Touchstone files of the three-port (ports 1 `rfin`, 2 `outp`, 3 `outm`, 50 ohm, 0.1 to 20 GHz) are written for every corner and both gain modes by `make touchstone`. It reads the sign-off run in `build/signoff/geobal` (`TOUCHSTONE_RUN=FOLDER` for another run) and writes `build/touchstone/geobal_CORNER_highgain.s3p` and `geobal_CORNER_lowgain.s3p`, after checking each file against the run's Sds21, S11 and gain-step figures. The files come from the same extracted netlists as the rows above.

## What the figures do not cover

- The six inductors are not drawn. The inductors are lumped models with a Q of 10 at 5.2 GHz, set by a fixed series resistance, so their self-resonance, their coupling and any other Q are not simulated.
- The extraction gives capacitance only. Wire resistance, and the inductance of the ground returns of `Ls` and `Cg`, are not in any run.
- The wiring from the cores to the inductors is an estimated 20 fF load on each net.
- The testbenches of the specification join the ports directly to the 50 ohm source and loads. The plain package testbench adds bondwires with a fixed inductance and resistance and no mutual inductance between them. The recipe's testbench couples each wire to its neighbours but holds no board trace, and its downbonds are uncoupled.
- The substrate between the two grounds is a single resistor in the package testbench, because each core is extracted alone and no extraction holds that path.
- The reference current is an ideal source in every testbench, so its noise and its output resistance are not included.
- Some rows hold by construction and add no check of their own. `model_agreement`, `model_agreement_lowgain` and `block_sum` compare the model with the transistors at 5.2 GHz, where the LNA and balun gains are measured in place, so their product is Sds21 for any circuit. The model's own Sds21 row `model_sds21` holds it to the gain limit, and `model_band_agreement` compares it with the transistors at 5.15, 5.25 and 5.35 GHz, where nothing was fitted. `imbalance_lowgain` and `phase_error_lowgain` equal the high-gain rows on every sample, because the split of `outp` against `outm` is a ratio of two transfers from the one node `vbin`, which the mode does not change. `mu_lowgain` equals `mu`, because both are least at 0.1 GHz, where mu is 1/abs(S22) of the output network.
- The records of the crossings, of the schematic against the extraction, of the 300 mismatch samples and of the two-tone runs on the transistors describe the circuit with the input pad.
- The Verilog-A model holds no noise. The noise figure comes from `.noise` on the transistors alone.
- The input intercept of the specification is judged on the model with two tones. On the transistors it is fitted from a single-tone testbench, as a stretch row of the project. A two-tone run on the transistors takes about an hour, so it is not part of the sign-off. It was run once at typ and fast_cold at -40 dBm per tone (the project's document Two-tone intercept on the transistors), where the model's IIP3 lies 0.24 dB and 0.06 dB above it.
- Mismatch is simulated at slow_cold only. The sigma of 40 samples carries about 11 percent of error, and a run of 300 samples is recorded in the project's document Balance over 300 mismatch samples.
- The low-gain mode carries signals up to the limit given under Gain modes. Attenuation ahead of the LNA and the mixer are not part of Geobal yet.
- The harmonic levels run 4.5 ns each, so the slow shift of the bias lines by the rectified signal at high levels is not in the low-gain limit.
