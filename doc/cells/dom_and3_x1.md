# dom_and3_x1

`dom_and3_x1` is a footed domino AND gate, Y = CLK & A & B & C, with a stack of three NMOS above the foot. `A` sits next to `dyn` and is meant for the latest-arriving input. As for every domino gate, inputs must be monotonic while `CLK` is high.

## Pins

| Pin | Direction | Access column (x) | Landings (tracks) |
|---|---|---|---|
| `CLK` | input, clock | 2.64 um | 3 and 4 |
| `A` | input | 1.20 um | 3 and 4 |
| `B` | input | 1.68 um | 3 and 4 |
| `C` | input | 2.16 um | 3 and 4 |
| `Y` | output | 3.60 um | 2 to 6 |

The cell is 8 sites wide (3.84 by 3.36 um, 12.902 um2), one site more than the locked goal of 12.7008 um2, the area of `sg13g2_and3_1`. That goal stands in `signoff/pending` (see Layout).

## Devices

| Instance | Gate | Drain | Source | W / L (um) |
|---|---|---|---|---|
| `Xpre` | `CLK` | `dyn` | `VDD` | 1.02 / 0.13 |
| `Xkeep` | `kg` | `dyn` | `VDD` | 0.3 / 0.83 |
| `Xa` | `A` | `dyn` | `n1` | 1.04 / 0.13 |
| `Xb` | `B` | `n1` | `n2` | 1.04 / 0.13 |
| `Xc` | `C` | `n2` | `n3` | 1.04 / 0.13 |
| `Xfoot` | `CLK` | `n3` | `VSS` | 1.04 / 0.13 |
| `Xfbp` | `dyn` | `kg` | `VDD` | 0.3 / 0.13 |
| `Xfbn` | `dyn` | `kg` | `VSS` | 0.3 / 0.13 |
| `Xoutp` | `dyn` | `Y` | `VDD` | 1.12 / 0.13 |
| `Xoutn` | `dyn` | `Y` | `VSS` | 0.68 / 0.13 |

## Layout

The cell is one strip across the NMOS band, with `dyn`, `A`, `n1`, `B`, `n2`, `C`, `n3`, foot, `VSS`, output NMOS and `Y` from left to right. The feedback inverter is turned on its side in a 0.3 um column at the left edge, as in `dom_or4_x1`, and the foot shares its `VSS` contact with the output NMOS. The PMOS band holds the keeper, the precharge device and the output PMOS in one strip. The precharge device sits on the foot's poly, the output PMOS on the output NMOS's poly, and the keeper's `VDD` end is the feedback PMOS's own source. `n3` is 0.35 um rather than 0.18 um, because the contact of `C` must stand between the poly of `B` and the clock poly below the precharge drain. The contacts of `A` and `C` sit just above the stack and that of `B` one step higher, so all four input pins land on tracks 3 and 4. `dyn` rises beside the feedback column, runs over the keeper to the precharge drain and comes down to the output gates' contact, which sits above the output NMOS where the `VSS` diffusion steps down.

`dom_and2_x1` spends its 3.84 um as a stack block of 2.02 um, which the PMOS above it sets (precharge, `dyn` drain, the 0.83 um keeper gate and the keeper's own `VDD` contact), a 0.23 um split and an inverter block of 1.35 um. Seven sites for `dom_and3_x1` would need the arrangement above with `n3` at 0.18 um: its NMOS row is then 3.195 um, and the PMOS row has 0.435 um to spare, so the keeper's length is not what stops it. What stops it is the contact of `C`. The precharge drain covers `C` and `n3` from 2.04 um up, so the pad must sit in the gap between the bands, where it needs 0.18 um to the poly of `B` and to the clock poly. That widens `n3` to 0.35 um and the row to 3.365 um, 5 nm over 3.36 um, and the Metal1 of that arrangement leaves `CLK` no free pin column. A second try gave the precharge device a poly line of its own, rising from the foot's contact pad, so that the contact of `C` could rise above the bands with `n3` at 0.18 um. Diffusion, poly and contacts then fit 7 sites, but no legal Metal1 was found for `dyn`, `kg` and the four pins: two pins on adjacent columns leave 0.27 um between them where a wire needs 0.52 um, and the `dyn` contact in the NMOS band has no way out. The cell is therefore drawn on 8 sites.

## Sizing

The devices keep the sizes of `dom_and2_x1`, which the upset study confirmed on this cell's own extracted netlist with `tclsh upset/sizing.tcl dom_and3_x1 CORNER FOLDER` (B and C high in the FO4 stage), in the change that added the cell. The rule is that of `dom_and2_x1` (see its page), with the delay ratio against `sg13g2_and3_1` at or under its limit of 0.95. Critical charges are in fC, tt / ss, against the target of 52.3 and 33.5 fC.

| Sizing (um) | `Y` precharge | `Y` evaluate hold | `Y` evaluate on | `dyn` precharge | `dyn` evaluate on | Delay ratio |
|---|---|---|---|---|---|---|
| drawn: output NMOS 0.68, precharge 1.02 | 56.7 / 34.1 | 62.7 / 37.4 | 50.4 / 32.3 | 54.1 / 35.7 | 35.8 / 23.6 | 0.941 / 0.942 |
| output NMOS 0.64 | 53.7 / 32.3 | 59.1 / 35.4 | 50.2 / 32.2 | 53.9 / 35.5 | 35.9 / 23.7 | 0.935 / 0.936 |
| precharge 0.96 | 56.9 / 34.1 | 62.7 / 37.4 | 50.4 / 32.3 | 51.5 / 34.1 | 35.8 / 23.5 | 0.939 / 0.939 |

The output NMOS of 0.68 um is the least that keeps `Y` in precharge at the target at ss, and the precharge device of 1.02 um keeps `dyn` in precharge there at both corners, where 0.96 um misses at tt. `dyn` in evaluate on stays short, held low through three stack devices and the foot. The sizing delays come from the study's own FO4 deck, so they differ a little from the `kit` bench below.

## Measured

The figures below come from the `kit` and `sharing` benches of `signoff run signoff/isdor.toml` on the extracted netlists, as `make test` runs it on the commit that holds this page, and `tests/pages.test` holds each to that run's logs. The `kit` bench drives `A` with `B` and `C` high, and the kit cell's `A` likewise.

| Figure | tt | ss | Source |
|---|---|---|---|
| Evaluate delay, FO4 (`A` rising to `Y` rising) | 110.1 ps | 179.5 ps | `kit.dom_and3_x1_delay_ps` |
| `sg13g2_and3_1`, worse edge, FO4 | 118.6 ps | 193.3 ps | `kit.sg13g2_and3_1_delay_ps` |
| Delay ratio (limit 0.95, aim 0.78) | 0.929 | 0.929 | `kit.dom_and3_x1_delay_ratio` |
| Energy per output rise and fall | 39.8 fJ | 31.6 fJ | `kit.dom_and3_x1_energy_fj` |
| `sg13g2_and3_1`, energy per output rise and fall | 30.3 fJ | 24.1 fJ | `kit.sg13g2_and3_1_energy_fj` |
| Next gate's `Y` in the sharing event, share of supply (limit 0.1) | 0.0025 | 0.0028 | `sharing.dom_and3_x1_next_y_frac` |
| Lowest `dyn` in the sharing event, share of supply | 0.885 | 0.893 | `sharing.dom_and3_x1_dyn_min_frac` |
| `n1` just before `A` rises, share of supply | -0.194 | -0.191 | `sharing.dom_and3_x1_n1_frac` |
| `n2` just before `A` rises, share of supply | -0.194 | -0.191 | `sharing.dom_and3_x1_n2_frac` |

The delay meets the limit and misses the aim. `dyn` carries more wiring than in `dom_and2_x1` (see the tables below), because on 8 sites it must climb beside the feedback column and cross over the keeper to the precharge drain. The sharing event is that of `dom_and4_x1` (see its page), with `C` cutting the stack and `B` held high, and the falling `C` couples `n1` and `n2` below `VSS` before `A` meets them.

## Upset study

From the `upset` bench of the same run, on the extracted netlist, for the drawn keeper and for twice its width at the same length. The study strikes `kg` with `A` at the noise voltage and `B` and `C` high.

| Node (fC) | State | tt, drawn | tt, doubled | ss, drawn | ss, doubled | Source |
|---|---|---|---|---|---|---|
| `dyn` | precharge hold | 54.1 | 57.6 | 35.7 | 38.3 | `upset.dom_and3_x1_drawn_dyn_precharge_fc` `upset.dom_and3_x1_keeper2_dyn_precharge_fc` |
| `dyn` | evaluate hold | 9.24 | 13.3 | 7.31 | 10.4 | `upset.dom_and3_x1_drawn_dyn_evaluate_hold_fc` `upset.dom_and3_x1_keeper2_dyn_evaluate_hold_fc` |
| `dyn` | evaluate on | 35.8 | 35.9 | 23.6 | 23.7 | `upset.dom_and3_x1_drawn_dyn_evaluate_on_fc` `upset.dom_and3_x1_keeper2_dyn_evaluate_on_fc` |
| `Y` | precharge hold | 56.7 | 56.7 | 34.1 | 34.1 | `upset.dom_and3_x1_drawn_y_precharge_fc` `upset.dom_and3_x1_keeper2_y_precharge_fc` |
| `Y` | evaluate hold | 62.7 | 61.3 | 37.4 | 36.6 | `upset.dom_and3_x1_drawn_y_evaluate_hold_fc` `upset.dom_and3_x1_keeper2_y_evaluate_hold_fc` |
| `Y` | evaluate on | 50.4 | 50.4 | 32.3 | 32.0 | `upset.dom_and3_x1_drawn_y_evaluate_on_fc` `upset.dom_and3_x1_keeper2_y_evaluate_on_fc` |
| `kg` | evaluate hold, `A` at the noise voltage | 39.0 | 146 | 28.8 | 197 | `upset.dom_and3_x1_drawn_kg_noise_fc` `upset.dom_and3_x1_keeper2_kg_noise_fc` |

`kg` survives the largest charge of the search in the other states.

| Row | tt | ss | Source |
|---|---|---|---|
| `dom_and3_x1_dyn_qcrit_vs_kit` | 0.177 | 0.218 | `upset.dom_and3_x1_dyn_qcrit_ratio` |
| `dom_and3_x1_y_qcrit_vs_kit` | 0.964 | 0.964 | `upset.dom_and3_x1_y_qcrit_ratio` |
| `dom_and3_x1_kg_qcrit_vs_kit` | 0.746 | 0.859 | `upset.dom_and3_x1_kg_qcrit_ratio` |

All three rows miss the target and stand in `signoff/pending`, for the causes of `dom_and2_x1`.

| Figure | tt, drawn | tt, doubled | ss, drawn | ss, doubled | Source |
|---|---|---|---|---|---|
| Evaluate delay, `A` over 2.507 ns (20 % to 80 %) into four `A` pins | 377.3 ps | 602.6 ps | 594.7 ps | 829.9 ps | `upset.dom_and3_x1_drawn_evaluate_delay_ps` `upset.dom_and3_x1_keeper2_evaluate_delay_ps` |
| Noise window on `A` | 0.422 to 0.574 V | 0.422 to 0.647 V | 0.411 to 0.534 V | 0.411 to 0.605 V | `upset.dom_and3_x1_drawn_window_low_v` `upset.dom_and3_x1_drawn_window_high_v` `upset.dom_and3_x1_keeper2_window_low_v` `upset.dom_and3_x1_keeper2_window_high_v` |

| Layout figure | tt | ss | Source |
|---|---|---|---|
| Wiring capacitance on `dyn` in the extracted netlist | 2.00 fF | 2.00 fF | `upset.dom_and3_x1_dyn_wiring_ff` |
| Drain diffusions, `dyn` to `Y` | 0.64 um | 0.64 um | `upset.dom_and3_x1_dyn_y_spacing_um` |
| Drain diffusions, `dyn` to `kg` | 0.575 um | 0.575 um | `upset.dom_and3_x1_dyn_kg_spacing_um` |
| Drain diffusions, `Y` to `kg` | 2.655 um | 2.655 um | `upset.dom_and3_x1_y_kg_spacing_um` |

## Liberty

The Liberty model is that of `dom_and2_x1` (see its page), a latch open while `CLK` is high with `data_in : "A & B & C"`. Each input's delay arc and its four constraints against `CLK` are measured with the other two inputs high, and the `CLK` to `Y` tables with all three high.
