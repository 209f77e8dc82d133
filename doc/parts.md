# Parts still to build

These parts of the library are not built yet. Each has rows in `signoff/pending` until it lands, and each carries rules that a review of the plan added. The rules are written here so that the part is built with them.

## Domino gates

`dom_and2_x1` is drawn (see `doc/cells/dom_and2_x1.md`), and the other domino gates follow its skeleton: a precharge PMOS on `CLK`, an NMOS evaluate stack with the foot at the bottom, a keeper PMOS whose gate `kg` is driven by a feedback inverter from `dyn`, and an output inverter. The schematic names every internal net (`dyn`, `kg`, `n1`, `n2` and so on), so that benches can probe and strike them in the extracted netlist.

Charge sharing is checked on every gate with series inputs, `dom_ao22_x1` included, by the `sharing` bench. It starts with every inner node discharged, as a previous cycle leaves them when the upper inputs were off, and then raises the upper inputs while `CLK` is high. The limit is not the output inverter's switching point. A following domino gate with its other inputs enabling must keep its own output low, at both CI corners. A gate that fails gets a precharge device on the inner node next to `dyn`. The bench has a stage for `dom_and2_x1` only, and each release gate adds its own.

## Upset study

For the `kg` strike, the input next to `dyn` is held at the noise voltage, the other inputs in its series path are held high and parallel branches are held off, so that the noise has a path to VSS while the keeper is off. A test removes the keeper and shows that `dyn` discharges under that noise.

The study strikes three states: precharge hold, evaluate hold with the stack off, and evaluate with the stack conducting (`dyn` low, `Y` high). In the third state the pulses have the opposite polarity, and `Y` falling through VDD/2 within 2 ns counts as an upset. The least critical charge over all states is held to the target.

Each missed critical-charge target becomes a row in `signoff/pending`, keyed by gate, node, state and corner. CI fails when the study finds a miss that has no row, so that no release is cut with an unmet upset margin.
