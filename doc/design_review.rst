Design review
=============

These tables follow every finding of the reviews of the library plan, and of the measurements taken with them, to the fix that was made and to the test or run that covers it. A row whose test belongs to a part that is not built yet names that part, and the part has a row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - With 0.32 um rails, a Via1 landing (0.29 x 0.21 um) on track 1 sits 0.155 um from the VSS rail, under M1.b (0.18 um), and a pin wire along track 1 meets M1.e (0.22 um beside metal wider than 0.30 um).
     - high
     - Rails are 0.26 um wide (``rail_width`` in the template), so a landing on track 1 or 7 keeps 0.185 um and M1.e does not apply.
     - Template tests of the rails and of the pin landings, with a rail 5 nm too wide and a landing 5 nm too close to a rail. The kit's DRC in ``signoff run`` on ``inv_x1`` and ``buf_x2``, whose output pins reach tracks 1 and 7.
   * - R2
     - A PMOS diffusion up to y = 3.255 um puts its gate end cap outside the cell, where it meets the flipped row above (Gat.d) and two aligned gates short. Across VSS, end caps face each other 0.04 um apart (Gat.b). Single-row DRC cannot see this.
     - high
     - Diffusion limits y = 0.27 to 1.31 um (NMOS) and 1.93 to 3.06 um (PMOS), GatPoly y = 0.09 to 3.27 um. The PMOS top is 3.06 um, not the plan's 3.09 um, because a PMOS gate needs pSD 0.30 um past it (pSD.i) and the band stops at the row edge.
     - Template tests of the diffusion and poly limits, with a case 5 nm past each side. The abutment check of ``signoff run``, whose rows share rails. The ``routed`` check comes with the routed block part.
   * - R3
     - ``property MASKHINTS_PSD`` in Magic 8.3.629 saves an empty property, so the GDS written after reloading the ``.mag`` has no pSD band and the pSD.b notches come back at every abutment.
     - medium
     - The band is a ``string MASKHINTS_PSD`` line in each ``.mag``, in 5 nm units.
     - Template test that the GDS of every row cell carries the band (14/0, y = 1.62 to 3.36 um, full width), with a case whose hint line is empty, as Magic saves it, which must fail.
   * - R4
     - Holding every gate in one circuit makes the upset study take about 20 minutes per corner, and two ngspice threads per run oversubscribe a 2-core machine.
     - high
     - One session per corner, each gate its own circuit, a log-scale search of 11 halvings at a 5 ps step, and ``num_threads=1`` in every deck.
     - The ``upset`` bench (``upset/study.tcl``) runs one ngspice session per corner, each gate and keeper sizing a circuit of its own, with ``num_threads=1``, and prints its transients and time per corner (270 transients in 53.8 s at tt and 263 in 47.9 s at ss for ``dom_and2_x1`` and the reference, in ``signoff run``). At tt it searches the critical charge of ``dyn`` in evaluate hold again at a 1 ps step and stops when the two differ by more than 2 % (7.80 against 7.82 fC).
   * - R5
     - With only the central cells, an OR level needs ``inv_x1`` before a second ``dom_and2_x1``, which then sees a falling input during evaluation and computes a wrong result that neither ``routed`` nor OpenSTA checks.
     - medium
     - The central block is a two-level ``dom_and2_x1`` tree, and ``inv_x1`` appears only behind an output buffer.
     - The logic simulation of ``block/tree.v`` on ``verilog/isdor.v`` in Icarus Verilog (``block/tree_tb.v``, run by ``tests/block.test``). It applies 200 vectors, 42 directed and the rest from a fixed seed, while ``CLK`` is low, and checks ``y`` and ``y0_n`` against the tree's function in both clock phases. A wrong expectation planted by the test is reported as the one mismatch.
   * - R6
     - A pSD band reaching 0.31 um past the row edge covers the n-tap of a tap that faces the cell across the VDD rail (pSD.d1) and unties the NWell.
     - medium
     - The band stops at the row edge. The kit's DRC in the abutment check then showed two more faults of the plan's n-tap bounds (1.86 to 3.33 um): two taps facing each other across VDD put their n-taps 0.06 um apart (Act.b, 0.21 um), and a tap facing another one shifted by one site left a 0.28 um gap between their pSD cuts (pSD.b, 0.31 um). The n-tap now stops at 3.02 um, so that a full-width band strip at least 0.31 um tall (pSD.a) runs above it along the row edge. The p-tap starts at 0.19 um so that the p-tap pSD of two taps facing across VSS keep 0.32 um (pSD.b).
     - Template tests of the n-tap and p-tap bounds and of the tap's pSD cut, each with a case 5 nm past. The abutment check of ``signoff run``, which puts taps against taps in every flip.
   * - R7
     - Nothing times data against ``CLK``. An input that changes just after the clock falls at the port still meets a high ``CLK`` behind the clock buffer, and the Liberty has only delay arcs, so OpenSTA has nothing to fail.
     - high
     - Each data pin gets setup and hold constraints against ``CLK`` from our bench, simulated again by ``signoff``, and the block's SDC constrains inputs against the clock port.
     - The four constraints of each data pin of ``dom_and2_x1`` in ``lib/``, found by the constraint search of ``char/``. The ``arcs`` check of ``signoff run`` simulates ``setup_rising`` and ``hold_rising`` again and disturbs them 30 % short. The block's OpenSTA report ``block/timing.rpt`` (``block/sta.tcl`` under ``block/block.sdc`` at tt and ss) times all four constraints on every data pin of both levels, and ``tests/block.test`` keeps it current. Its timing cases fail on a ``dom_and2_x1`` constraint at both corners: an input rising before its launching edge fails ``hold_falling`` (``tests/cases/block_early_input.sdc``), and an input falling after the next rising edge fails ``setup_rising`` (``tests/cases/block_late_input.sdc``).
   * - R8
     - A second keeper of doubled W at minimum L is 7.7 times stronger, so ``dom_and4_x1`` never evaluates at ss and the study would read the broken gate as a gain in critical charge.
     - medium
     - The second sizing doubles W at the drawn L. A sizing that stops evaluation is reported as such, with no delay and no charge.
     - ``keeper-strong`` in ``tests/upset.test``: a copy of the extracted ``dom_and2_x1`` with a 3.0 by 0.13 um keeper gives no evaluate delay at ss, and ``keeper-drawn`` gives the drawn keeper's 458 ps. The study then prints "does not evaluate" and gives that sizing no charge.
   * - R9
     - A strike that raises ``kg`` only turns the keeper off. With the stack off, ``Y`` moves by millivolts, so a third of the searches read above 200 fC.
     - medium
     - ``kg`` is struck with the input next to ``dyn`` at a stated noise voltage, and the plain ``kg`` strike is reported as not an upset site, with the time the keeper stays off.
     - The ``upset`` bench's output for ``dom_and2_x1``: with ``A`` low, 200 fC on ``kg`` does not upset the gate and holds the keeper off for 402 ps at tt and 506 ps at ss, and it is reported as not an upset site. With ``A`` at the noise voltage, ``kg`` upsets at 24.5 fC at tt and 14.5 fC at ss.

Second review
-------------

The second review found six cases by reading the plan, at a time when none of the parts they touch was built, so none could be simulated then. Each case held for the plan as written. Its rule stood in the description of its part (``doc/parts.md``), and the case kept a ``review:`` row in ``signoff/pending`` until a run showed it caught. S1 and S2 are caught by the block's timing cases and S4 to S6 by the upset study. S3 waits for the release gates.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - #
     - Case
     - Rule
     - Covered by
   * - S1
     - At ss, a first-level output that reaches the second gate just after ``CLK`` falls finds the foot off and the precharge on, so the second output stays 0. The plan's setup and hold do not cover a late rise, and OpenSTA follows the A to Y arc and finds no violation.
     - A setup of rising data against falling ``CLK`` and the matching hold.
     - ``setup_falling`` and ``hold_falling`` in ``lib/``, timed by the block's OpenSTA report on level 2 from level 1. The case ``tests/cases/block_late_rise.sdc`` cuts the high phase to 0.15 ns and fails ``setup_falling`` at level 2 at tt and ss.
   * - S2
     - Inputs launched by default from the rising clock edge are checked against the wrong edges, so inputs that change during evaluation pass with large slack.
     - Inputs change only while ``CLK`` is low and are launched with ``set_input_delay -clock_fall``, min and max.
     - ``block/block.sdc``, with the early and late input cases of ``tests/block.test``, which fail ``hold_falling`` and ``setup_rising``.
   * - S3
     - ``dom_ao22_x1`` shares ``dyn`` with two discharged inner nodes, as ``dom_and3_x1`` does, but only the AND3 and AND4 gates are checked, and the limit lets ``Y`` sit near 0.5 V, which can trip the next gate.
     - Every gate with series inputs is checked from discharged inner nodes, and a following domino gate must keep its output low.
     - Domino gate part.
   * - S4
     - The noisy ``kg`` strike on an AND gate raises only the input next to ``dyn`` while the other series inputs are off, so no path to VSS exists and the gate always looks safe.
     - The noisy input's series partners are held high and parallel branches off, and a test shows ``dyn`` discharging under the noise with the keeper removed.
     - The ``upset`` bench holds ``B`` high for the ``kg`` strike on ``dom_and2_x1`` (the ``gates`` table of ``upset/upset.tcl`` names each gate's series partners and parallel branches), and its run with the keeper removed shows ``dyn`` at 0 V with ``A`` at the noise voltage at both corners.
   * - S5
     - Both studied states hold ``Y`` low. With the stack conducting, ``Y`` is high and held by the output PMOS, which may need less charge to upset.
     - A third state with the stack conducting, struck the other way, and the least charge over all states held to the target.
     - The evaluate-on state of the ``upset`` bench, with ``dyn`` struck up and ``Y`` and ``kg`` down. On ``dom_and2_x1`` it gives 44.1 and 48.9 fC at tt, so it sets none of the rows. ``least-first`` and ``least-last`` in ``tests/upset.test`` pick the least of unequal states in both orders.
   * - S6
     - A gate that misses its critical-charge target is only printed, so the pending list can empty and a release be cut with an unmet margin.
     - Each missed target is a row in ``signoff/pending`` by gate, node, state and corner, and CI fails on a miss with no row.
     - The 18 ``*_qcrit_vs_kit`` rows of the specification are judged by ``signoff run``, which fails on a missed row that has no pending row. The three rows of ``dom_and2_x1`` miss and stand in ``signoff/pending`` with their ratios at both corners, the state that sets each one and its cause. The other 15 stand there until their cells are drawn.

Review of the changes after the static cells
--------------------------------------------

The plan changed after the static cells were measured, and this review read the changes against the requirements. OpenSTA with a toy domino Liberty found the falling-edge input launch sound, with setup checked against the next rising edge and hold against the launching edge, and a late and an early input each failed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - In ``dom_and2_x1`` with A = B = 1, once ``dyn`` has discharged, ``A`` falling at any time before ``CLK`` falls leaves ``Y`` at 1.20 V (schematic run at tt). A hold of falling data against the falling edge has no failure to find, and the ``arcs`` check, which makes every hold 30 % short, would fail on every data pin.
     - high
     - The second constraint is a hold against the rising edge, so an input that is high when ``CLK`` rises stays high until ``dyn`` has discharged. The block's early case is an input that rises before the falling edge that launches it.
     - The Liberty holds ``hold_rising``, never a hold of falling data against the falling edge. The ``arcs`` check simulates the rising-edge pair again. It cannot simulate ``setup_falling`` and ``hold_falling`` (a ``tool:`` row in ``signoff/pending``), so ``tests/char.test`` runs each 5 ps either side (``setup-falling-pulse``, ``hold-falling-pulse``). In the block's timing, the early case fails ``hold_falling`` and the late case ``setup_rising`` (``tests/block.test``).
   * - D2
     - PMOS diffusion 0.1 um from a cell's side, next to a mirrored copy, leaves two diffusions 0.20 um apart, under Act.b (0.21 um).
     - high
     - Diffusion keeps at least 0.105 um (half of Act.b) from a cell's side.
     - The template test's ``sides`` check (``diffusion_side_space`` in the template), on the ``.mag`` and on Activ in the GDS, with cases 5 nm past on the left and right sides and at the limit. The abutment check of ``signoff run``, which puts every pair of drawn row cells side by side in every flip.
   * - D3
     - The ``dom_and2_x1`` delay limit of 0.85 came from a schematic run with no junction or wiring capacitance, and the same sizing gave 0.95 with estimated junction and wiring capacitance. A locked limit can never be eased, and the release rows were to be written only after their cells were drawn.
     - medium
     - The locked limits rest on a probe with estimated parasitics and leave headroom (AND2 1.0, AND3 0.95, AND4 0.9, OR2 0.95, OR4 0.65, AO22 0.85, static cells 1.05). The aims are stretch rows, and every row, release cells included, is in the specification from the start.
     - The ``spec`` check of ``signoff run`` on the ``kit`` bench at tt and ss, where ``dom_and2_x1`` gave 0.897 and 0.901. The ``run-reference-typical`` test of ``tests/kit.test`` holds the bench's ``sg13g2_inv_1`` to the kit's typical Liberty at one table point within 3 %, with a swapped edge and a doubled delay as failing cases.
   * - D4
     - In the third upset state ``Y`` also falls at every precharge, so if ``CLK`` falls within 2 ns of the strike, every charge reads as an upset and the search returns 0.1 fC.
     - medium
     - ``CLK`` stays high for 2 ns plus the ``CLK`` to ``Y`` delay after the strike, and a run with zero charge must show no upset in every state.
     - The ``upset`` bench holds ``CLK`` high to the end of every evaluate run, 2 ns after the strike, and starts every state with a run with no charge, which must not upset and must find every node within 10 % of its held rail. Those runs are printed with the results at both corners.

Measurements taken with that review
-----------------------------------

These faults were found by measurement alongside the same review, not by reading the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - M1
     - The first ``inv_x1`` was 1.42 times slower than ``sg13g2_inv_1`` in an extracted FO4 stage and drew 1.40 times the supply charge, because ``A`` and ``Y`` ran as full-height Metal1 stripes 0.19 um apart (0.61 fF of coupling against 0.07 fF).
     - high
     - An input pin is only as long as its access needs, every signal pin holds at least two Via1 landings, and long parallel stripes of an input and the output are avoided.
     - The ``kit`` rows for ``inv_x1`` and ``buf_x2`` in ``signoff run`` at tt and ss. After the redraw to the pin rules, ``inv_x1`` gives 1.007 in delay and 1.002 in energy, and ``buf_x2`` 0.947 and 0.965, against 1.33, 1.43, 1.04 and 1.20 before. The template test's landing count covers the two-landing rule.
   * - M2
     - A block row that starts with ``inv_x1`` or ``buf_x2`` broke NW.c six times and pSD.b once at 73 % utilisation, because PMOS diffusion sits close to the side and the NWell ends there.
     - high
     - Every row begins and ends with ``fill1`` as its end cell, and the sign-off configuration names it as the library's end cap.
     - ``fill1`` is named as the end cap (``endcap`` in ``signoff/isdor.toml``). The routed block of ``block/pnr.tcl`` at 70 % utilisation or more, with ``fill1`` at both ends of every row, and the ``routed`` check of ``signoff run`` on it.
   * - M3
     - An extracted ``sg13g2_inv_1`` driven by a straight ramp of 96.6 ps (20 % to 80 %) into 23.4 fF was 9 to 13 % faster than the kit's own Liberty at tt and ss, and within 1 % when a kit inverter loaded to the same slew drove it. Tables made with straight ramps would look about 10 % better than the kit's in the datasheet comparison.
     - medium
     - Input edges are shaped like a gate's output. They come from the rising and falling ``normalized_driver_waveform`` tables of N1, not from a ``[models] waveform`` key.
     - ``reference-kit-liberty`` in ``tests/char.test``: the extracted ``sg13g2_inv_1``, driven from the Liberty's driver waveforms, within 3 % of the kit's typical and slow Liberty on both edges (-1.1 % at tt, -0.5 % at ss at most).
   * - M4
     - The clock energy of a domino gate, taken from the cell's own supply over an idle cycle, came out 0.0 fJ on schematic stand-ins, while the gate driving ``CLK`` spent about 3.7 fJ per cycle at tt.
     - low
     - The clock energy is the cell's own supply energy plus VDD times the charge into ``CLK``, as in N3.
     - The ``kit`` bench prints the clock energy of ``dom_and2_x1`` (3.13 fJ at tt), and the ``run-clock-energy`` test of ``tests/kit.test`` holds it within 25 % of the ``CLK`` pin capacitance times VDD squared, the capacitance coming from a slow-ramp run of its own (2.22 fF, 3.20 fJ).
   * - M5
     - Of 24 single-edit mutants of the four drawn cells (a fixed seed, run through ``make test``), 17 were killed. Six survivors each lost one of two Cont cuts from a source, drain or tap terminal, two of them by shrinking a cut below the 0.16 um square that Magic writes, and one was equivalent (poly grown inside a device).
     - medium
     - Every contacted terminal wide enough for two Cont cuts holds at least two.
     - The template test's ``contacts`` check, which counts the cuts that Magic writes into the GDS. Its cases are a terminal one cut short, one exactly at the 0.64 um where the second cut first fits with one and with two cuts, one just under it with one cut, a cut shrunk below 0.16 um, a stepped ``dom_and2_x1`` terminal, and a ``tap`` p-tap one cut short. The next mutant draw is not run yet.
   * - M6
     - On a schematic stand-in of ``dom_and2_x1``, the ``kg`` strike with ``A`` at 0.3 V (tt) or 0.27 V (ss) read above 200 fC, because the stack leaked too little to move ``dyn`` (14 mV) while the keeper was off. The study would report no figure for ``kg``.
     - medium
     - The noise voltage lies between the level where the keeper-off gate first loses ``dyn`` (about 0.5 V on the stand-in at tt) and the level where the keeper itself gives way, and both levels are printed. N4 sets one value per CI corner.
     - The ``upset`` bench prints both ends of each window at each corner (0.403 to 0.563 V at tt and 0.390 to 0.521 V at ss for the drawn ``dom_and2_x1``), and a run with the keeper removed shows ``dyn`` at 0 V 2 ns after the strike time with ``A`` at the noise voltage. ``kg`` then upsets at 24.5 and 14.5 fC, not above 200 fC.

Review of the changes after the second probes
---------------------------------------------

The plan changed again after those measurements, and this review read the changes with the requirements and the handling of input waveforms in ``signoff``, and ran schematic ngspice cases. The two-cut rule of M5 held, because two cuts need 0.64 um of diffusion against 1.04 um and 1.13 um of device band, and the inverter critical charges came within 4 % of a schematic run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - N1
     - The ``[models] waveform`` key of ``signoff`` holds one rising shape for every pin, edge, slew and corner. With the tt rising kit-inverter edge used that way, ``sg13g2_inv_1`` missed its Liberty by +4.5 % at ss on the falling input, and every other single measured edge missed by more than 3 % somewhere (-3.5 %, +4.1 %, -3.9 %).
     - high
     - The ``[models] waveform`` key is left out. Each corner's Liberty holds rising and falling ``normalized_driver_waveform`` tables, one row per grid slew, named on every input pin. ``signoff`` drives them when the key is absent, and the characteriser drives its own sources from them.
     - ``reference-kit-liberty`` and ``committed-waveforms`` in ``tests/char.test``. The configuration has no ``[models] waveform`` key, and every input pin of both Liberty files names ``kit_inverter_rise`` and ``kit_inverter_fall``.
   * - N2
     - A measured kit-inverter edge dips to -0.98 % of the swing and has 429 non-increasing samples in 2004, so ``signoff`` refuses it as a waveform and the ``arcs`` check fails for every cell.
     - medium
     - Each row is reduced to a strictly increasing table from share 0 to share 1.
     - ``edge-dipping-row`` in ``tests/char.test`` feeds a raw edge that dips 1 % and gets a strictly increasing row. ``edge-cut-short`` and ``edge-no-swing`` fail.
   * - N3
     - The clock energy taken from the supply of the ``CLK`` driver was 6.28 fJ at tt, of which 2.73 fJ was the driver's own, 1.77 times the pin's share, so the hand check against C times VDD squared would fail.
     - medium
     - The clock energy is the cell's own supply energy plus VDD times the charge into ``CLK``.
     - The ``run-clock-energy`` test of ``tests/kit.test``, as for M4. The bench counts the cell's own supply and VDD times the charge into ``CLK`` on its rising edge, never the driver's supply.
   * - N4
     - On a stand-in, the noise window of the ``kg`` strike was 0.425 to 0.576 V at tt and 0.418 to 0.524 V at ss, so 0.55 V, inside the tt window, upsets the gate at ss with no strike.
     - medium
     - The template holds one noise voltage per CI corner, inside the overlap of every gate's window at that corner for both keeper sizings. The study prints the windows and fails when a value lies outside one or an overlap is empty.
     - ``upset_noise_v`` in ``tech/template.tcl`` (0.50 V at tt, 0.47 V at ss). The ``upset`` bench prints every window and their overlap and stops when the noise voltage lies outside a window or the windows do not overlap. ``tests/upset.test`` holds that check with a noise voltage 0.1 mV under and over a window, a narrower window given first and last, and two windows that do not overlap.
   * - N5
     - The kit ships no Liberty at sf or fs, so the ``sg13g2_inv_1`` cross-check at one table point per corner cannot run under ``make corners``.
     - low
     - The cross-check runs at tt and ss in CI and at ff under ``make corners``, and sf and fs are written down as not compared.
     - Comes with the characterisation and corners parts: the output of ``make corners``.

Review of the changes after the central block
---------------------------------------------

This review read the changes to the constraint search and the upset study after the central cells, the block and a first measurement of the drawn ``dom_and2_x1``'s critical charges.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - T1
     - Every ``dyn`` row is structurally short (0.18 at ss, 0.15 at tt, at best 0.34 with a short keeper), so with binding rows no release is cut, and a row that passes and later drops to 0.98 fails CI.
     - high
     - The rows stay binding and pending, so a lost margin shows in the change that lost it and no release is cut with an unmet margin. After three recorded design attempts a row may get the command's ``out_of_reach`` record, which lets a measured, unmet row stand at a release while it stays pending and printed.
     - The ``spec`` check of ``signoff run`` on the ``upset`` bench, and ``signoff/pending``, where ``dom_and2_x1_dyn_qcrit_vs_kit`` stands at 0.150 (tt) and 0.182 (ss). No design attempt is recorded yet, so no row has ``out_of_reach``.
   * - T2
     - Starting each constraint bisection from the neighbouring grid value barely helps. Neighbouring values on the kit's 4 by 4 grid differ by a median of 107 ps at ss, so a narrow bracket still averages 15.1 transients per value, and the release would take about 35 min per corner against a 10 min budget, and CI about 75 min.
     - high
     - The constraints are searched on a continuous margin, each value from a prediction out of the values already found, in a 16 ps bracket that is widened only where it holds no sign change and closed to the same 0.25 ps by regula falsi. The step margin of ``hold_rising``, where the keeper latches ``dyn``, is bisected inside that bracket. The characterisation share of CI is 20 min on 2 cores.
     - ``build/char/report.txt`` and the log of ``.ci/run`` give the transients per constraint value: for ``dom_and2_x1`` 6.16 at tt and 6.33 at ss, against 17.3 for the bisection, and 5.70 and 5.94 on its second pin, so the release's 19 data pins project to about 6.0 and 6.2 per value, some 7,300 to 7,500 transients per corner. The Liberty of the new search lay within 0.42 ps (0.34 %) of the bisection's, inside the 1 % of the ``rebuilt`` check. ``tests/search.test`` runs the search on brackets that widen once and twice, on a range with no sign change, and on margins that are flat or fall back, each of which must fail.
   * - T3
     - The sizing rule left out evaluate on. ``Y`` there is held high by the 1.12 um PMOS (31.4 fC, 0.94 at ss), which a wider NMOS does not help, and ``dyn`` is held low by three series devices (28.6 fC, 0.86), which no keeper helps. A strong conditional keeper that turns on once ``dyn`` reads high would latch a struck ``dyn`` high.
     - medium
     - The output PMOS, the stack and the foot were sized by the study as well. On copies of the extracted netlist, ``Y`` in evaluate on reaches the target only with an output PMOS of 1.30 um and ``dyn`` in evaluate on only with a stack and foot of 1.40 um, each beyond the band that a single finger fills, and a second stack finger does not fit 8 sites. Both states stay short and pending, and the phase-2 conditional keeper is to be simulated in evaluate on before it is counted on.
     - The sizing table on the ``dom_and2_x1`` page, made by ``upset/sizing.tcl`` (``tests/sizing.test``), and the evaluate-on rows of the ``upset`` bench of ``signoff run``, which ``signoff/pending`` lists with their figures.
   * - T4
     - ``signoff`` puts the corner's models, temperature and supply into a deck's main circuit only. A circuit loaded with ``source`` ran at 27 C and its own 1.2 V while the main circuit ran at 125 C, and no guard fired, so ss rows would read 0.85 where the gate gives 0.53.
     - high
     - The study is a ``command`` bench whose every circuit includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and each circuit prints the temperature and supply of its operating point, which the study holds to ``SIGNOFF_TEMP`` and ``SIGNOFF_VDD``.
     - ``session-wrong-temperature`` in ``tests/upset.test`` loads a circuit without the corner's temperature into a real session at ss, which runs at 27 C and must fail, and ``conditions-wrong-temperature`` and ``conditions-wrong-supply`` do the same on printed output. Every circuit line of the ``upset`` bench's log shows 25.00 C and 1.2000 V at tt, and 125.00 C and 1.0800 V at ss.

Faults found after the release gates
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - F1
     - ``setup_rising`` ran from the operating point, whose endless precharge leaves the inner nodes high, so ``dom_and4_x1``'s ``A`` read 7 to 11 ps short.
     - high
     - These runs start after a clocked cycle.
     - The ``clocked`` row of ``signoff run``.
