# dom_or4_x1

`dom_or4_x1` is a footed domino OR gate, Y = CLK & (A | B | C | D). It is drawn on the skeleton of `dom_or2_x1`, with four inputs in parallel from `dyn` to `n1` above one foot. Any input high while `CLK` is high discharges `dyn` and makes `Y` rise. As for every domino gate, inputs must be monotonic while `CLK` is high.

## Pins

| Pin | Direction | Access column (x) | Landings (tracks) |
|---|---|---|---|
| `CLK` | input, clock | 3.60 um | 4 and 5 |
| `A` | input | 2.64 um | 4 and 5 |
| `B` | input | 2.16 um | 4 and 5 |
| `C` | input | 1.68 um | 4 and 5 |
| `D` | input | 1.20 um | 4 and 5 |
| `Y` | output | 4.08 um | 4 to 6 |

The cell is 9 sites wide (4.32 by 3.36 um, 14.515 um2), the area of `sg13g2_or4_1` and the locked goal.

## Devices

| Instance | Gate | Drain | Source | W / L (um) |
|---|---|---|---|---|
| `Xpre` | `CLK` | `dyn` | `VDD` | 1.02 / 0.13 |
| `Xkeep` | `kg` | `dyn` | `VDD` | 0.3 / 0.83 |
| `Xa` | `A` | `dyn` | `n1` | 1.04 / 0.13 |
| `Xb` | `B` | `dyn` | `n1` | 1.04 / 0.13 |
| `Xc` | `C` | `dyn` | `n1` | 1.04 / 0.13 |
| `Xd` | `D` | `dyn` | `n1` | 1.04 / 0.13 |
| `Xfoot` | `CLK` | `n1` | `VSS` | 1.04 / 0.13 |
| `Xfbp` | `dyn` | `kg` | `VDD` | 0.3 / 0.13 |
| `Xfbn` | `dyn` | `kg` | `VSS` | 0.3 / 0.13 |
| `Xoutp` | `dyn` | `Y` | `VDD` | 1.12 / 0.13 |
| `Xoutn` | `dyn` | `Y` | `VSS` | 0.68 / 0.13 |

## Layout

The stack is one strip across the NMOS band, with `n1`, `D`, `dyn`, `C`, `n1`, `B`, `dyn`, `A`, `n1`, foot, `VSS`, output NMOS and `Y` from left to right. Each `dyn` drain is shared by two inputs, and the foot shares its `VSS` contact with the output NMOS. The three `n1` diffusions are joined by a Metal1 strap along the bottom contact row. `dyn` runs along the top contact row, from the feedback gate contact at the left end to the output gate contact at the right end. The output gate contact fits there because the `VSS` diffusion steps down to the height of the output NMOS.

The feedback inverter is turned on its side. Its NMOS and PMOS each stand in a 0.3 um column at the left edge, and one poly line down the side of the cell joins their gates. `kg` runs from their drains across the PMOS band to the keeper's gate contact. The PMOS band holds the keeper, the precharge device and the output PMOS in one strip, with the precharge device on the foot's `CLK` column and the output PMOS on the output NMOS's column, sharing one `VDD` contact. `dyn` rises to the precharge drain between the `A` and `CLK` pins. The input gate contacts sit in one row between the bands, each under its own pin, and `CLK` is contacted to the right of its column, above the output gate contact.

A first count with the contacted strip and the inverter block of `dom_or2_x1` came out about 0.2 um wider than 9 sites. Turning the feedback inverter on its side and sharing `VSS` between the foot and the output NMOS recover it. The NMOS band has no slack left at the minimum rules: the strip ends 0.105 um from the right side, and the feedback column is held by its poly end 0.09 um from the left side.

## Sizing

The devices keep the sizes of `dom_or2_x1`, which the upset study confirmed on this cell's own extracted netlist with `tclsh upset/sizing.tcl dom_or4_x1 CORNER FOLDER` (B, C and D low in the FO4 stage), in the change that added the cell. Critical charges are in fC, tt / ss, against the target of 52.3 and 33.5 fC, and the delay ratio is against `sg13g2_or4_1` (limit 0.65).

| Sizing (um) | `Y` precharge | `Y` evaluate hold | `Y` evaluate on | `dyn` precharge | `dyn` evaluate on | Delay ratio |
|---|---|---|---|---|---|---|
| drawn: output NMOS 0.68, precharge 1.02 | 56.7 / 34.1 | 61.1 / 36.5 | 49.6 / 32.0 | 56.1 / 37.9 | 60.6 / 39.0 | 0.427 / 0.437 |
| output NMOS 0.64 | 53.7 / 32.3 | 57.8 / 34.5 | 49.6 / 32.0 | 55.9 / 37.7 | 60.9 / 39.1 | 0.425 / 0.434 |
| precharge 0.96 | 56.7 / 34.1 | 61.1 / 36.5 | 49.6 / 32.0 | 53.7 / 36.3 | 60.6 / 38.9 | 0.426 / 0.436 |
| precharge 0.90 | 56.9 / 34.2 | 61.1 / 36.5 | 49.6 / 32.0 | 51.1 / 34.8 | 60.6 / 38.9 | 0.426 / 0.435 |

The output NMOS of 0.68 um is the least that keeps `Y` in precharge at the target at ss. `dyn` in precharge would allow a precharge device of 0.96 um, which gains 0.2 ps, so the skeleton's 1.02 um is kept. With one input and the foot in series, `dyn` in evaluate on reaches the target. `Y` in evaluate on stays short, held by the output PMOS as in every gate of this skeleton.

## Measured

The figures below come from the `kit` bench of `signoff run signoff/isdor.toml` on the extracted netlists, as `make test` runs it on the commit that holds this page, and `tests/pages.test` holds each to that run's log. The bench drives `A` with `B`, `C` and `D` low, and the kit cell's `A` likewise.

| Figure | tt | ss | Source |
|---|---|---|---|
| Evaluate delay, FO4 (`A` rising to `Y` rising) | 86.5 ps | 140.3 ps | `kit.dom_or4_x1_delay_ps` |
| `sg13g2_or4_1`, worse edge, FO4 | 201.9 ps | 320.6 ps | `kit.sg13g2_or4_1_delay_ps` |
| Delay ratio (limit 0.65, aim 0.5) | 0.428 | 0.438 | `kit.dom_or4_x1_delay_ratio` |
| Energy per output rise and fall | 42.5 fJ | 33.9 fJ | `kit.dom_or4_x1_energy_fj` |
| `sg13g2_or4_1`, energy per output rise and fall | 34.3 fJ | 27.2 fJ | `kit.sg13g2_or4_1_energy_fj` |

The evaluate delay meets both the limit and the aim with room to spare, because the kit's OR4 pulls its internal node up through four PMOS in series. `dyn` carries four drains and the wiring that joins them, which gives `dyn` more wiring capacitance than in `dom_or2_x1` (see the tables below and on its page), so the energy per cycle is higher than that of `dom_or2_x1`.

## Upset study

From the `upset` bench of the same run, on the extracted netlist, for the drawn keeper and for twice its width at the same length. The study strikes `kg` with `A` at the noise voltage and `B`, `C` and `D` low, since they are parallel branches.

| Node (fC) | State | tt, drawn | tt, doubled | ss, drawn | ss, doubled | Source |
|---|---|---|---|---|---|---|
| `dyn` | precharge hold | 56.1 | 59.8 | 37.9 | 40.5 | `upset.dom_or4_x1_drawn_dyn_precharge_fc` `upset.dom_or4_x1_keeper2_dyn_precharge_fc` |
| `dyn` | evaluate hold | 10.6 | 14.8 | 8.61 | 11.8 | `upset.dom_or4_x1_drawn_dyn_evaluate_hold_fc` `upset.dom_or4_x1_keeper2_dyn_evaluate_hold_fc` |
| `dyn` | evaluate on | 60.6 | 60.9 | 39.0 | 39.1 | `upset.dom_or4_x1_drawn_dyn_evaluate_on_fc` `upset.dom_or4_x1_keeper2_dyn_evaluate_on_fc` |
| `Y` | precharge hold | 56.7 | 56.7 | 34.1 | 34.1 | `upset.dom_or4_x1_drawn_y_precharge_fc` `upset.dom_or4_x1_keeper2_y_precharge_fc` |
| `Y` | evaluate hold | 61.1 | 60.4 | 36.5 | 35.9 | `upset.dom_or4_x1_drawn_y_evaluate_hold_fc` `upset.dom_or4_x1_keeper2_y_evaluate_hold_fc` |
| `Y` | evaluate on | 49.6 | 49.6 | 32.0 | 32.0 | `upset.dom_or4_x1_drawn_y_evaluate_on_fc` `upset.dom_or4_x1_keeper2_y_evaluate_on_fc` |

| `kg`, drawn keeper (fC) | tt | ss | Source |
|---|---|---|---|
| evaluate hold, `A` at the noise voltage | 34.4 | 25.7 | `upset.dom_or4_x1_drawn_kg_noise_fc` |

`kg` survives the largest charge of the search in the other states. With the doubled keeper, the `kg` strike with noise on `A` passes the target at both corners, and at ss it survives the largest charge of the search, which the study reports as "> 200".

| Row | tt | ss | Source |
|---|---|---|---|
| `dom_or4_x1_dyn_qcrit_vs_kit` | 0.203 | 0.257 | `upset.dom_or4_x1_dyn_qcrit_ratio` |
| `dom_or4_x1_y_qcrit_vs_kit` | 0.949 | 0.956 | `upset.dom_or4_x1_y_qcrit_ratio` |
| `dom_or4_x1_kg_qcrit_vs_kit` | 0.657 | 0.768 | `upset.dom_or4_x1_kg_qcrit_ratio` |

All three rows miss the target and stand in `signoff/pending`, for the causes of `dom_or2_x1`.

| Figure | tt, drawn | tt, doubled | ss, drawn | ss, doubled | Source |
|---|---|---|---|---|---|
| Evaluate delay, `A` over 2.507 ns (20 % to 80 %) into four `A` pins | 320.6 ps | 477.2 ps | 538.8 ps | 697.9 ps | `upset.dom_or4_x1_drawn_evaluate_delay_ps` `upset.dom_or4_x1_keeper2_evaluate_delay_ps` |
| Noise window on `A` | 0.431 to 0.558 V | 0.431 to 0.616 V | 0.422 to 0.521 V | 0.422 to 0.576 V | `upset.dom_or4_x1_drawn_window_low_v` `upset.dom_or4_x1_drawn_window_high_v` `upset.dom_or4_x1_keeper2_window_low_v` `upset.dom_or4_x1_keeper2_window_high_v` |

| Layout figure | tt | ss | Source |
|---|---|---|---|
| Wiring capacitance on `dyn` in the extracted netlist | 2.22 fF | 2.22 fF | `upset.dom_or4_x1_dyn_wiring_ff` |
| Drain diffusions, `dyn` to `Y` | 0.64 um | 0.64 um | `upset.dom_or4_x1_dyn_y_spacing_um` |
| Drain diffusions, `dyn` to `kg` | 0.73 um | 0.73 um | `upset.dom_or4_x1_dyn_kg_spacing_um` |
| Drain diffusions, `Y` to `kg` | 3.28 um | 3.28 um | `upset.dom_or4_x1_y_kg_spacing_um` |

The `dyn` and `Y` drains are closer than in the other gates, because the output NMOS shares the strip of the stack, so one strike between them can charge both. The feedback inverter at the left edge puts `kg` far from `Y`.

## Liberty

The Liberty model is that of `dom_or2_x1`, a latch open while `CLK` is high, with `data_in : "A | B | C | D"`. The `CLK` to `Y` tables are those of the slowest of the four single-input states, and each input's delay arc and constraints are measured with the other three inputs low.
