Design review
=============

This table follows every finding of the two reviews of the library plan to the fix that was made and to the test or run that covers it. A row whose test belongs to a part that is not built yet names that part, and the part has a row in ``signoff/pending``.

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
     - Comes with the upset study part: its printed transient count and time per corner, and a 1 ps against 5 ps comparison at one point.
   * - R5
     - With only the central cells, an OR level needs ``inv_x1`` before a second ``dom_and2_x1``, which then sees a falling input during evaluation and computes a wrong result that neither ``routed`` nor OpenSTA checks.
     - medium
     - The central block is a two-level ``dom_and2_x1`` tree, and ``inv_x1`` appears only behind an output buffer.
     - Comes with the routed block part: a logic simulation of the block netlist with our Verilog models against the intended function.
   * - R6
     - A pSD band reaching 0.31 um past the row edge covers the n-tap of a tap that faces the cell across the VDD rail (pSD.d1) and unties the NWell.
     - medium
     - The band stops at the row edge. The kit's DRC in the abutment check then showed two more faults of the plan's n-tap bounds (1.86 to 3.33 um): two taps facing each other across VDD put their n-taps 0.06 um apart (Act.b, 0.21 um), and a tap facing another one shifted by one site left a 0.28 um gap between their pSD cuts (pSD.b, 0.31 um). The n-tap now stops at 3.02 um, so that a full-width band strip at least 0.31 um tall (pSD.a) runs above it along the row edge. The p-tap starts at 0.19 um so that the p-tap pSD of two taps facing across VSS keep 0.32 um (pSD.b).
     - Template tests of the n-tap and p-tap bounds and of the tap's pSD cut, each with a case 5 nm past. The abutment check of ``signoff run``, which puts taps against taps in every flip.
   * - R7
     - Nothing times data against ``CLK``. An input that changes just after the clock falls at the port still meets a high ``CLK`` behind the clock buffer, and the Liberty has only delay arcs, so OpenSTA has nothing to fail.
     - high
     - Each data pin gets setup and hold constraints against ``CLK`` from our bench, simulated again by ``signoff``, and the block's SDC constrains inputs against the clock port.
     - Comes with the characterisation part (the ``arcs`` check on the constraints) and the routed block part (its OpenSTA report).
   * - R8
     - A second keeper of doubled W at minimum L is 7.7 times stronger, so ``dom_and4_x1`` never evaluates at ss and the study would read the broken gate as a gain in critical charge.
     - medium
     - The second sizing doubles W at the drawn L. A sizing that stops evaluation is reported as such, with no delay and no charge.
     - Comes with the upset study part: a test with a keeper strong enough to stop evaluation, which must be reported as not evaluating.
   * - R9
     - A strike that raises ``kg`` only turns the keeper off. With the stack off, ``Y`` moves by millivolts, so a third of the searches read above 200 fC.
     - medium
     - ``kg`` is struck with the input next to ``dyn`` at a stated noise voltage, and the plain ``kg`` strike is reported as not an upset site, with the time the keeper stays off.
     - Comes with the upset study part: its output for ``kg`` in both forms on ``dom_and2_x1``.

Second review
-------------

The second review found six cases by reading the plan. Each part that they touch is not built yet, so none could be simulated. Each case held for the plan as written. Its rule now stands in the description of its part (``doc/parts.md``) and the case has a ``review:`` row in ``signoff/pending``.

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
     - Characterisation and routed block parts.
   * - S2
     - Inputs launched by default from the rising clock edge are checked against the wrong edges, so inputs that change during evaluation pass with large slack.
     - Inputs change only while ``CLK`` is low and are launched with ``set_input_delay -clock_fall``, min and max.
     - Routed block part: one input changing too early and one too late, each of which must fail.
   * - S3
     - ``dom_ao22_x1`` shares ``dyn`` with two discharged inner nodes, as ``dom_and3_x1`` does, but only the AND3 and AND4 gates are checked, and the limit lets ``Y`` sit near 0.5 V, which can trip the next gate.
     - Every gate with series inputs is checked from discharged inner nodes, and a following domino gate must keep its output low.
     - Domino gate part.
   * - S4
     - The noisy ``kg`` strike on an AND gate raises only the input next to ``dyn`` while the other series inputs are off, so no path to VSS exists and the gate always looks safe.
     - The noisy input's series partners are held high and parallel branches off, and a test shows ``dyn`` discharging under the noise with the keeper removed.
     - Upset study part.
   * - S5
     - Both studied states hold ``Y`` low. With the stack conducting, ``Y`` is high and held by the output PMOS, which may need less charge to upset.
     - A third state with the stack conducting, struck the other way, and the least charge over all states held to the target.
     - Upset study part.
   * - S6
     - A gate that misses its critical-charge target is only printed, so the pending list can empty and a release be cut with an unmet margin.
     - Each missed target is a row in ``signoff/pending`` by gate, node, state and corner, and CI fails on a miss with no row.
     - Upset study part.
