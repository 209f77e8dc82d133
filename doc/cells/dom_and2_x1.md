# dom_and2_x1

`dom_and2_x1` is a footed domino AND gate, Y = CLK & A & B. While `CLK` is low the precharge device pulls `dyn` high and `Y` is low. When `CLK` rises the foot turns on, and if `A` and `B` are both high the stack pulls `dyn` low and `Y` rises. Inputs must be monotonic while `CLK` is high, as for every domino gate, so they should come from another domino stage or change only while `CLK` is low. `A` sits next to `dyn` and is meant for the latest-arriving input.

## Pins

| Pin | Direction | Access column (x) | Landings (tracks) |
|---|---|---|---|
| `CLK` | input, clock | 0.24 um | 3 and 4 |
| `A` | input | 1.68 um | 4 and 5 |
| `B` | input | 1.20 um | 5 and 6 |
| `Y` | output | 3.60 um | 2 to 6 |

The cell is 8 sites wide (3.84 by 3.36 um, 12.902 um2). That is 1.42 times the 9.072 um2 of `sg13g2_and2_1`, the `dom_and2_x1_area_vs_kit` goal of `signoff run signoff/isdor.toml`.

## Devices

| Instance | Gate | Drain | Source | W / L (um) |
|---|---|---|---|---|
| `Xpre` | `CLK` | `dyn` | `VDD` | 1.02 / 0.13 |
| `Xkeep` | `kg` | `dyn` | `VDD` | 0.3 / 0.83 |
| `Xa` | `A` | `dyn` | `n1` | 1.04 / 0.13 |
| `Xb` | `B` | `n1` | `n2` | 1.04 / 0.13 |
| `Xfoot` | `CLK` | `n2` | `VSS` | 1.04 / 0.13 |
| `Xfbp` | `dyn` | `kg` | `VDD` | 0.3 / 0.13 |
| `Xfbn` | `dyn` | `kg` | `VSS` | 0.3 / 0.13 |
| `Xoutp` | `dyn` | `Y` | `VDD` | 1.12 / 0.13 |
| `Xoutn` | `dyn` | `Y` | `VSS` | 0.68 / 0.13 |

The stack fills the NMOS band (1.04 um) and the output PMOS the PMOS band (1.12 um). Only the rising output matters for the evaluate delay, so the output inverter is skewed towards its PMOS. The precharge device and the output NMOS are as small as the upset study allows (see Sizing), since both load `dyn`.

## Sizing

The output inverter's two devices, the precharge device, the stack and the foot were sized from the upset study, at the least sizes at which `Y` in every state and `dyn` in precharge and in evaluate on reach the target at both corners, while the FO4 evaluate delay stays at or under the kit cell's (`dom_and2_x1_delay_vs_kit`, limit 1.0). The target is the critical charge of the `sg13g2_inv_1` reference in its weaker state (see Upset study). Each sizing is a copy of the extracted netlist of the cell as it was drawn before the resize, with the device lines of one role changed as the study makes its second keeper sizing: W and the drain and source areas scale, and each junction perimeter grows by twice the change in W. `upset/sizing.tcl` makes the copies, runs the study's searches on the five nodes and states of the rule, and runs the kit bench's FO4 stage on each copy against `sg13g2_and2_1`. Critical charges are in fC, tt / ss, and widths in um.

| Output NMOS | Precharge | Output PMOS | Stack, foot | `Y` precharge | `Y` evaluate hold | `Y` evaluate on | `dyn` precharge | `dyn` evaluate on | Delay ratio |
|---|---|---|---|---|---|---|---|---|---|
| 0.30 | 0.50 | 1.12 | 1.04 | 28.2 / 17.6 | 30.6 / 19.0 | 48.9 / 31.3 | 30.1 / 20.3 | 44.1 / 28.7 | 0.902 / 0.906 |
| 0.74 | 0.50 | 1.12 | 1.04 | 61.6 / 36.7 | 67.3 / 39.9 | 49.5 / 31.8 | 31.3 / 21.2 | 41.7 / 26.6 | 0.977 / 0.980 |
| 1.04 | 0.50 | 1.12 | 1.04 | 86.9 / 51.1 | 95.4 / 55.7 | 49.8 / 32.2 | 32.0 / 21.8 | 41.1 / 26.1 | 1.027 / 1.029 |
| 0.74 | 0.80 | 1.12 | 1.04 | 60.9 / 36.3 | 67.3 / 39.7 | 49.5 / 31.8 | 43.8 / 29.1 | 41.8 / 26.8 | 0.990 / 0.995 |
| 0.74 | 0.90 | 1.12 | 1.04 | 60.9 / 36.2 | 67.0 / 39.7 | 49.5 / 31.8 | 47.8 / 31.7 | 42.0 / 26.8 | 0.994 / 1.000 |
| 0.74 | 1.12 | 1.12 | 1.04 | 60.6 / 36.1 | 67.0 / 39.6 | 49.5 / 31.8 | 56.9 / 37.2 | 42.2 / 26.9 | 1.004 / 1.012 |
| 0.68 | 0.90 | 1.12 | 1.04 | 56.1 / 33.5 | 61.8 / 36.6 | 49.5 / 31.8 | 47.6 / 31.6 | 42.2 / 27.0 | 0.984 / 0.990 |
| 0.68 | 1.00 | 1.12 | 1.04 | 55.9 / 33.4 | 61.8 / 36.6 | 49.5 / 31.8 | 51.7 / 34.1 | 42.2 / 27.0 | 0.989 / 0.996 |
| 0.70 | 1.00 | 1.12 | 1.04 | 57.6 / 34.4 | 63.4 / 37.6 | 49.5 / 31.8 | 51.9 / 34.1 | 42.2 / 27.0 | 0.992 / 0.999 |
| 0.69 | 1.02 | 1.12 | 1.04 | 56.7 / 33.9 | 62.5 / 37.2 | 49.5 / 31.8 | 52.7 / 34.6 | 42.2 / 27.0 | 0.991 / 0.998 |
| 0.70 | 1.04 | 1.12 | 1.04 | 57.6 / 34.2 | 63.4 / 37.6 | 49.5 / 31.8 | 53.5 / 35.1 | 42.2 / 27.0 | 0.994 / 1.001 |
| 0.74 | 0.80 | 1.30 | 1.04 | 61.1 / 36.5 | 67.5 / 40.0 | 55.9 / 35.7 | 43.4 / 28.9 | 42.3 / 27.0 | 0.962 / 0.969 |
| 0.74 | 0.80 | 1.12 | 1.30 | 60.9 / 36.3 | 67.0 / 39.6 | 49.3 / 31.7 | 44.1 / 29.3 | 51.5 / 32.6 | 0.929 / 0.926 |
| 0.74 | 0.80 | 1.30 | 1.30 | 61.1 / 36.5 | 67.5 / 39.9 | 55.7 / 35.5 | 43.6 / 29.1 | 51.9 / 32.9 | 0.895 / 0.895 |
| 0.68 | 1.00 | 1.30 | 1.40 | 56.1 / 33.6 | 61.8 / 36.7 | 55.5 / 35.4 | 51.7 / 34.1 | 55.9 / 35.4 | 0.879 / 0.877 |

On the copies, the least sizing that meets the rule is an output NMOS of 0.69 um with a precharge device of 1.02 um: `Y` in precharge and evaluate hold and `dyn` in precharge reach the target at both corners, and the delay ratio stays under 1.0 by 0.2 % at ss, which a 0.04 um wider precharge device already uses up. The output NMOS sets `Y` in precharge and evaluate hold, and the precharge device sets `dyn` in precharge. Redrawn at those sizes, the cell came out 0.13 ps slower than `sg13g2_and2_1` at ss (ratio 1.0009, in a sign-off run of the layout redrawn at those sizes, which was not committed), because its own layout adds a little more to `dyn` than the copies do. The output NMOS therefore came down to 0.68 um, the size that comes closest to the target within the limit. The drawn cell meets the delay limit at both corners (see Measured), and `Y` in precharge stays just short of the target at ss (see Upset study). The devices above are as drawn.

`Y` in evaluate on and `dyn` in evaluate on do not reach the target at any size that the cell holds on 8 sites. `Y` is held high there by the output PMOS, which already fills the PMOS band, and `dyn` is held low by the stack and foot, which fill the NMOS band. Both reach the target only with an output PMOS of 1.30 um and a stack and foot of 1.40 um (last row), which would need a second finger on each of those four devices. By the pitch of the drawn stack, three more stack gates take about 1.6 um more of the NMOS band, of which 0.6 um is free between the stack and the inverters, so the cell would grow by two or three sites. The cell therefore keeps them as drawn, which comes closest within the limits, and the two states stay short (see Upset study). They set the rows' figures in `signoff/pending`, with `dyn` in evaluate hold, which no sizing of this skeleton closes.

The table comes from `tclsh upset/sizing.tcl tt FOLDER` and `tclsh upset/sizing.tcl ss FOLDER` on the extracted netlist of the layout before the resize (commit d09a411). The first row agrees with the study's drawn figures of that layout, and its delay ratio with the `kit` bench's 0.897 and 0.901 within 0.6 %.

The keeper is long and narrow, 0.3 by 0.83 um, because the stack must win against it at ss with the slowest input edge of the table. The upset study gives the evaluate delay with `A` rising over 2.507 ns (20 % to 80 %) and `Y` driving four `A` pins, for the drawn keeper and for twice its width at the same length (see Upset study). A one-off ngspice run at ss on a copy of the extracted netlist of commit d09a411, before the resize, with only the keeper's line edited, gave 1090 ps for a 0.3 by 0.13 um keeper, against 458.8 ps for the drawn keeper in the `keeper` bench of that commit. The longer keeper is the cheaper way to a fast gate.

## Layout

The cell holds two blocks. On the left, the stack sits in the NMOS band, with the foot next to its `VSS` contact, and the precharge device and keeper share the PMOS band above it. On the right, the feedback and output inverters share one `VSS` and one `VDD` contact. Their gates are joined by a poly strip under the `kg` wire, and one contact connects that strip to `dyn`. Precharge device and keeper are short and sit against the top of the PMOS band, which leaves room below them for the gate contacts of `B` and the keeper and for the `B` pin.

`dyn` is the slowest node, and its wiring sets much of the delay. Coupling from `A` counts twice, because `A` rises while `dyn` falls, so the `A` pin lands on tracks 4 and 5, above the `dyn` wiring. The `B` pin runs 0.25 um beside the vertical `dyn` wire for 0.8 um, and `B` is steady while `A` evaluates. The `dyn` wiring crosses the stack on its upper contact row rather than along the `VSS` rail. The labels `dyn`, `kg`, `n1` and `n2` in the layout keep these nets probeable in the extracted netlist under a layout fault.

## Measured

The figures below come from the `kit` and `sharing` benches of `signoff run signoff/isdor.toml` on the extracted netlists, as `make test` runs it on the commit that holds this page. `tests/pages.test` holds every figure of a table with a Source column to that run's logs, within half its last printed digit.

| Figure | tt | ss | Source |
|---|---|---|---|
| Evaluate delay, FO4 (`A` rising to `Y` rising) | 86.9 ps | 140.5 ps | `kit.dom_and2_x1_delay_ps` |
| `sg13g2_and2_1`, worse edge, FO4 | 87.6 ps | 140.6 ps | `kit.sg13g2_and2_1_delay_ps` |
| Delay ratio (limit 1.0, aim 0.85) | 0.992 | 0.999 | `kit.dom_and2_x1_delay_ratio` |
| Energy per output rise and fall | 36.6 fJ | 29.0 fJ | `kit.dom_and2_x1_energy_fj` |
| `sg13g2_and2_1`, energy per output rise and fall | 28.4 fJ | 22.5 fJ | `kit.sg13g2_and2_1_energy_fj` |
| Clock energy per idle cycle | 3.79 fJ | 2.95 fJ | `kit.dom_and2_x1_clock_energy_fj` |
| Next gate's `Y` in the sharing event, share of supply (limit 0.1) | 0.0021 | 0.0023 | `sharing.dom_and2_x1_next_y_frac` |
| Lowest `dyn` in the sharing event, share of supply | 0.998 | 0.998 | `sharing.dom_and2_x1_dyn_min_frac` |

The clock energy is the cell's own supply energy over an idle cycle plus the supply voltage times the charge into `CLK` on its rising edge. The `run-clock-energy` test holds it to the `CLK` pin capacitance times the supply voltage squared, where the capacitance comes from a slow ramp on the extracted netlist. The evaluate delay meets the locked limit at both corners, narrowly at ss, with the bench's driver of two `sg13g2_inv_1` in series; with a stronger kit inverter driving both cells, the kit cell is the faster. It misses the 0.85 aim, which the resize gave up for the critical charges of `Y` and `dyn` in precharge: before it the ratio was 0.897 and 0.901 (sign-off run of commit d09a411). Its energy per output cycle is well above the kit cell's, because every evaluation discharges `dyn` and every precharge charges it again through the wider precharge device, on top of the output stage.

Charge sharing is small. The sharing event (see `benches/sharing.sp`) moves `dyn` by a few millivolts, because `n1` is a 0.18 um strip of diffusion between `Xa` and `Xb`, and the figure is set by the `CLK` edge coupling into the next gate's output rather than by the sharing itself.

## Upset study

These figures come from the `upset` bench of the same run, on the extracted netlist. Critical charges are in fC, for the drawn keeper (0.3 / 0.83 um) and for twice its width at the same length.

| Node (fC) | State | tt, drawn | tt, doubled | ss, drawn | ss, doubled | Source |
|---|---|---|---|---|---|---|
| `dyn` | precharge hold | 52.7 | 56.3 | 34.6 | 37.2 | `upset.dom_and2_x1_drawn_dyn_precharge_fc` `upset.dom_and2_x1_keeper2_dyn_precharge_fc` |
| `dyn` | evaluate hold | 8.71 | 12.7 | 6.87 | 9.84 | `upset.dom_and2_x1_drawn_dyn_evaluate_hold_fc` `upset.dom_and2_x1_keeper2_dyn_evaluate_hold_fc` |
| `dyn` | evaluate on | 42.3 | 42.5 | 27.1 | 27.3 | `upset.dom_and2_x1_drawn_dyn_evaluate_on_fc` `upset.dom_and2_x1_keeper2_dyn_evaluate_on_fc` |
| `Y` | precharge hold | 55.9 | 55.9 | 33.4 | 33.4 | `upset.dom_and2_x1_drawn_y_precharge_fc` `upset.dom_and2_x1_keeper2_y_precharge_fc` |
| `Y` | evaluate hold | 61.6 | 60.2 | 36.5 | 35.8 | `upset.dom_and2_x1_drawn_y_evaluate_hold_fc` `upset.dom_and2_x1_keeper2_y_evaluate_hold_fc` |
| `Y` | evaluate on | 49.5 | 49.5 | 31.8 | 31.8 | `upset.dom_and2_x1_drawn_y_evaluate_on_fc` `upset.dom_and2_x1_keeper2_y_evaluate_on_fc` |
| `kg` | evaluate hold, `A` at the noise voltage | 27.2 | 95.0 | 17.0 | 99.0 | `upset.dom_and2_x1_drawn_kg_noise_fc` `upset.dom_and2_x1_keeper2_kg_noise_fc` |

`kg` survives the largest charge of the search in precharge hold, in evaluate on and in evaluate hold with `A` low, where the study reports it as "> 200" (not an upset site). The target is the critical charge of the reference `sg13g2_inv_1` in its weaker state.

| Reference (fC) | tt | ss | Source |
|---|---|---|---|
| `sg13g2_inv_1` output held high | 52.3 | 33.5 | `upset.reference_high_fc` |
| `sg13g2_inv_1` output held low | 65.6 | 39.4 | `upset.reference_low_fc` |

| Row | tt | ss | Source |
|---|---|---|---|
| `dom_and2_x1_dyn_qcrit_vs_kit` | 0.167 | 0.205 | `upset.dom_and2_x1_dyn_qcrit_ratio` |
| `dom_and2_x1_y_qcrit_vs_kit` | 0.946 | 0.949 | `upset.dom_and2_x1_y_qcrit_ratio` |
| `dom_and2_x1_kg_qcrit_vs_kit` | 0.520 | 0.507 | `upset.dom_and2_x1_kg_qcrit_ratio` |

All three rows miss the target of 1.0 and stand in `signoff/pending`. `dyn` in evaluate hold is held only by the keeper, which the stack must be able to overpower, so no sizing of this skeleton closes it, and doubling the keeper gains little there. The resize brought `Y` in precharge and evaluate hold and `dyn` in precharge up to the target (before it, in the sign-off run of commit d09a411: 28.2, 30.6 and 30.1 fC at tt, 17.6, 19.0 and 20.3 fC at ss), and `Y` now misses only in evaluate on, where the output PMOS holds it (see Sizing), and in precharge at ss by a hair. `kg` matters only together with noise on `A`: once the strike switches the keeper off, the stack, partly on at the noise voltage, takes `dyn` away. The doubled keeper passes that row at both corners, but it costs a lot of speed at the slowest input edge:

| Figure | tt, drawn | tt, doubled | ss, drawn | ss, doubled | Source |
|---|---|---|---|---|---|
| Evaluate delay, `A` over 2.507 ns (20 % to 80 %) into four `A` pins | 302.3 ps | 501.9 ps | 504.3 ps | 712.0 ps | `upset.dom_and2_x1_drawn_evaluate_delay_ps` `upset.dom_and2_x1_keeper2_evaluate_delay_ps` |
| Noise window on `A` | 0.415 to 0.563 V | 0.415 to 0.630 V | 0.403 to 0.523 V | 0.403 to 0.589 V | `upset.dom_and2_x1_drawn_window_low_v` `upset.dom_and2_x1_drawn_window_high_v` `upset.dom_and2_x1_keeper2_window_low_v` `upset.dom_and2_x1_keeper2_window_high_v` |
| Time that 200 fC on `kg` holds the keeper off, evaluate hold | 402 ps | 420 ps | 514 ps | 534 ps | `upset.dom_and2_x1_drawn_keeper_off_ps` `upset.dom_and2_x1_keeper2_keeper_off_ps` |

The noise voltages of the template (`upset_noise_v`) lie inside both windows at their corner. With the keeper removed and `A` at the noise voltage, `dyn` has discharged 2 ns after the strike time at both corners, so the noise has a path to `VSS` while the keeper is off.

The least distances between the drain diffusions of the three nodes come from the cell's GDS. The closest pair is the `dyn` drain of `Xa` and the `kg` drain of `Xfbn`, which sit side by side in the NMOS band, so a strike between them can charge both.

| Layout figure | tt | ss | Source |
|---|---|---|---|
| Drain diffusions, `dyn` to `Y` | 1.63 um | 1.63 um | `upset.dom_and2_x1_dyn_y_spacing_um` |
| Drain diffusions, `dyn` to `kg` | 0.62 um | 0.62 um | `upset.dom_and2_x1_dyn_kg_spacing_um` |
| Drain diffusions, `Y` to `kg` | 0.67 um | 0.67 um | `upset.dom_and2_x1_y_kg_spacing_um` |
| Wiring capacitance on `dyn` in the extracted netlist | 1.48 fF | 1.48 fF | `upset.dom_and2_x1_dyn_wiring_ff` |

## Liberty

Liberty describes the cell as a latch that is open while `CLK` is high, with the discharged state of `dyn` as its stored value `IQ` and `Y = CLK & IQ`. `Y` therefore falls at precharge. A data input that falls while `CLK` is high, after the hold, leaves the circuit's `Y` high, as the discharged `dyn` cannot follow it, but the latch of the Liberty and Verilog models follows it and drops `Y`, and no timing check flags it. This is one reason why inputs must be monotonic while `CLK` is high. This is the behaviour that the sign-off configuration's `precharge = "!CLK"` stands for, and it is what lets the sign-off command simulate the constraints of the rising edge again. With a plain `function : "CLK & A & B"` the command finds no race at all, because the function then gives the same `Y` whatever order two edges come in.

| Pin | Group | Timing type | Tables |
|---|---|---|---|
| `Y` | `related_pin : "CLK"` | `rising_edge` | `cell_rise`, `rise_transition` |
| `Y` | `related_pin : "CLK"` | `falling_edge` | `cell_fall`, `fall_transition` |
| `Y` | `related_pin : "A"`, `"B"` | `combinational`, `positive_unate` | `cell_rise`, `rise_transition` |
| `A`, `B` | `related_pin : "CLK"` | `setup_rising`, `hold_rising` | `fall_constraint` |
| `A`, `B` | `related_pin : "CLK"` | `setup_falling`, `hold_falling` | `rise_constraint` |

The constraint tables run over the data slew (`index_1`) and the clock slew (`index_2`), on the kit's four constraint slews. Each value is the least offset at which the cell still works, found to 0.25 ps at the lightest load of the grid (1 fF) with the other data input high. A `setup_rising` run starts from a clocked state: `CLK` rises and falls once with the data input low, which discharges the stack's inner nodes, and the data input rises 1.5 ns before the first racing edge starts, so the inner nodes hold only what that precharge gives them, less than after a long precharge, which makes the setup longer. A `hold_rising` run starts from the operating point with `CLK` low and the data input high, the state that a long precharge leaves, in which the inner nodes sit higher and the hold is longer. A run of the falling edge starts with `CLK` rising while the data input is low. The search (see the README) closes a bracket on a margin that is zero where the test in the table below changes its verdict, so the values are those of a bisection on the same test, within its resolution. A setup is measured from the data edge to the `CLK` edge and a hold from the `CLK` edge to the data edge, both at half supply.

| Constraint | Race | The cell works when `Y` |
|---|---|---|
| `setup_rising` | data falls, then `CLK` rises | stays within 10 % of 0 V |
| `hold_rising` | `CLK` rises, then data falls | ends within 10 % of VDD, 2 ns after the last edge |
| `setup_falling` | data rises, then `CLK` falls | reaches 90 % of VDD, a full pulse |
| `hold_falling` | `CLK` falls, then data rises | stays within 10 % of 0 V |

There is no hold of falling data against the falling edge, since once `dyn` has discharged a later fall changes nothing. Between `setup_falling` and `hold_falling` lies a window in which a rising input gives `Y` a partial pulse, which the `setup-falling-pulse` test of `tests/char.test` shows.

The sign-off command simulates `setup_rising` and `hold_rising` again at one grid point. The two constraints of the falling edge give `Y = 0` after both edges in either order, so the command has no race to simulate there, and `tests/char.test` runs each of them 5 ps to either side of its table value instead.

`CLK` carries its own energy per idle cycle as `internal_power`, shared equally by its two edges, and `Y` carries the energy of evaluation and precharge beyond it. The cell's supplies give almost nothing per idle cycle, so the clock energy of a cycle is almost all the `CLK` pin capacitance times the supply voltage squared.

The Verilog model follows the same form, with the latch as `always @* if (CLK) IQ = A & B` and `Y = CLK & IQ`, and edge-sensitive paths from `CLK` to `Y`.

The delay, transition and constraint tables are in the Liberty files of the two corners, `lib/isdor_tt_1p20V_25C.lib` and `lib/isdor_ss_1p08V_125C.lib`. This page copies none of their entries, so that it stays true after the next characterisation.

## Faults

| Fault | Patch | Caught by |
|---|---|---|
| Keeper gate cut | `tests/faults/keeper_gate_cut.patch` removes the Metal1 wire from `kg` to the keeper's gate contact | `lvs` |
| Foot contact removed | `tests/faults/foot_contact_removed.patch` removes both contacts between the foot's source and `VSS` | `lvs` |
| Clock and data swapped | `tests/faults/clock_data_swap.patch` swaps `CLK` and `A` in the layout labels and the schematic | `logic` |

After the clock and data swap, layout and schematic still agree, so `lvs` passes, and with every input high the cell still computes `CLK & A & B`. The `logic` check catches it because, for a cell with `precharge = "!CLK"`, it lets `CLK` fall while `A` and `B` stay high. The swapped cell then has its precharge device and foot on `A`, which is still high, and its top stack device on `CLK`, so `dyn` stays low and `Y` stays high where the model says it falls.
