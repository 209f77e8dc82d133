# Parts still to build

These parts of the library are not built yet. Each has rows in `signoff/pending` until it lands, and each carries rules that a review of the plan added. The rules are written here so that the part is built with them.

## Domino gates

`dom_and2_x1` is drawn (see `doc/cells/dom_and2_x1.md`), and the other domino gates follow its skeleton: a precharge PMOS on `CLK`, an NMOS evaluate stack with the foot at the bottom, a keeper PMOS whose gate `kg` is driven by a feedback inverter from `dyn`, and an output inverter. The schematic names every internal net (`dyn`, `kg`, `n1`, `n2` and so on), so that benches can probe and strike them in the extracted netlist.

Charge sharing is checked on every gate with series inputs, `dom_ao22_x1` included, by the `sharing` bench. It starts with every inner node discharged, as a previous cycle leaves them when the upper inputs were off, and then raises the upper inputs while `CLK` is high. The limit is not the output inverter's switching point. A following domino gate with its other inputs enabling must keep its own output low, at both CI corners. A gate that fails gets a precharge device on the inner node next to `dyn`. The bench has a stage for `dom_and2_x1` only, and each release gate adds its own.

The upset study knows each gate by its input next to `dyn`, the inputs in series with it and its parallel branches (the `gates` table in `upset/upset.tcl`), and every release gate adds its entry there when it is drawn, together with the bench's `cell` list in `signoff/isdor.toml`.
