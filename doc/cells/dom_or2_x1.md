# dom_or2_x1

`dom_or2_x1` is a footed domino OR gate, Y = CLK & (A | B). It is drawn on the skeleton of `dom_and2_x1`: the same precharge device, keeper, feedback inverter and output inverter, with `A` and `B` in parallel from `dyn` to a node `n1` above one foot. Either input high while `CLK` is high discharges `dyn` and makes `Y` rise. As for every domino gate, inputs must be monotonic while `CLK` is high.

## Pins

| Pin | Direction | Access column (x) | Landings (tracks) |
|---|---|---|---|
| `CLK` | input, clock | 0.24 um | 3 and 4 |
| `A` | input | 1.20 um | 5 and 6 |
| `B` | input | 1.68 um | 4 and 5 |
| `Y` | output | 3.60 um | 2 to 6 |

The cell is 8 sites wide (3.84 by 3.36 um, 12.902 um2), 1.42 times the 9.072 um2 of `sg13g2_or2_1` (the `dom_or2_x1_area_vs_kit` goal, which only records the ratio).

## Devices

| Instance | Gate | Drain | Source | W / L (um) |
|---|---|---|---|---|
| `Xpre` | `CLK` | `dyn` | `VDD` | 1.02 / 0.13 |
| `Xkeep` | `kg` | `dyn` | `VDD` | 0.3 / 0.83 |
| `Xa` | `A` | `dyn` | `n1` | 1.04 / 0.13 |
| `Xb` | `B` | `dyn` | `n1` | 1.04 / 0.13 |
| `Xfoot` | `CLK` | `n1` | `VSS` | 1.04 / 0.13 |
| `Xfbp` | `dyn` | `kg` | `VDD` | 0.3 / 0.13 |
| `Xfbn` | `dyn` | `kg` | `VSS` | 0.3 / 0.13 |
| `Xoutp` | `dyn` | `Y` | `VDD` | 1.12 / 0.13 |
| `Xoutn` | `dyn` | `Y` | `VSS` | 0.68 / 0.13 |

## Sizing

The cell was sized by the rule of `dom_and2_x1` (see its page) on its own extracted netlist at commit ae82dc9, with `tclsh upset/sizing.tcl dom_or2_x1 CORNER FOLDER`, which holds `B` low in the FO4 stage. Critical charges are in fC, tt / ss, against the target of 52.3 and 33.5 fC, and the delay ratio is against `sg13g2_or2_1` (limit 0.95).

| Output NMOS | Precharge | `Y` precharge | `Y` evaluate hold | `Y` evaluate on | `dyn` precharge | `dyn` evaluate on | Delay ratio |
|---|---|---|---|---|---|---|---|
| **0.68** | **1.02** | 55.9 / 33.5 | 61.3 / 36.5 | 49.3 / 31.6 | 53.3 / 35.3 | 57.6 / 36.2 | 0.695 / 0.703 |
| 0.60 | 1.02 | 49.8 / 30.0 | 54.5 / 32.5 | 49.1 / 31.6 | 53.1 / 35.1 | 58.0 / 36.5 | 0.686 / 0.694 |
| 0.60 | 0.90 | 49.8 / 30.0 | 54.5 / 32.5 | 49.1 / 31.6 | 48.2 / 32.0 | 58.0 / 36.5 | 0.683 / 0.691 |
| 0.64 | 0.96 | 52.9 / 31.8 | 58.0 / 34.5 | 49.1 / 31.6 | 50.8 / 33.7 | 57.8 / 36.3 | 0.689 / 0.697 |
| 0.68 | 0.90 | 56.1 / 33.6 | 61.3 / 36.5 | 49.3 / 31.6 | 48.4 / 32.3 | 57.6 / 36.1 | 0.692 / 0.699 |
| 0.68 | 1.10 | 55.9 / 33.5 | 61.3 / 36.5 | 49.3 / 31.6 | 56.5 / 37.3 | 57.6 / 36.2 | 0.697 / 0.705 |
| 0.74 | 1.10 | 60.6 / 36.2 | 66.8 / 39.4 | 49.3 / 31.7 | 56.7 / 37.4 | 57.4 / 35.9 | 0.703 / 0.711 |

The output NMOS of `dom_and2_x1`, 0.68 um, also sets `Y` in precharge here, at the target at ss. `dyn` in precharge needs a precharge device of about 1.00 um at tt, between the rows of 0.90 and 1.02 um, so the skeleton's 1.02 um is kept. With only two devices in series, `dyn` in evaluate on reaches the target, unlike in `dom_and2_x1`. `Y` in evaluate on is held high by the output PMOS, which fills the PMOS band, and stays short as in `dom_and2_x1`. The cell has delay to spare against the limit of 0.95, so a second finger of the output PMOS would pay for itself here, but it needs a wider cell and is not drawn.

## Layout

The stack is one strip in the NMOS band, `VSS`, foot, `n1`, `A`, `dyn`, `B`, `n1` from left to right, so that both inputs sit next to `dyn`. The two `n1` diffusions are joined by a Metal1 strap along the bottom contact row, and `dyn` leaves the middle of the strip on the row above it, to the left for the precharge device and to the right for the inverters' gates. The metal over the stack's contacts reaches 0.05 um past them on both sides, the Metal1 endcap of M1.c1. The PMOS band and the inverter block are those of `dom_and2_x1`.

## Measured

The figures below come from the `kit` bench of `signoff run signoff/isdor.toml` on the extracted netlists, as `make test` runs it on the commit that holds this page, and `tests/pages.test` holds each to that run's log.

| Figure | tt | ss | Source |
|---|---|---|---|
| Evaluate delay, FO4 (`A` rising to `Y` rising, `B` low) | 74.4 ps | 119.7 ps | `kit.dom_or2_x1_delay_ps` |
| `sg13g2_or2_1`, worse edge, FO4 | 106.8 ps | 169.9 ps | `kit.sg13g2_or2_1_delay_ps` |
| Delay ratio (limit 0.95, aim 0.78) | 0.696 | 0.704 | `kit.dom_or2_x1_delay_ratio` |
| Energy per output rise and fall | 37.5 fJ | 29.7 fJ | `kit.dom_or2_x1_energy_fj` |
| `sg13g2_or2_1`, energy per output rise and fall | 27.6 fJ | 21.9 fJ | `kit.sg13g2_or2_1_energy_fj` |

The evaluate delay meets both the limit and the aim, because the kit's OR pulls its internal node up through two PMOS in series. The energy is well above the kit cell's, for the same reason as in `dom_and2_x1`: every evaluation discharges `dyn` and every precharge charges it again.

## Upset study

From the `upset` bench of the same run. The study strikes `kg` with `A` at the noise voltage and `B` low, since `B` is a parallel branch.

| Node (fC) | State | tt, drawn | tt, doubled | ss, drawn | ss, doubled | Source |
|---|---|---|---|---|---|---|
| `dyn` | precharge hold | 53.3 | 56.9 | 35.3 | 37.9 | `upset.dom_or2_x1_drawn_dyn_precharge_fc` `upset.dom_or2_x1_keeper2_dyn_precharge_fc` |
| `dyn` | evaluate hold | 9.10 | 13.1 | 7.23 | 10.3 | `upset.dom_or2_x1_drawn_dyn_evaluate_hold_fc` `upset.dom_or2_x1_keeper2_dyn_evaluate_hold_fc` |
| `dyn` | evaluate on | 57.6 | 57.8 | 36.2 | 36.3 | `upset.dom_or2_x1_drawn_dyn_evaluate_on_fc` `upset.dom_or2_x1_keeper2_dyn_evaluate_on_fc` |
| `Y` | precharge hold | 55.9 | 55.9 | 33.5 | 33.5 | `upset.dom_or2_x1_drawn_y_precharge_fc` `upset.dom_or2_x1_keeper2_y_precharge_fc` |
| `Y` | evaluate hold | 61.3 | 60.2 | 36.5 | 35.8 | `upset.dom_or2_x1_drawn_y_evaluate_hold_fc` `upset.dom_or2_x1_keeper2_y_evaluate_hold_fc` |
| `Y` | evaluate on | 49.3 | 49.3 | 31.6 | 31.6 | `upset.dom_or2_x1_drawn_y_evaluate_on_fc` `upset.dom_or2_x1_keeper2_y_evaluate_on_fc` |
| `kg` | evaluate hold, `A` at the noise voltage | 24.0 | 85.3 | 14.5 | 81.6 | `upset.dom_or2_x1_drawn_kg_noise_fc` `upset.dom_or2_x1_keeper2_kg_noise_fc` |

| Row | tt | ss | Source |
|---|---|---|---|
| `dom_or2_x1_dyn_qcrit_vs_kit` | 0.174 | 0.216 | `upset.dom_or2_x1_dyn_qcrit_ratio` |
| `dom_or2_x1_y_qcrit_vs_kit` | 0.942 | 0.942 | `upset.dom_or2_x1_y_qcrit_ratio` |
| `dom_or2_x1_kg_qcrit_vs_kit` | 0.459 | 0.432 | `upset.dom_or2_x1_kg_qcrit_ratio` |

All three rows miss the target of 1.0 and stand in `signoff/pending` with their causes, which are those of `dom_and2_x1`.

| Figure | tt, drawn | tt, doubled | ss, drawn | ss, doubled | Source |
|---|---|---|---|---|---|
| Evaluate delay, `A` over 2.507 ns into four `A` pins | 266.7 ps | 434.0 ps | 466.0 ps | 638.0 ps | `upset.dom_or2_x1_drawn_evaluate_delay_ps` `upset.dom_or2_x1_keeper2_evaluate_delay_ps` |
| Noise window on `A` | 0.417 to 0.555 V | 0.417 to 0.614 V | 0.405 to 0.517 V | 0.405 to 0.574 V | `upset.dom_or2_x1_drawn_window_low_v` `upset.dom_or2_x1_drawn_window_high_v` `upset.dom_or2_x1_keeper2_window_low_v` `upset.dom_or2_x1_keeper2_window_high_v` |

| Layout figure | tt | ss | Source |
|---|---|---|---|
| Drain diffusions, `dyn` to `Y` | 1.90 um | 1.90 um | `upset.dom_or2_x1_dyn_y_spacing_um` |
| Drain diffusions, `dyn` to `kg` | 0.89 um | 0.89 um | `upset.dom_or2_x1_dyn_kg_spacing_um` |
| Drain diffusions, `Y` to `kg` | 0.67 um | 0.67 um | `upset.dom_or2_x1_y_kg_spacing_um` |
| Wiring capacitance on `dyn` in the extracted netlist | 1.56 fF | 1.56 fF | `upset.dom_or2_x1_dyn_wiring_ff` |

## Liberty

The Liberty model is that of `dom_and2_x1`, a latch open while `CLK` is high, with `data_in : "A | B"`. The `CLK` to `Y` tables are those of the slower of the two single-input states, `A` alone or `B` alone high, since both high discharges `dyn` through two paths. An input's delay arc and constraints are measured with the other input low.
