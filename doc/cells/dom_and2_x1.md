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

The output inverter's two devices, the precharge device, the stack and the foot were sized from the upset study, at the least sizes at which `Y` in every state and `dyn` in precharge and in evaluate on reach the target at both corners, while the FO4 evaluate delay stays at or under the kit cell's (`dom_and2_x1_delay_vs_kit`, limit 1.0). The target is the critical charge of the `sg13g2_inv_1` reference, 52.3 fC at tt and 33.5 fC at ss. Each sizing is a copy of the extracted netlist of the cell as it was drawn before the resize, with the device lines of one role changed as the study makes its second keeper sizing: W and the drain and source areas scale, and each junction perimeter grows by twice the change in W. `upset/sizing.tcl` makes the copies, runs the study's searches on the five nodes and states of the rule, and runs the kit bench's FO4 stage on each copy against `sg13g2_and2_1`. Critical charges are in fC, tt / ss, and widths in um.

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

On the copies, the least sizing that meets the rule is an output NMOS of 0.69 um with a precharge device of 1.02 um: `Y` in precharge and evaluate hold and `dyn` in precharge reach the target at both corners, and the delay ratio stays under 1.0 by 0.2 % at ss, which a 0.04 um wider precharge device already uses up. The output NMOS sets `Y` in precharge and evaluate hold, and the precharge device sets `dyn` in precharge. Redrawn at those sizes, the cell came out 0.13 ps slower than `sg13g2_and2_1` at ss (ratio 1.0009), because its own layout adds a little more to `dyn` than the copies do. The output NMOS therefore came down to 0.68 um, the size that comes closest to the target within the limit: the redrawn cell then gives a ratio of 0.9993 at ss and 0.9916 at tt, and `Y` in precharge at ss 33.37 fC, 0.4 % short of the target. The devices above are as drawn.

`Y` in evaluate on and `dyn` in evaluate on do not reach the target at any size that the cell holds on 8 sites. `Y` is held high there by the output PMOS, which already fills the PMOS band, and `dyn` is held low by the stack and foot, which fill the NMOS band. Both reach the target only with an output PMOS of 1.30 um and a stack and foot of 1.40 um (last row), which would need a second finger on each of those four devices. By the pitch of the drawn stack, three more stack gates take about 1.6 um more of the NMOS band, of which 0.6 um is free between the stack and the inverters, so the cell would grow by two or three sites. The cell therefore keeps them as drawn, which comes closest within the limits, and the two states stay short: 49.5 / 31.8 fC for `Y` and 42.2 / 27.0 fC for `dyn`. They are the rows' figures in `signoff/pending`, with `dyn` in evaluate hold, which no sizing of this skeleton closes.

The table comes from `tclsh upset/sizing.tcl tt FOLDER` and `tclsh upset/sizing.tcl ss FOLDER` on the extracted netlist of the layout before the resize (commit d09a411). The first row agrees with the study's drawn figures of that layout, and its delay ratio with the `kit` bench's 0.897 and 0.901 within 0.6 %.

The keeper is long and narrow, 0.3 by 0.83 um, because the stack must win against it at ss with the slowest input edge of the table. With `A` rising over 2.507 ns (20 % to 80 %) and `Y` driving four `A` pins, the `keeper` bench gives 504.5 ps from `A` to `Y` at ss, with `Y` crossing half supply while `A` is at 0.62 of the supply, and 302.4 ps at tt (`signoff sim signoff/isdor.toml keeper`, after the resize; 458.8 and 265.1 ps before it). A one-off ngspice run at ss on a copy of the extracted netlist before the resize, with only the keeper's line edited, gave 1090 ps for a 0.3 by 0.13 um keeper. The upset study's second sizing, twice the width at the same length, evaluates in 712.0 ps at ss. The longer keeper is the cheaper way to a fast gate.

## Layout

The cell holds two blocks. On the left, the stack sits in the NMOS band, with the foot next to its `VSS` contact, and the precharge device and keeper share the PMOS band above it. On the right, the feedback and output inverters share one `VSS` and one `VDD` contact. Their gates are joined by a poly strip under the `kg` wire, and one contact connects that strip to `dyn`. Precharge device and keeper are short and sit against the top of the PMOS band, which leaves room below them for the gate contacts of `B` and the keeper and for the `B` pin.

`dyn` is the slowest node, and its wiring sets much of the delay. Coupling from `A` counts twice, because `A` rises while `dyn` falls, so the `A` pin lands on tracks 4 and 5, above the `dyn` wiring. The `B` pin runs 0.25 um beside the vertical `dyn` wire for 0.8 um, which gives 0.15 fF, and `B` is steady while `A` evaluates. The `dyn` wiring crosses the stack on its upper contact row rather than along the `VSS` rail. The extracted netlist gives `dyn` 0.15 fF to `A` and 0.51 fF to `VSS`. The labels `dyn`, `kg`, `n1` and `n2` in the layout keep these nets probeable in the extracted netlist under a layout fault.

## Measured

All figures are from `signoff run signoff/isdor.toml` on the extracted netlists, in the change that resized the cell.

| Figure | tt | ss |
|---|---|---|
| Evaluate delay, FO4 (`A` rising to `Y` rising) | 86.9 ps | 140.5 ps |
| `sg13g2_and2_1`, worse edge, FO4 | 87.6 ps | 140.6 ps |
| `kit.dom_and2_x1_delay_ratio` (limit 1.0, aim 0.85) | 0.992 | 0.999 |
| Energy per output rise and fall | 36.6 fJ | 29.0 fJ |
| `sg13g2_and2_1`, energy per output rise and fall | 28.4 fJ | 22.5 fJ |
| Clock energy per idle cycle | 3.79 fJ | 2.95 fJ |
| `sharing.dom_and2_x1_next_y_frac` (limit 0.1) | 0.0021 | 0.0023 |
| Lowest `dyn` in the sharing event, share of supply | 0.998 | 0.998 |

The clock energy is the cell's own supply energy over an idle cycle plus the supply voltage times the charge into `CLK` on its rising edge. The `run-clock-energy` test holds it to the `CLK` pin capacitance times the supply voltage squared, where the capacitance comes from a slow ramp on the extracted netlist. The evaluate delay meets the locked limit at both corners, at ss by 0.1 %, and misses the 0.85 aim, which the resize gave up for the critical charges of `Y` and `dyn` in precharge: before it the ratio was 0.897 and 0.901. Its energy per output cycle is about 29 % above the kit cell's, because every evaluation discharges `dyn` and every precharge charges it again through the wider precharge device, on top of the output stage.

Charge sharing is small. The sharing event (see `benches/sharing.sp`) moves `dyn` by a few millivolts, because `n1` is a 0.18 um strip of diffusion between `Xa` and `Xb`, and the figure is set by the `CLK` edge coupling into the next gate's output rather than by the sharing itself.

## Upset study

These figures come from the `upset` bench of `signoff run signoff/isdor.toml` at tt and ss, on the extracted netlist, in the change that resized the cell. Critical charges are in fC, for the drawn keeper (0.3 / 0.83 um) and for twice its width at the same length. "> 200" means that the node survived the largest charge of the search.

| Node | State | tt, drawn | tt, doubled | ss, drawn | ss, doubled |
|---|---|---|---|---|---|
| `dyn` | precharge hold | 52.7 | 56.3 | 34.6 | 37.2 |
| `dyn` | evaluate hold | 8.71 | 12.7 | 6.87 | 9.84 |
| `dyn` | evaluate on | 42.3 | 42.5 | 27.1 | 27.3 |
| `Y` | precharge hold | 55.9 | 55.9 | 33.4 | 33.4 |
| `Y` | evaluate hold | 61.6 | 60.2 | 36.5 | 35.8 |
| `Y` | evaluate on | 49.5 | 49.5 | 31.8 | 31.8 |
| `kg` | precharge hold | > 200 | > 200 | > 200 | > 200 |
| `kg` | evaluate hold, `A` low | > 200 | > 200 | > 200 | > 200 |
| `kg` | evaluate hold, `A` at the noise voltage | 27.2 | 95.0 | 17.0 | 99.0 |
| `kg` | evaluate on | > 200 | > 200 | > 200 | > 200 |
| `sg13g2_inv_1` output | held high, held low | 52.3, 65.6 | | 33.5, 39.4 | |

| Row | tt | ss |
|---|---|---|
| `dom_and2_x1_dyn_qcrit_vs_kit` | 0.167 | 0.205 |
| `dom_and2_x1_y_qcrit_vs_kit` | 0.946 | 0.949 |
| `dom_and2_x1_kg_qcrit_vs_kit` | 0.520 | 0.507 |

All three rows miss the target of 1.0 and stand in `signoff/pending`. `dyn` in evaluate hold is held only by the keeper, which the stack must be able to overpower, so no sizing of this skeleton closes it, and doubling the keeper only takes it from 6.87 to 9.84 fC at ss. The resize brought `Y` in precharge and evaluate hold and `dyn` in precharge up to the target (before it: 28.2, 30.6 and 30.1 fC at tt, 17.6, 19.0 and 20.3 fC at ss), and `Y` now misses only in evaluate on, where the output PMOS holds it (see Sizing). `kg` matters only together with noise on `A`: once the strike switches the keeper off, the stack, partly on at the noise voltage, takes `dyn` away. The doubled keeper passes that row at both corners, but it costs a lot of speed at the slowest input edge:

| Figure | tt, drawn | tt, doubled | ss, drawn | ss, doubled |
|---|---|---|---|---|
| Evaluate delay, `A` over 2.507 ns (20 % to 80 %) into four `A` pins | 302.3 ps | 501.9 ps | 504.3 ps | 712.0 ps |
| Noise window on `A` | 0.415 to 0.563 V | 0.415 to 0.630 V | 0.403 to 0.523 V | 0.403 to 0.589 V |
| Time that 200 fC on `kg` holds the keeper off, evaluate hold | 402 ps | 420 ps | 514 ps | 534 ps |

The noise voltages of the template, 0.50 V at tt and 0.47 V at ss, lie inside both windows at their corner. With the keeper removed and `A` at the noise voltage, `dyn` is at 0 V 2 ns after the strike time at both corners, so the noise has a path to `VSS` while the keeper is off.

The least distances between the drain diffusions of the three nodes, from the cell's GDS, are 1.63 um from `dyn` to `Y`, 0.62 um from `dyn` to `kg` and 0.67 um from `Y` to `kg`. The closest pair is the `dyn` drain of `Xa` and the `kg` drain of `Xfbn`, which sit side by side in the NMOS band, so a strike between them can charge both.

## Liberty

Liberty describes the cell as a latch that is open while `CLK` is high, with the discharged state of `dyn` as its stored value `IQ` and `Y = CLK & IQ`. `Y` therefore falls at precharge, and a data input that falls while `CLK` is high changes nothing, as the discharged `dyn` cannot follow it. This is the behaviour that the sign-off configuration's `precharge = "!CLK"` stands for, and it is what lets the sign-off command simulate the constraints of the rising edge again. With a plain `function : "CLK & A & B"` the command finds no race at all, because the function then gives the same `Y` whatever order two edges come in.

| Pin | Group | Timing type | Tables |
|---|---|---|---|
| `Y` | `related_pin : "CLK"` | `rising_edge` | `cell_rise`, `rise_transition` |
| `Y` | `related_pin : "CLK"` | `falling_edge` | `cell_fall`, `fall_transition` |
| `Y` | `related_pin : "A"`, `"B"` | `combinational`, `positive_unate` | `cell_rise`, `rise_transition` |
| `A`, `B` | `related_pin : "CLK"` | `setup_rising`, `hold_rising` | `fall_constraint` |
| `A`, `B` | `related_pin : "CLK"` | `setup_falling`, `hold_falling` | `rise_constraint` |

The constraint tables run over the data slew (`index_1`) and the clock slew (`index_2`), on the kit's four constraint slews. Each value is the least offset at which the cell still works, found to 0.25 ps at the lightest load of the grid (1 fF) with the other data input high. The search (see the README) closes a bracket on a margin that is zero where the test in the table below changes its verdict, so the values are those of a bisection on the same test, within its resolution. A setup is measured from the data edge to the `CLK` edge and a hold from the `CLK` edge to the data edge, both at half supply.

| Constraint | Race | The cell works when `Y` |
|---|---|---|
| `setup_rising` | data falls, then `CLK` rises | stays within 10 % of 0 V |
| `hold_rising` | `CLK` rises, then data falls | ends within 10 % of VDD, 2 ns after the last edge |
| `setup_falling` | data rises, then `CLK` falls | reaches 90 % of VDD, a full pulse |
| `hold_falling` | `CLK` falls, then data rises | stays within 10 % of 0 V |

There is no hold of falling data against the falling edge, since once `dyn` has discharged a later fall changes nothing. Between `setup_falling` and `hold_falling` lies a window in which a rising input gives `Y` a partial pulse. At the shortest slews at tt it is 19 ps wide for `A`, and 5 ps short of the setup `Y` peaks at 0.81 V.

The sign-off command simulates `setup_rising` and `hold_rising` again at one grid point. The two constraints of the falling edge give `Y = 0` after both edges in either order, so the command has no race to simulate there, and `tests/char.test` runs each of them 5 ps to either side of its table value instead.

`CLK` carries its own energy per idle cycle as `internal_power`, shared equally by its two edges, and `Y` carries the energy of evaluation and precharge beyond it. The cell's supplies give less than 0.2 fJ per idle cycle, so the clock energy of a cycle is almost all the `CLK` pin capacitance times the supply voltage squared.

The Verilog model follows the same form, with the latch as `always @* if (CLK) IQ = A & B` and `Y = CLK & IQ`, and edge-sensitive paths from `CLK` to `Y`.

Figures at 96.6 ps input slew and 23.4 fF, from the Liberty files:

| Figure | tt | ss |
|---|---|---|
| `CLK` to `Y`, rising | 171.8 ps | 258.7 ps |
| `CLK` to `Y`, falling (precharge) | 299.3 ps | 461.1 ps |
| `A` to `Y`, rising | 166.3 ps | 245.9 ps |
| `B` to `Y`, rising | 170.5 ps | 254.2 ps |
| `sg13g2_and2_1`, `A` to `X`, rising and falling | 168.2 ps, 147.2 ps | 247.4 ps, 215.3 ps |

Constraints of `A` and `B` at the shortest data and clock slews (18.6 ps):

| Constraint | `A` at tt | `B` at tt | `A` at ss | `B` at ss |
|---|---|---|---|---|
| `setup_rising` | -48.2 ps | -43.3 ps | -68.9 ps | -62.1 ps |
| `hold_rising` | 71.4 ps | 66.4 ps | 105.9 ps | 98.2 ps |
| `setup_falling` | 53.7 ps | 59.4 ps | 82.2 ps | 91.4 ps |
| `hold_falling` | -34.7 ps | -40.7 ps | -50.9 ps | -60.2 ps |

## Faults

| Fault | Patch | Caught by |
|---|---|---|
| Keeper gate cut | `tests/faults/keeper_gate_cut.patch` removes the Metal1 wire from `kg` to the keeper's gate contact | `lvs` |
| Foot contact removed | `tests/faults/foot_contact_removed.patch` removes both contacts between the foot's source and `VSS` | `lvs` |
| Clock and data swapped | `tests/faults/clock_data_swap.patch` swaps `CLK` and `A` in the layout labels and the schematic | `logic` |

After the clock and data swap, layout and schematic still agree, so `lvs` passes, and with every input high the cell still computes `CLK & A & B`. The `logic` check catches it because, for a cell with `precharge = "!CLK"`, it lets `CLK` fall while `A` and `B` stay high. The swapped cell then has its precharge device and foot on `A`, which is still high, and its top stack device on `CLK`, so `dyn` stays low and `Y` stays high where the model says it falls.
