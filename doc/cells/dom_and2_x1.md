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
| `Xpre` | `CLK` | `dyn` | `VDD` | 0.5 / 0.13 |
| `Xkeep` | `kg` | `dyn` | `VDD` | 0.3 / 0.83 |
| `Xa` | `A` | `dyn` | `n1` | 1.04 / 0.13 |
| `Xb` | `B` | `n1` | `n2` | 1.04 / 0.13 |
| `Xfoot` | `CLK` | `n2` | `VSS` | 1.04 / 0.13 |
| `Xfbp` | `dyn` | `kg` | `VDD` | 0.3 / 0.13 |
| `Xfbn` | `dyn` | `kg` | `VSS` | 0.3 / 0.13 |
| `Xoutp` | `dyn` | `Y` | `VDD` | 1.12 / 0.13 |
| `Xoutn` | `dyn` | `Y` | `VSS` | 0.3 / 0.13 |

The stack fills the NMOS band (1.04 um). Only the rising output matters for the evaluate delay, so the output inverter is skewed towards its PMOS, and its NMOS is small to keep the load on `dyn` down.

The keeper is long and narrow, 0.3 by 0.83 um, because the stack must win against it at ss with the slowest input edge of the table. With `A` rising over 2.507 ns (20 % to 80 %) and `Y` driving four `A` pins, the `keeper` bench gives 458.8 ps from `A` to `Y` at ss, with `Y` crossing half supply while `A` is at 0.61 of the supply, and 265.1 ps at tt (`signoff sim signoff/isdor.toml keeper`). A one-off ngspice run at ss on a copy of the extracted netlist, with only the keeper's line edited, gave 669 ps for twice the width at the same length and 1090 ps for a 0.3 by 0.13 um keeper. The longer keeper is the cheaper way to a fast gate, and the second keeper sizing of the upset study (twice the width) still evaluates.

## Layout

The cell holds two blocks. On the left, the stack sits in the NMOS band, with the foot next to its `VSS` contact, and the precharge device and keeper share the PMOS band above it. On the right, the feedback and output inverters share one `VSS` and one `VDD` contact. Their gates are joined by a poly strip under the `kg` wire, and one contact connects that strip to `dyn`. Precharge device and keeper are short and sit against the top of the PMOS band, which leaves room below them for the gate contacts of `B` and the keeper and for the `B` pin.

`dyn` is the slowest node, and its wiring sets much of the delay. Coupling from `A` counts twice, because `A` rises while `dyn` falls, so the `A` pin lands on tracks 4 and 5, above the `dyn` wiring. The `B` pin runs 0.25 um beside the vertical `dyn` wire for 0.8 um, which gives 0.15 fF, and `B` is steady while `A` evaluates. The `dyn` wiring crosses the stack on its upper contact row rather than along the `VSS` rail. The extracted netlist gives `dyn` 0.15 fF to `A` and 0.51 fF to `VSS`. The labels `dyn`, `kg`, `n1` and `n2` in the layout keep these nets probeable in the extracted netlist under a layout fault.

## Measured

All figures are from `signoff run signoff/isdor.toml` on the extracted netlists.

| Figure | tt | ss |
|---|---|---|
| Evaluate delay, FO4 (`A` rising to `Y` rising) | 78.6 ps | 126.6 ps |
| `sg13g2_and2_1`, worse edge, FO4 | 87.6 ps | 140.6 ps |
| `kit.dom_and2_x1_delay_ratio` (limit 1.0, aim 0.85) | 0.897 | 0.901 |
| Energy per output rise and fall | 33.3 fJ | 26.4 fJ |
| `sg13g2_and2_1`, energy per output rise and fall | 28.4 fJ | 22.5 fJ |
| Clock energy per idle cycle | 3.13 fJ | 2.45 fJ |
| `sharing.dom_and2_x1_next_y_frac` (limit 0.1) | 0.0032 | 0.0038 |
| Lowest `dyn` in the sharing event, share of supply | 0.998 | 0.997 |

The clock energy is the cell's own supply energy over an idle cycle plus the supply voltage times the charge into `CLK` on its rising edge. The `run-clock-energy` test holds it to the `CLK` pin capacitance times the supply voltage squared, where the capacitance comes from a slow ramp on the extracted netlist (2.22 fF at tt, so 3.20 fJ). The evaluate delay meets the locked limit at both corners and misses the 0.85 aim. Its energy per output cycle is about 17 % above the kit cell's, because every evaluation discharges `dyn` and every precharge charges it again, on top of the output stage.

Charge sharing is small. The sharing event (see `benches/sharing.sp`) moves `dyn` by a few millivolts, because `n1` is a 0.18 um strip of diffusion between `Xa` and `Xb`, and the figure is set by the `CLK` edge coupling into the next gate's output rather than by the sharing itself.

## Faults

| Fault | Patch | Caught by |
|---|---|---|
| Keeper gate cut | `tests/faults/keeper_gate_cut.patch` removes the Metal1 wire from `kg` to the keeper's gate contact | `lvs` |
| Foot contact removed | `tests/faults/foot_contact_removed.patch` removes both contacts between the foot's source and `VSS` | `lvs` |
