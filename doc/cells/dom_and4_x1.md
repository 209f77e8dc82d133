# dom_and4_x1

`dom_and4_x1` is a footed domino AND gate, Y = CLK & A & B & C & D. It is drawn on the skeleton of `dom_and2_x1`, with a stack of four NMOS above the foot. `A` sits next to `dyn` and is meant for the latest-arriving input, and `D` sits next to the foot. As for every domino gate, inputs must be monotonic while `CLK` is high.

## Pins

| Pin | Direction | Access column (x) | Landings (tracks) |
|---|---|---|---|
| `CLK` | input, clock | 0.24 um | 3 and 4 |
| `A` | input | 2.64 um | 4 and 5 |
| `B` | input | 2.16 um | 4 and 5 |
| `C` | input | 1.20 um | 6 and 7 |
| `D` | input | 1.20 um | 3 and 4 |
| `Y` | output | 4.08 um | 2 to 6 |

`C` and `D` share the column at 1.20 um, one above the other. The cell is 9 sites wide (4.32 by 3.36 um, 14.515 um2), the area of `sg13g2_and4_1` and the locked goal.

## Devices

| Instance | Gate | Drain | Source | W / L (um) |
|---|---|---|---|---|
| `Xpre` | `CLK` | `dyn` | `VDD` | 1.02 / 0.13 |
| `Xkeep` | `kg` | `dyn` | `VDD` | 0.3 / 0.83 |
| `Xa` | `A` | `dyn` | `n1` | 1.04 / 0.13 |
| `Xb` | `B` | `n1` | `n2` | 1.04 / 0.13 |
| `Xc` | `C` | `n2` | `n3` | 1.04 / 0.13 |
| `Xd` | `D` | `n3` | `n4` | 1.04 / 0.13 |
| `Xfoot` | `CLK` | `n4` | `VSS` | 1.04 / 0.13 |
| `Xfbp` | `dyn` | `kg` | `VDD` | 0.3 / 0.13 |
| `Xfbn` | `dyn` | `kg` | `VSS` | 0.3 / 0.13 |
| `Xoutp` | `dyn` | `Y` | `VDD` | 1.12 / 0.13 |
| `Xoutn` | `dyn` | `Y` | `VSS` | 0.68 / 0.13 |

## Layout

The cell keeps the two blocks of `dom_and2_x1`. On the left the stack fills the NMOS band with the foot next to its `VSS` contact, followed by `D`, `C`, `B` and `A` towards `dyn`, with 0.18 um of uncontacted diffusion between series gates. The precharge device and keeper share the PMOS band above it. The stack starts 0.29 um to the right of the precharge gate, and a poly jog joins the foot's gate to it, so that `D` can take its contact over the foot's column. The gate contacts climb in three steps: the `CLK` jog and the contact of `A` sit just above the stack, the contacts of `D` and `B` one step higher, and the contact of `C` on top between them. The keeper's gate contact sits under its `VDD` end, clear of `C`, and `kg` runs from there to the inverters above the pins of `A` and `B`. On the right, the feedback and output inverters are those of `dom_and2_x1`.

`dyn` leaves the precharge drain through one contact on a tab of the drain, runs down a strap beside the `CLK` pin and crosses the stack between its two `dyn` contacts to reach the inverters' gate contact. Below the keeper the precharge drain is 0.23 um wide, the least that Act.c allows. Every input pin sits above the `dyn` wiring, and `A`, which rises while `dyn` falls, is the farthest from it. `D` and `CLK` run closest to the strap, which costs little because both are steady while `A` evaluates.

## Sizing

The devices keep the sizes of `dom_and2_x1`, which the upset study confirmed on this cell's own extracted netlist with `tclsh upset/sizing.tcl dom_and4_x1 CORNER FOLDER` (B, C and D high in the FO4 stage), in the change that added the cell. The rule is that of `dom_and2_x1` (see its page): the least sizes at which `Y` in every state and `dyn` in precharge and in evaluate on reach the target, with the delay ratio against `sg13g2_and4_1` at or under its limit of 0.9. Critical charges are in fC, tt / ss, against the target of 52.3 and 33.5 fC.

| Sizing (um) | `Y` precharge | `Y` evaluate hold | `Y` evaluate on | `dyn` precharge | `dyn` evaluate on | Delay ratio |
|---|---|---|---|---|---|---|
| drawn: output NMOS 0.68, precharge 1.02 | 56.9 / 34.4 | 62.0 / 37.2 | 50.6 / 32.6 | 53.1 / 34.9 | 30.1 / 20.1 | 0.820 / 0.815 |
| output NMOS 0.64 | 53.9 / 32.5 | 58.4 / 35.1 | 50.6 / 32.6 | 53.1 / 34.9 | 30.2 / 20.1 | 0.815 / 0.809 |
| output NMOS 0.72 | 60.2 / 36.1 | 65.6 / 39.1 | 50.8 / 32.6 | 53.3 / 35.0 | 30.0 / 20.0 | 0.826 / 0.820 |
| precharge 0.96 | 56.9 / 34.4 | 62.0 / 37.2 | 50.6 / 32.6 | 50.6 / 33.4 | 30.1 / 20.0 | 0.818 / 0.812 |
| precharge 0.90 | 57.2 / 34.4 | 62.2 / 37.2 | 50.6 / 32.6 | 48.2 / 31.9 | 30.0 / 20.0 | 0.816 / 0.809 |
| stack and foot 1.30 | 56.9 / 34.4 | 62.0 / 37.0 | 50.4 / 32.4 | 53.3 / 35.1 | 36.6 / 24.2 | 0.744 / 0.733 |

The output NMOS of 0.68 um is the least that keeps `Y` in precharge at the target at ss, and the precharge device of 1.02 um the least in the table that keeps `dyn` in precharge there. Smaller devices would gain under 1 % of delay. `dyn` in evaluate on is held low through four stack devices in series and the foot, so it stays well short. Wider stack devices would help it and the delay, but 1.30 um does not fit the NMOS band (1.04 um) without a second finger on each of five devices, which the 9 sites do not hold, and even then `dyn` in evaluate on stays short. The sizing delays come from the study's own FO4 deck, so they differ a little from the `kit` bench below.

## Measured

The figures below come from the `kit` and `sharing` benches of `signoff run signoff/isdor.toml` on the extracted netlists, as `make test` runs it on the commit that holds this page, and `tests/pages.test` holds each to that run's logs. The `kit` bench drives `A` with `B`, `C` and `D` high, and the kit cell's `A` likewise.

| Figure | tt | ss | Source |
|---|---|---|---|
| Evaluate delay, FO4 (`A` rising to `Y` rising) | 117.7 ps | 192.3 ps | `kit.dom_and4_x1_delay_ps` |
| `sg13g2_and4_1`, worse edge, FO4 | 146.1 ps | 240.5 ps | `kit.sg13g2_and4_1_delay_ps` |
| Delay ratio (limit 0.9, aim 0.7) | 0.806 | 0.800 | `kit.dom_and4_x1_delay_ratio` |
| Energy per output rise and fall | 36.8 fJ | 29.1 fJ | `kit.dom_and4_x1_energy_fj` |
| `sg13g2_and4_1`, energy per output rise and fall | 31.0 fJ | 24.7 fJ | `kit.sg13g2_and4_1_energy_fj` |
| Next gate's `Y` in the sharing event, share of supply (limit 0.1) | 0.0020 | 0.0022 | `sharing.dom_and4_x1_next_y_frac` |
| Lowest `dyn` in the sharing event, share of supply | 0.725 | 0.740 | `sharing.dom_and4_x1_dyn_min_frac` |
| Own `Y` in the sharing event, share of supply | 0.0023 | 0.0025 | `sharing.dom_and4_x1_y_peak_frac` |

The delay meets the limit at both corners and misses the aim. The kit's AND4 is a NAND4 and an inverter, whose NAND pulls its output down through four devices in series, so the domino gate gains less here than the OR4 does.

Charge sharing is the hazard of a tall stack. In the sharing event (see `benches/sharing.sp`) the first cycle evaluates with `A` low and `B`, `C` and `D` high, which discharges `n1` to `n4`. `D` then falls during the precharge and cuts the stack, while `B` and `C` stay high, and `A` rises in the middle of the second cycle, so that `dyn` meets all three inner nodes at once. The falling `D` couples the floating inner nodes below `VSS` (table below), which makes the event harsher. `dyn` falls to about three quarters of the supply, still above the switching point of the output inverter, so the cell's own `Y` and the next gate's `Y` hardly move, and the keeper restores `dyn`. No precharge device on the inner nodes is needed. When `B` and `C` rise again in the second cycle instead, their channels pull the floating nodes up to about a third of the supply before `A` rises, which is the milder case, so the bench holds them high.

| Inner node just before `A` rises, share of supply | tt | ss | Source |
|---|---|---|---|
| `n1` | -0.201 | -0.194 | `sharing.dom_and4_x1_n1_frac` |
| `n2` | -0.201 | -0.194 | `sharing.dom_and4_x1_n2_frac` |
| `n3` | -0.201 | -0.194 | `sharing.dom_and4_x1_n3_frac` |

## Upset study

From the `upset` bench of the same run, on the extracted netlist, for the drawn keeper (0.3 / 0.83 um) and for twice its width at the same length. The study strikes `kg` with `A` at the noise voltage and `B`, `C` and `D` high, since they are `A`'s series partners.

| Node (fC) | State | tt, drawn | tt, doubled | ss, drawn | ss, doubled | Source |
|---|---|---|---|---|---|---|
| `dyn` | precharge hold | 53.1 | 56.7 | 34.9 | 37.4 | `upset.dom_and4_x1_drawn_dyn_precharge_fc` `upset.dom_and4_x1_keeper2_dyn_precharge_fc` |
| `dyn` | evaluate hold | 8.61 | 12.6 | 6.79 | 9.80 | `upset.dom_and4_x1_drawn_dyn_evaluate_hold_fc` `upset.dom_and4_x1_keeper2_dyn_evaluate_hold_fc` |
| `dyn` | evaluate on | 30.1 | 30.3 | 20.1 | 20.2 | `upset.dom_and4_x1_drawn_dyn_evaluate_on_fc` `upset.dom_and4_x1_keeper2_dyn_evaluate_on_fc` |
| `Y` | precharge hold | 56.9 | 56.9 | 34.4 | 34.2 | `upset.dom_and4_x1_drawn_y_precharge_fc` `upset.dom_and4_x1_keeper2_y_precharge_fc` |
| `Y` | evaluate hold | 62.0 | 60.9 | 37.2 | 36.5 | `upset.dom_and4_x1_drawn_y_evaluate_hold_fc` `upset.dom_and4_x1_keeper2_y_evaluate_hold_fc` |
| `Y` | evaluate on | 50.6 | 50.6 | 32.6 | 32.8 | `upset.dom_and4_x1_drawn_y_evaluate_on_fc` `upset.dom_and4_x1_keeper2_y_evaluate_on_fc` |
| `kg` | evaluate hold, `A` at the noise voltage | 36.5 | 145 | 25.2 | 186 | `upset.dom_and4_x1_drawn_kg_noise_fc` `upset.dom_and4_x1_keeper2_kg_noise_fc` |

`kg` survives the largest charge of the search in the other states. The target is the critical charge of the reference `sg13g2_inv_1` held high (see the page of `dom_and2_x1`).

| Row | tt | ss | Source |
|---|---|---|---|
| `dom_and4_x1_dyn_qcrit_vs_kit` | 0.165 | 0.203 | `upset.dom_and4_x1_dyn_qcrit_ratio` |
| `dom_and4_x1_y_qcrit_vs_kit` | 0.967 | 0.974 | `upset.dom_and4_x1_y_qcrit_ratio` |
| `dom_and4_x1_kg_qcrit_vs_kit` | 0.698 | 0.751 | `upset.dom_and4_x1_kg_qcrit_ratio` |

All three rows miss the target and stand in `signoff/pending`. `dyn` in evaluate hold is held only by the keeper, as in every gate of this skeleton. `dyn` in evaluate on is weaker than in `dom_and2_x1`, because it is held low through five devices in series. `kg` with noise on `A` does better than in `dom_and2_x1`, because the noise voltage turns on only the top of a four-high stack.

| Figure | tt, drawn | tt, doubled | ss, drawn | ss, doubled | Source |
|---|---|---|---|---|---|
| Evaluate delay, `A` over 2.507 ns (20 % to 80 %) into four `A` pins | 401.8 ps | 662.5 ps | 618.7 ps | 893.0 ps | `upset.dom_and4_x1_drawn_evaluate_delay_ps` `upset.dom_and4_x1_keeper2_evaluate_delay_ps` |
| Noise window on `A` | 0.415 to 0.581 V | 0.415 to 0.663 V | 0.405 to 0.540 V | 0.405 to 0.620 V | `upset.dom_and4_x1_drawn_window_low_v` `upset.dom_and4_x1_drawn_window_high_v` `upset.dom_and4_x1_keeper2_window_low_v` `upset.dom_and4_x1_keeper2_window_high_v` |
| Time that 200 fC on `kg` holds the keeper off, evaluate hold | 408 ps | 423 ps | 517 ps | 535 ps | `upset.dom_and4_x1_drawn_keeper_off_ps` `upset.dom_and4_x1_keeper2_keeper_off_ps` |

| Layout figure | tt | ss | Source |
|---|---|---|---|
| Wiring capacitance on `dyn` in the extracted netlist | 1.41 fF | 1.41 fF | `upset.dom_and4_x1_dyn_wiring_ff` |
| Drain diffusions, `dyn` to `Y` | 1.43 um | 1.43 um | `upset.dom_and4_x1_dyn_y_spacing_um` |
| Drain diffusions, `dyn` to `kg` | 0.42 um | 0.42 um | `upset.dom_and4_x1_dyn_kg_spacing_um` |
| Drain diffusions, `Y` to `kg` | 0.67 um | 0.67 um | `upset.dom_and4_x1_y_kg_spacing_um` |

## Liberty

The Liberty model is that of `dom_and2_x1` (see its page), a latch open while `CLK` is high with `data_in : "A & B & C & D"`. Each input's delay arc and its four constraints against `CLK` are measured with the other three inputs high, and the `CLK` to `Y` tables with all four high.
