# dom_ao22_x1

`dom_ao22_x1` is a footed domino AND-OR gate, Y = CLK & (A1 & A2 | B1 & B2). Two series pairs stand in parallel between `dyn` and `n1` above one foot, with `A1` and `B1` next to `dyn`, so those two are meant for the latest-arriving inputs. Either pair high while `CLK` is high discharges `dyn` and makes `Y` rise. As for every domino gate, inputs must be monotonic while `CLK` is high.

## Pins

| Pin | Direction | Access column (x) | Landings (tracks) |
|---|---|---|---|
| `CLK` | input, clock | 3.60 um | 4 and 5 |
| `A1` | input | 2.16 um | 4 and 5 |
| `A2` | input | 2.64 um | 4 and 5 |
| `B1` | input | 1.68 um | 4 and 5 |
| `B2` | input | 1.20 um | 4 and 5 |
| `Y` | output | 4.08 um | 4 to 6 |

The cell is 9 sites wide (4.32 by 3.36 um, 14.515 um2), under the locked bound of 16.3296 um2 (10 sites).

## Devices

| Instance | Gate | Drain | Source | W / L (um) |
|---|---|---|---|---|
| `Xpre` | `CLK` | `dyn` | `VDD` | 1.02 / 0.13 |
| `Xkeep` | `kg` | `dyn` | `VDD` | 0.3 / 0.83 |
| `Xa1` | `A1` | `dyn` | `na` | 1.04 / 0.13 |
| `Xa2` | `A2` | `na` | `n1` | 1.04 / 0.13 |
| `Xb1` | `B1` | `dyn` | `nb` | 1.04 / 0.13 |
| `Xb2` | `B2` | `nb` | `n1` | 1.04 / 0.13 |
| `Xfoot` | `CLK` | `n1` | `VSS` | 1.04 / 0.13 |
| `Xfbp` | `dyn` | `kg` | `VDD` | 0.3 / 0.13 |
| `Xfbn` | `dyn` | `kg` | `VSS` | 0.3 / 0.13 |
| `Xoutp` | `dyn` | `Y` | `VDD` | 1.12 / 0.13 |
| `Xoutn` | `dyn` | `Y` | `VSS` | 0.68 / 0.13 |

The devices keep the sizes of `dom_or2_x1`.

## Layout

The stack is one strip across the NMOS band. From left to right it holds `n1`, `B2`, `nb`, `B1`, `dyn`, `A1`, `na`, `A2`, `n1`, foot, `VSS`, output NMOS and `Y`. `A1` and `B1` share the one `dyn` drain, and `na` and `nb` are 0.18 um of uncontacted diffusion between the series gates. The foot shares its `VSS` contact with the output NMOS, and the two `n1` diffusions are joined by a Metal1 strap along the bottom contact row. `dyn` leaves its drain on the top contact row, to the left for the feedback gate contact and to the right for the output gate contact, and it rises to the precharge drain between the `A2` and `CLK` pins. The feedback inverter stands on its side at the left edge, and the PMOS band is that of `dom_or4_x1`. The gates of `B2`, `B1` and `A1` are contacted in an upper row and `A2` in a lower one, so that each contact sits under its own pin, and the `n1` diffusion next to the foot is 0.75 um wide to line the four input contacts up with the pin columns. The `A1` and `B1` pins end 0.34 um above the `dyn` wire.

Eight sites cannot hold this netlist: the stack and output strip alone is 2.96 um long, and with the feedback inverter on its side (0.84 um) and the side spaces it needs 3.905 um against 3.84 um.

## Measured

The figures below come from the `kit` and `sharing` benches of `signoff run signoff/isdor.toml` on the extracted netlists, as `make test` runs it on the commit that holds this page, and `tests/pages.test` holds each to that run's logs. The `kit` bench drives `A1` with `A2` high and `B1` and `B2` low. The kit has no AO22 of positive sense, so the comparison is with `sg13g2_a22oi_1` followed by `sg13g2_inv_1`, driven the same way, on one supply and loaded with four such pairs.

| Figure | tt | ss | Source |
|---|---|---|---|
| Evaluate delay, FO4 (`A1` rising to `Y` rising) | 93.3 ps | 151.6 ps | `kit.dom_ao22_x1_delay_ps` |
| `sg13g2_a22oi_1` and `sg13g2_inv_1`, worse edge, FO4 | 122.5 ps | 196.6 ps | `kit.sg13g2_a22oi_1_inv_delay_ps` |
| Delay ratio (limit 0.85, aim 0.65) | 0.762 | 0.771 | `kit.dom_ao22_x1_delay_ratio` |
| Energy per output rise and fall | 38.3 fJ | 30.3 fJ | `kit.dom_ao22_x1_energy_fj` |
| `sg13g2_a22oi_1` and `sg13g2_inv_1`, energy per output rise and fall | 41.6 fJ | 33.1 fJ | `kit.sg13g2_a22oi_1_inv_energy_fj` |
| Next gate's `Y` in the sharing event, share of supply (limit 0.1) | 0.0040 | 0.0044 | `sharing.dom_ao22_x1_next_y_frac` |
| Lowest `dyn` in the sharing event, share of supply | 0.992 | 0.991 | `sharing.dom_ao22_x1_dyn_min_frac` |
| `na` just before `A1` and `B1` rise, share of supply | -0.177 | -0.170 | `sharing.dom_ao22_x1_na_frac` |
| `nb` just before `A1` and `B1` rise, share of supply | -0.177 | -0.170 | `sharing.dom_ao22_x1_nb_frac` |

The delay meets the limit and misses the aim. The energy is below that of the kit pair, whose inverter adds a stage. In the sharing event the first cycle evaluates with `A2` and `B2` high and `A1` and `B1` low, which discharges `na`, `nb` and `n1`. `A2` and `B2` fall in the precharge and cut both branches, which couples `na` and `nb` below `VSS`, and `A1` and `B1` rise together in the middle of the second cycle. `dyn` hardly moves. We have not separated the two effects, but the likely reason is that the two gates that rise together couple charge onto `dyn` through their overlap, which makes up for most of what the two short inner nodes take from it. In `dom_and3_x1`, where `A` alone rises, `dyn` dips by about a tenth of the supply.

## Upset study

From the `upset` bench of the same run, on the extracted netlist, for the drawn keeper and for twice its width at the same length. The study strikes `kg` with `A1` at the noise voltage, `A2` high, and `B1` and `B2` low.

| Node (fC) | State | tt, drawn | tt, doubled | ss, drawn | ss, doubled | Source |
|---|---|---|---|---|---|---|
| `dyn` | precharge hold | 54.1 | 57.8 | 35.9 | 38.4 | `upset.dom_ao22_x1_drawn_dyn_precharge_fc` `upset.dom_ao22_x1_keeper2_dyn_precharge_fc` |
| `dyn` | evaluate hold | 9.45 | 13.5 | 7.53 | 10.6 | `upset.dom_ao22_x1_drawn_dyn_evaluate_hold_fc` `upset.dom_ao22_x1_keeper2_dyn_evaluate_hold_fc` |
| `dyn` | evaluate on | 43.8 | 43.9 | 28.3 | 28.6 | `upset.dom_ao22_x1_drawn_dyn_evaluate_on_fc` `upset.dom_ao22_x1_keeper2_dyn_evaluate_on_fc` |
| `Y` | precharge hold | 56.3 | 56.3 | 33.7 | 33.6 | `upset.dom_ao22_x1_drawn_y_precharge_fc` `upset.dom_ao22_x1_keeper2_y_precharge_fc` |
| `Y` | evaluate hold | 61.3 | 60.2 | 36.5 | 35.8 | `upset.dom_ao22_x1_drawn_y_evaluate_hold_fc` `upset.dom_ao22_x1_keeper2_y_evaluate_hold_fc` |
| `Y` | evaluate on | 49.6 | 49.6 | 31.9 | 31.9 | `upset.dom_ao22_x1_drawn_y_evaluate_on_fc` `upset.dom_ao22_x1_keeper2_y_evaluate_on_fc` |
| `kg` | evaluate hold, `A1` at the noise voltage | 32.3 | 134 | 22.1 | 159 | `upset.dom_ao22_x1_drawn_kg_noise_fc` `upset.dom_ao22_x1_keeper2_kg_noise_fc` |

`kg` survives the largest charge of the search in the other states.

| Row | tt | ss | Source |
|---|---|---|---|
| `dom_ao22_x1_dyn_qcrit_vs_kit` | 0.181 | 0.225 | `upset.dom_ao22_x1_dyn_qcrit_ratio` |
| `dom_ao22_x1_y_qcrit_vs_kit` | 0.949 | 0.953 | `upset.dom_ao22_x1_y_qcrit_ratio` |
| `dom_ao22_x1_kg_qcrit_vs_kit` | 0.617 | 0.660 | `upset.dom_ao22_x1_kg_qcrit_ratio` |

All three rows miss the target and stand in `signoff/pending`, for the causes of `dom_and2_x1`.

| Figure | tt, drawn | tt, doubled | ss, drawn | ss, doubled | Source |
|---|---|---|---|---|---|
| Evaluate delay, `A1` over 2.507 ns (20 % to 80 %) into four `A1` pins | 331.0 ps | 525.0 ps | 543.0 ps | 743.7 ps | `upset.dom_ao22_x1_drawn_evaluate_delay_ps` `upset.dom_ao22_x1_keeper2_evaluate_delay_ps` |
| Noise window on `A1` | 0.422 to 0.565 V | 0.422 to 0.630 V | 0.411 to 0.525 V | 0.411 to 0.591 V | `upset.dom_ao22_x1_drawn_window_low_v` `upset.dom_ao22_x1_drawn_window_high_v` `upset.dom_ao22_x1_keeper2_window_low_v` `upset.dom_ao22_x1_keeper2_window_high_v` |

| Layout figure | tt | ss | Source |
|---|---|---|---|
| Wiring capacitance on `dyn` in the extracted netlist | 1.93 fF | 1.93 fF | `upset.dom_ao22_x1_dyn_wiring_ff` |
| Drain diffusions, `dyn` to `Y` | 0.64 um | 0.64 um | `upset.dom_ao22_x1_dyn_y_spacing_um` |
| Drain diffusions, `dyn` to `kg` | 1.07 um | 1.07 um | `upset.dom_ao22_x1_dyn_kg_spacing_um` |
| Drain diffusions, `Y` to `kg` | 3.28 um | 3.28 um | `upset.dom_ao22_x1_y_kg_spacing_um` |

## Liberty

The Liberty model is a latch open while `CLK` is high, with `data_in : "A1 & A2 | B1 & B2"`, as for the other domino gates (see the page of `dom_and2_x1`). Each input's delay arc and constraints are measured with its partner high and, of the other branch, the input next to `dyn` high and the other low, because that input hangs its branch's inner node on `dyn` and gives the slowest side state, which the sign-off `arcs` check looks for. The `CLK` to `Y` tables are those of the slower branch, each evaluated with the other branch's `dyn`-side input high.
