# A case page

| Figure | tt | ss | Source |
|---|---|---|---|
| Evaluate delay | 86.8 ps | 140.5 ps | `kit.dom_and2_x1_delay_ps` |
| Delay ratio | 0.992 | 0.999 | `kit.dom_and2_x1_delay_ratio` |

| Node (fC) | State | tt, drawn | tt, doubled | ss, drawn | ss, doubled | Source |
|---|---|---|---|---|---|---|
| `dyn` | precharge hold | 52.7 | 56.3 | 34.6 | 37.2 | `upset.dom_and2_x1_drawn_dyn_precharge_fc`, `upset.dom_and2_x1_keeper2_dyn_precharge_fc` |
| Noise window | | 0.415 to 0.563 V | 0.415 to 0.630 V | 0.403 to 0.523 V | 0.403 to 0.589 V | `upset.dom_and2_x1_drawn_window_low_v` `upset.dom_and2_x1_drawn_window_high_v` `upset.dom_and2_x1_keeper2_window_low_v` `upset.dom_and2_x1_keeper2_window_high_v` |

| Pin | W / L (um) |
|---|---|
| `A` | 1.04 / 0.13 |
