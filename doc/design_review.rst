Design review findings
======================

These tables follow each finding of the reviews of the CUSP plan to the test or run that covers it. A finding is closed when that test exists in this repository and passes, and the last column is brought up to date as each one lands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - R1
     - The first island drew nBuLay up to 4.2 um and a band up to 4.81 um, which reaches under the PMOS of the flipped row above (its diffusion starts at 3.96 um). Magic reads that P+ as a pnpMPA, so routed LVS would fail under every ``_bb`` cell.
     - serious
     - All drawn nBuLay stays inside the row, from 0.82 um to the 3.78 um top edge, with isolated Activ from 2.06 to 2.54 um and the NWell hole from 1.67 to 2.93 um. The island sits mid-cell with a drawn band from 2.75 to 3.78 um joining the kit's derived nBuLay (CUSP architecture, section Body-biased variants and the isolated p-well).
     - ``make island`` (``scripts/island_trial.py``, ``doc/island_trial.md``) puts the island through the kit's DRC and a Magic extraction with flipped sg13g2_dfrbp_1, sg13g2_inv_1, sg13g2_fill_1 and sg13g2_mux4_1 rows above, below and beside it. The one-row island of this fix passed every kit neighbour with its bulk on VBN, but failed against its own copy below (R27), so the island is now double height with nothing drawn outside its two rows. The routed block part waits for the block to place cusp_isotap_1 and the ``_bb`` cells.
     - yes, except the routed block
   * - R2
     - With a 2.507 ns clock slew, CLK hardly moves during a 50 ps delay chain. A stand-in AND-type generator then gave a 13 ps runt pulse peaking at 57% of VDD at ff, so nothing was captured and the CG-PTFF window stayed shut.
     - serious
     - Every pulsed flip-flop buffers CLK through two inverters. The stand-in then gave a 77 ps pulse at ff that stayed within 1 ps from the fastest to the slowest slew.
     - The pulse bench, which prints the least margin over the Liberty clock slews at every corner, and the pulse_margin rows.
     - not yet
   * - R3
     - The CI budget assumed 0.1 s per transistor per 100 ns of simulation, but the measured cost is 0.3 s at a 10 ps step and 1.3 s at 2 ps. With 2 ps steps, 1,200 capture samples and full bisections, CI would take 78 to 216 minutes on 8 cores.
     - serious
     - Timing runs use a 5 ps step, which gives 279.9 ps on a 10-stage chain against 279.6 ps at 1 ps. Bisections start warm inside one ngspice session, the stream runs at 20 ps as a functional check, searches use two-cycle decks, and the study takes 200 samples per replica-path cell and 50 per TG cell. The budget is rebuilt from measured rates (CUSP architecture, section Sign-off and CI).
     - Every CI run writes the wall time, CPU-seconds and ``nproc`` of each stage to ``build/ci_times.txt`` (``scripts/stage`` and ``.ci/run``), and a stage past its CPU budget counts as a defect (R13).
     - yes
   * - R4
     - The first keeper bench held CLK high with D equal to Q and watched K droop for 1 us. Without a keeper, K still settled only 0.4 to 1.4% below VDD at every corner, so the bench could not tell a keeper from none.
     - serious
     - The bench now disturbs K as real use does. CLK stays high after the window while D toggles against Q four times, and the bench records the lowest K and whether G_CLK and Q stay still. A sketch without the keeper dropped K to 0.70 V at tt.
     - The keeper rows, which the keeper_cut_design fault must fail.
     - not yet
   * - R5
     - A fault or study item that is built but still missed needs a pending row. The locked list could only shrink, and a row added ahead of time fails while nothing stands under it.
     - serious
     - The locked list names every row that may ever stand, including each fault as a listed miss. The project's list copies only the rows that are true now and drops each one once nothing fails under it.
     - The lock check of ``signoff run`` on every CI run.
     - yes
   * - R6
     - The kit's ``.spiceinit`` loads its OSDI models from ``$PDK_ROOT/$PDK``, and this machine sets ``PDK=sky130A``. Every ngspice run of the project would then start without a MOS model.
     - moderate
     - Each ngspice run the project starts sets ``PDK=ihp-sg13g2``.
     - A one-inverter deck run with ``PDK=sky130A`` in the environment must give the expected delay, in ``tests/test_spice.py``.
     - yes
   * - R7
     - The flow buffers input ports by default. A kit buffer would then drive the wells from port ``vbn`` and hold them at 0 V whatever the port carries, and routed LVS would still pass.
     - moderate
     - The block's flow configuration sets ``DONT_BUFFER_PORTS = 1`` and leaves the ``vbn`` net alone.
     - A block test that reads ``6_final.odb`` and expects ``vbn`` to reach only the port and VBN pins.
     - not yet
   * - R8
     - A 0.99 yield limit over 200 samples passes with two misses, so it cannot tell 99% from 97%. A clean 200 of 200 shows only a yield of at least 98.5% at 95% confidence, and every cell with more than about 2.6 sigma of margin reads 1.000, the unmatched specimen included.
     - moderate
     - The study report prints the one-sided 95% bound beside each yield together with the mean and sigma of the capture margin. Stretch rows hold the margin at the mean less three sigma.
     - The capture_margin rows in the library and study configurations.
     - not yet
   * - R9
     - One 5 nm step on a 0.48 um island device is a 1.04% change, which LVS already catches. The replica_wider fault would then show nothing that the replica deck adds.
     - minor
     - The fault widens a replica of at least 0.5 um in a plain cell, where LVS tolerates the step.
     - The replica deck case wide_copy_step_wider, a 1.0 um pair whose replica is drawn 1.005 um while the schematic keeps 1.0 um, which the deck fails (``tests/test_replica_deck.py``). The replica_wider fault widens XN20 of cusp_rppff_1, because no replica of the plain cells is 0.5 um wide or more. At 0.48 um the step is 1.04%, and ``signoff``'s lvs failed the patched copy as well, so the fault does not show the point of this row.
     - case only
   * - R10
     - The 0.48 um limit on island device width was said to follow from the cited rules. With a band above the row it could reach 0.94 um.
     - moderate
     - Keeping nBuLay inside the row (R1) leaves nothing above 3.78 um. The limit then follows from nmosi.b on both sides of nBuLay from 0.82 to 3.78 um (SG13G2 Layout Rules, section 6.5).
     - The island trial of R1. In the double-height island of R27 nmosi.b no longer caps the width, because nBuLay spans 5.6 um, and isolated devices keep 0.48 um to match their latch devices (``ISOLATED_W`` in ``cusp/layout/island.py``). ``tests/test_island.py`` holds the island's edges to nmosi.b, nmosi.c and nmosi.d.
     - yes
   * - R11
     - The study configuration was expected to fail its lock check because it had no locked limits file of its own.
     - not a fault
     - A run showed the lock passing, with a note that the study's limits are its own. A locked study limits file was added anyway so that the study runs at the library's corners.
     - The lock check of ``signoff run`` on the study (``signoff/study.toml``).
     - yes

Two questions stayed open after the review, whether the off precharge device's leakage holds K up without a keeper and whether the CG-PTFF window survives slow clock slews. The R4 keeper bench and the R2 pulse bench answer them.

Cases from the second review
----------------------------

A second reading of the plan raised four cases. None of the parts they concern is built yet, so each one is written below as the rule that part must follow, and the reason of its row in ``signoff/pending`` carries the same rule until the part lands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 20 8

   * - No.
     - Failing case
     - Rule for the part
     - Pending row
     - State
   * - S1
     - A pulsed latch is transparent while the pulse is high, so D arriving late inside the pulse is still captured but Q leaves late. A setup time found by capture alone can then be negative by most of the pulse width, and static timing would launch Q earlier than the silicon does.
     - The characteriser takes setup as the latest D arrival that is captured and keeps CLK to Q within 5% of its value with early D, for every flip-flop and corner.
     - ``cusp:liberty:*``
     - not built
   * - S2
     - The body-biased cells are trimmed over VBN from -0.3 to +0.3 V, but pulse margin and Liberty are taken at VBN = 0. At +0.3 V the replica is faster and the pulse can fall below the latch's capture width, whose devices stay on the grounded substrate. At -0.3 V the pulse closes later and the true hold time grows.
     - The pulse bench prints the least margin over VBN of -0.3, 0 and +0.3 V at every corner, and Liberty of the ``_bb`` cells holds the worst setup and hold over that range.
     - ``cusp:spec:pulse_margin_*bb*``
     - not built
   * - S3
     - In the CG-PTFF the hold time depends on the earlier Q. With D equal to Q at the edge no pulse is due, but a late change of D inside the K window still discharges K and fires the pulse, so hold in that state can exceed the one found from the usual start.
     - Every setup and hold search of the CG-PTFF starts from both earlier Q states, D equal to Q included, and Liberty holds the worse result.
     - ``cusp:arcs:cusp_cgpff_1*``
     - not built
   * - S4
     - The replica deck compares only the pairs that carry REPLICA texts, so a pair whose texts are missing or misspelt is skipped, and a cell with no texts at all passes.
     - Each schematic lists its expected replica pairs by device name, and the deck fails a listed pair that is unmarked, marked once, marked twice or marked on another device.
     - None left. The replica deck cases unmarked, ref_marked_only, copy_marked_only, ref_marked_twice, copy_on_another_device, ref_off_gate and misspelt_pair (``tests/test_replica_deck.py``).
     - built

Review after the first cell
---------------------------

Two findings came in after cusp_tgpff_1 was drawn, one on routing the cell in a block and one on how the CI budget is counted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - R12
     - cusp_tgpff_1 passed every drawn check but could not be routed. The kit's tech LEF makes Metal2 vertical, and the cell ran eleven horizontal Metal2 wires (6.6 um²) across its pin columns. An 8-stage chain with kit buffers, placed and routed by OpenROAD without Liberty, stopped at pin access with DRT-0073 (no access point) on D of every instance, and on Q of every instance once D was left open. The same chain of sg13g2_dfrbpq_1 routed with 0 violations. Reading the LEF shows that no via1 landing fits on D at all.
     - serious
     - Nets inside a cell are routed on Metal1, as in the kit's cells, and Metal2 is used only for short vertical jumpers clear of the pins. Every signal pin keeps via1 landings on two Metal2 tracks (CUSP architecture, section Layout generation). The router now draws no Metal2 at all, and gate lines with poly straps carry the crossings a single metal layer cannot.
     - The routing trial in ``block/``, an OpenROAD script that places chains of the drawn flip-flops with kit buffers and inverters at all seven Metal2 track phases and routes them. The Makefile runs it in CI for every drawn row cell until the full block replaces it, and ``tests/test_trial.py`` runs it on a copy of the old LEF and expects the pin-access failure.
     - yes
   * - R13
     - The CI budget was counted in wall time on 8 cores, but the kind of machine CI runs on is promised only 2 cores, and a run past CI's 120-minute cap does not land.
     - moderate
     - The budget is counted in CPU-seconds, the user and system time of every process of a stage (CUSP architecture, section Sign-off and CI).
     - ``scripts/stage`` writes the wall time, CPU-seconds, exit status and ``nproc`` of every stage to ``build/ci_times.txt``, and ``.ci/run`` writes the install stage the same way.
     - yes

Review of the changed plan
--------------------------

Once R12 and R13 were written into the plan, the changed parts were worked through again. The track pitches were checked against the flow platform's ``make_tracks.tcl`` and the budget was recounted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - R14
     - The characterisation budget counted three flip-flops at about 210 CPU-s each, but six are characterised, S3 doubles the searches of the CG-PTFF and S2 triples those of the ``_bb`` cells. Recounted, characterisation came to 8,760 CPU-s against the 4,500 planned.
     - serious
     - The CG-PTFF runs its hold searches from both earlier Q states. The ``_bb`` cells are searched at VBN of -0.3 and +0.3 V at one grid point and derated, not over the full grid. The stage budgets were recounted to 9,000 CPU-s in all (CUSP architecture, section Sign-off and CI).
     - The CPU-seconds of the characterisation stages in ``build/ci_times.txt``, and a derating test that compares the derated result at a second grid point.
     - in part: the ``lib`` stage took 742.5 CPU-s for two flip-flops at three corners in the CI run at ec93899, against 1,514 to 2,216 CPU-s before the characteriser started its runs from stored node voltages. The clock-gated cell has no layout. Its schematic netlist, searched from both states at three corners, took 896 CPU-s in a working-tree run, so the three would come to about 1,640 CPU-s before that cell's parasitics are added
   * - R15
     - 900 capture samples at about 7 CPU-s each take 6,300 CPU-s, more than the 6,000 given to the whole ``signoff run``. All of CI came to about 17,000 CPU-s, which is about 143 minutes on 2 cores and past CI's cap.
     - serious
     - A capture sample is held near 3.7 CPU-s by running the paper's stream at 20 ps steps and the short pulse and capture decks at 5 ps, in one ngspice session. The total of 9,000 CPU-s is about 75 minutes on 2 cores, which misses the specification's 60 minutes and is a known limit of the plan.
     - The CPU-seconds of the ``signoff run`` stages in ``build/ci_times.txt`` once the capture bench runs there.
     - not yet
   * - R16
     - In the CG-PTFF state where Q already equals the new D, an early D fires no pulse. Q then has no edge, and the 5% push-out of S1 has nothing to measure against, so a setup search would end at its bound or accept a glitch.
     - serious
     - The push-out applies where Q switches. In the other state Q must stay within 10% of its rail (CUSP architecture, section Views and characterisation).
     - A characteriser test with both start states of the CG-PTFF, run in both orders.
     - in part: ``test_constraint_takes_the_worse_state`` takes the worse of two start states in both orders, and ``test_hold_with_q_held`` and ``test_hold_with_q_moving`` hold both criteria to the hand figures of an ideal pulsed latch (``tests/test_characterise.py``). The CG-PTFF has no layout, so no extracted netlist to search, and its searches were run from both states on the schematic netlist at tt, ss and ff. That run found starting states read 0.2 ns after the init clock, while the window delay at ss was still mid-swing, and a held-state setup more than 1 ns after the clock. Both were mended, and its tables are not committed
   * - R17
     - The flow's platform lays Metal2 tracks on a 0.42 um pitch, not the tech LEF's 0.48 um, so a cell on the 0.48 um site meets the tracks in seven phases. Two landings 0.48 um apart never both fall on tracks.
     - moderate
     - Every signal pin gives an access point in each of the seven phases (CUSP architecture, section Layout generation).
     - The routing trial of R12, which places every cell at all seven phases, and ``test_signal_pin_gives_a_bar_for_every_track_phase`` in ``tests/test_layout.py``, which holds each pin to a Metal1 bar of at least 0.42 + 0.29 um.
     - yes
   * - R18
     - The drain columns of cusp_tgpff_1 run from 0.55 to 3.17 um. That leaves 0.33 and 0.39 um to the rails, where a Metal1 wire crossing the column needs 0.52 um. The Metal2 wires of the first layout cross there, and a Metal1 router would fail without saying why.
     - moderate
     - Before it writes a layout, the generator checks that every inner net closes and names any net that does not. Output columns run to the cell edge, and drain contacts are shortened where a net must pass.
     - A layout test in ``tests/test_layout.py`` in which a net cannot close and the generator fails with that net's name (``test_router_names_a_net_that_cannot_close``).
     - yes

Review after the block
----------------------

The plan was read again once the block was routed, and two more findings came from runs that used none of the project's code. Each one was checked and the plan fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - R19
     - cusp_cgpff_1 (47 devices) does not close on Metal1 in one row. About 120 route attempts with up to 12 vertical Metal2 jumpers left 1 to 3 nets sharing wires, because its blocks form a ring (latch, pulse generator, keeper and replica, K pull-down, back to the latch) that needs 5 or 6 nets across its narrowest cut where 5 levels are free.
     - serious
     - Horizontal Metal2 is allowed in a cell's interior where Metal1 cannot close, at least 0.6 um in x from every signal pin bar and 0.48 um from the cell's sides, with double height as the fallback (CUSP architecture, section Layout generation). The router now offers it on every other level, dearer than Metal1. cusp_cgpff_1 closes in 52 sites with six Metal2 wires (7.91 um²).
     - ``tests/test_metal2.py``: ``test_pin_clearance_at_the_limit`` and the two side clearance tests route just inside and 5 nm past each clearance, and ``test_route_with_metal2_by_a_pin_bar_is_refused`` expects the refusal to name the rule. The routing trial places cusp_cgpff_1 at all seven phases in both orientations and in the mixed chain, the block holds four instances for ``signoff``'s ``routed`` check (``test_block_holds_four_clock_gated_flops``), and the ``keeper_cut_layout`` fault must fail its LVS.
     - yes
   * - R20
     - The Verilog models took the greatest entry of each constraint table, so cusp_tgpff_1 asked for a 4.18 ns clock width and 1.06 ns of setup and of hold. A simulator that enforces them flags every cycle of a clock faster than about 120 MHz, the paper's 500 MHz bench included.
     - serious
     - Delays are read at 0.0966 ns and 0.0234 pF, setup, hold and width at the constraint grid's 0.0186 ns, with ``$setuphold`` and ``$width`` and a notifier that sets Q to X, as in the kit's models (CUSP architecture, section Views and characterisation).
     - ``tests/test_verilog.py``: ``test_committed_model_matches_liberty`` compares every ``specify`` figure of both committed models with its Liberty entry, and ``test_paper_stream_in_opensta`` times the paper's 500 MHz stream through both cells in OpenSTA with no setup or hold violation.
     - yes
   * - R23
     - Icarus Verilog ignores ``$setuphold``, ``$width`` and the SETUP and HOLD of SDF, so a gate-level test can show neither a violation nor its absence. The constraint grid has no 0.097 ns point, so one stated point was really two.
     - moderate
     - Both points are stated in the models and the README, the models are tested against their Liberty entries, and the 500 MHz stream is timed in OpenSTA (R20). The README says that a violation shows only in a simulator that enforces timing checks.
     - The tests of R20, and ``test_paper_stream_in_iverilog``, which runs the paper's stream through both models in Icarus and checks Q cycle by cycle. The notifier itself cannot be exercised on this machine.
     - yes
   * - R21
     - A capture sample was budgeted at 3.7 CPU-s for every cell, but at about 0.23 CPU-s per device a sample of cusp_cgpff_1 with its pulse deck and three capture probes costs about 11.6 CPU-s, and the whole of CI comes to about 16,000 CPU-s.
     - serious
     - Capture samples are budgeted as device count times the measured rate, and one real sample of the extracted cusp_cgpff_1 is timed before the tolerance study is built.
     - ``cusp/characterise/sample.py`` runs one sample (the paper's stream at 20 ps, one pulse and three capture probes at 5 ps) in one ngspice session, with the capture copy drawing the same mismatch as the cell (``tests/test_sample.py``). One sample of the extracted cusp_cgpff_1 took 10.2 CPU-s in a working-tree run (README, section Characterisation).
     - in part: the sample is timed, but the sample plan and the CI budget are not yet fitted to it
   * - R24
     - The plan said the kit's cells draw no Metal2, but sg13g2_sdfbbp_1 draws a horizontal Metal2 wire from x = 8.635 to 13.32 um at y = 1.58 to 1.78 um, within the x range of its SET_B pin.
     - minor
     - The plan names it as the kit's own case of horizontal Metal2, and the routing trial places it beside our cells.
     - ``make trial`` chains sg13g2_sdfbbp_1 beside our flip-flops at all seven phases in both orientations.
     - yes
   * - R25
     - Setup entries were 1.2 to 5.8 ps optimistic. With D at the Liberty setup edge of cusp_tgpff_1 (tt, 0.0186 ns slews, 1 fF, 2 ps step), CLK to Q was 222.3 ps against 210.5 ps, past the 5% push-out. The searches ran at a 15 ps step. At a 2.507 ns D slew, hold passes, fails and passes within 40 ps, and one entry sat 1.5 ps on the wrong side.
     - moderate
     - Each search closes its bracket at a 10 ps step and then judges the answer at 2 ps, moving it up past every failure found until it passes. At D slews of 0.5 ns and more, coarse trials 15 and 40 ps above each answer look for a failure there.
     - ``make judge`` runs every setup and hold entry of both drawn cells at tt once more at 2 ps from the Liberty file, and fails on any entry that fails (``cusp/characterise/judge.py``). In ``tests/test_characterise.py``, ``test_answer_goes_past_a_failure_above_it`` searches a synthetic criterion that passes, fails and passes, from below and from above, and ``test_optimistic_coarse_answer_moves_up_at_the_fine_step`` one whose coarse answer is optimistic.
     - yes
   * - R26
     - Hold had no push-out bound. On the kit's sg13g2_dfrbpq_1 our characteriser gave holds at which CLK to Q was 114% and 212% longer than nominal, so static timing would launch Q far earlier than the cell does.
     - moderate
     - Hold keeps CLK to Q within 5% of its value with D held, as setup does (CUSP architecture, section Views and characterisation).
     - ``test_hold_is_the_five_percent_push_out`` holds the search to a hand figure on an ideal sense-amplifier flip-flop, whose hold is set by the push-out bound alone, and ``test_hold_just_past_the_push_out_fails`` judges that cell at 4.5% and 5.5% of push-out (``tests/test_characterise.py``). ``make judge`` covers the hold entries of R25.
     - yes
   * - R22
     - A flipped sg13g2_mux4_1 above an island reaches down to 1.615 um in its own frame. Over a hole whose top is 2.93 um the merged NWell is 3.015 um high, past the 2.99 um at which the kit's DRC derives nBuLay, and NBL.b fails.
     - moderate
     - The hole's top moved to 2.98 um, and mux4_1 joined the cells placed above and below in the island trial.
     - ``make island`` places mux4_1 rows above and below the one-row island (hole top 2.98 um) and the double-height island at five site offsets each, with no DRC error (``doc/island_trial_report.md``). In the double-height island the hole's top is the upper NWell band, 5.53 um, and a mux4_1 row above shares the VDD rail 2.03 um higher.
     - yes

Findings of the island trial
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - R27
     - The one-row island fails against its own copy flipped below it. The two nBuLays are 1.64 um apart across the shared VSS rail, and in a placement of cells alone the two cells' VDD rails, and so their NWells and nBuLays, are different nets. The kit's DRC then asks for 3.2 um (NBL.c), 2.2 um (NBL.d) and 1.8 um (NW.b1). nBuLay starting 1.6 um above VSS leaves no room for isolated Activ under nmosi.b inside the row.
     - serious
     - The island is double height, VDD at the bottom and top and VSS in the middle, with the hole filling the NMOS bands of both rows. Two islands now meet only across a shared VDD rail, where their wells are one net (``doc/island_trial.md``).
     - ``make island``: the one-row island's own_below row shows the three errors, and the double-height island and cusp_isotap_1 are clean in all 50 and 105 configurations, with every isolated NMOS's bulk on its own VBN in Magic. The routing trial places 14 cusp_isotap_1 on a ``vbn`` net at every track phase.
     - yes
   * - R28
     - The plan lists ``signoff``'s lvs as a catcher of ``island_untapped``. In cusp_isotap_1 no device has its bulk in the island, so a floating island changes nothing that LVS compares, and drc, lvs, lef and pex all pass the patched copy.
     - minor
     - None in the cell. The isolation deck catches it (``isolation.tap``), and in a ``_bb`` cell the floating bulk of the isolated NMOS is what LVS would see.
     - The ``island_untapped`` fault, caught by ``python3 -m cusp.check`` only.
     - yes
   * - R30
     - The plan lists the isotap bench as a catcher of ``bias_on_vss``. Under that fault ``signoff`` stops extracting cusp_isotap_1, because its ports VBN and VSS are shorted, so the bench gives no value at any corner, which ``signoff`` counts as an error and not as a caught fault.
     - minor
     - None. ``signoff``'s lvs and the bias deck catch the fault. The bench was not run on the patched cell outside ``signoff``.
     - The ``bias_on_vss`` and ``bias_on_vss_lvs`` faults in ``signoff/cusp.toml``.
     - yes
   * - R29
     - ``signoff``'s abutment check lays a double-height cell in bands with VSS at the bottom, single-height cells R0 below and MX above. cusp_isotap_1 has VDD at the bottom, so every junction in its band meets VDD against VSS and fails NW.a, NW.c, NW.d and others, also between our single-height cells placed in that band.
     - moderate
     - The check cannot serve this cell, so its ``rows_7.56um`` items stand in ``signoff/pending`` with a reason starting 'tool:'. The island trial stands in, with kit cells, our flip-flops and its own copies beside, above and below it.
     - ``make island`` (105 configurations of cusp_isotap_1). It covers six kit cells, among them the three that the abutment check uses, and our three flip-flops, not every kit cell.
     - in part

Found in use
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - I31
     - After gated edges or a long idle, cusp_cgpff_1 needed setups up to 118 ps later than its Liberty.
     - serious
     - Setup searches where Q switches also start after 1, 3 and 1000 gated edges.
     - Row setup_history_cgpff.
     - yes
