# CUSP

CUSP is a small standard-cell library of pulse-triggered flip-flops for IHP SG13G2, together with KLayout QA decks that check what the kit's DRC and LVS leave open in body-biased pulsed flip-flops. The cells are the three flip-flops of the clock-gated adaptive PTFF paper (a TG pulsed latch, a replica-path flip-flop and the clock-gated adaptive flip-flop), a body-biased variant of each whose pulse-width devices sit in an isolated p-well, an isolated-well tap, tie cells and a filler. Every cell is drawn by our own klayout.db scripts from one rule table, in 3.78 um rows that abut the kit's sg13g2_stdcell cells.

The decks answer three questions the kit's checks do not ask. Does every isolated NMOS sit in a closed, tapped isolated p-well whose bias pin stays off the shared rails? Does every replica transistor match the latch transistor it copies? Is the bias net in the layout the schematic's bias port and nothing else?

## Cells

| cell | function | pins | state |
|---|---|---|---|
| cusp_tgpff_1 | TG pulsed latch, AND-type pulse generator | CLK D Q VDD VSS | drawn, characterised |
| cusp_rppff_1 | replica-path pulse-triggered flip-flop | CLK D Q VDD VSS | drawn, characterised |
| cusp_cgpff_1 | clock-gated adaptive pulse-triggered flip-flop | CLK D Q VDD VSS | drawn, characterised |
| cusp_tgpff_bb_1, cusp_rppff_bb_1, cusp_cgpff_bb_1 | body-biased variants | + VBN | not drawn |
| cusp_isotap_1 | isolated p-well tap, double height | VBN VDD VSS | drawn, leakage bench |
| cusp_tiehi_1, cusp_tielo_1 | tie cells | L_HI or L_LO, VDD VSS | not drawn |
| cusp_fill_2 | two-site filler | VDD VSS | not drawn |

All flip-flops are positive-edge D flip-flops to the outside. Each one buffers CLK through two inverters before its pulse generator, so a slow clock edge still gives a full pulse.

## Layout generation

`rules/sg13g2.toml` holds every rule value and GDS layer the generators use, each with the kit file it comes from. The loader in `cusp/rules.py` reads the values from the kit at run time and refuses to run when the kit disagrees with the table (`python3 -m cusp.rules` prints the comparison).

A cell generator in `cusp/cells/` lists the gate columns of one diffusion row pair. The placer in `cusp/layout/stack.py` takes device sizes and nets from the hand-written schematic in `cells/`, so a column list that does not fit the schematic fails before LVS. The router in `cusp/layout/route.py` keeps the nets inside a cell on Metal1 wherever they close, as the kit's cells do, so a block router can cross the cell on vertical Metal2 and drop a via onto any pin. It works on a grid with one wire position per contact and gate column and seven horizontal levels between the rails, whose pitches come from the rule table, so wires of different nets are clean by construction. A supply contact sits on the outermost level of its row, and the diffusion of a narrow device grows out to it, so the other levels stay free for wires. A gate can also take its contact beyond a narrow device, and two gates of one net can be joined by a poly strap under the NMOS row or over the PMOS row. A net that cannot close on this grid stops the generator with its name before anything is written. A generator may allow a few vertical Metal2 jumpers (`JUMPERS` in its module). A jumper joins two levels of one column over the wires between them, with a via1 pad at each end, stays two columns from the cell edges and from every pin bar, and skips a column to the next jumper. The router takes Metal1 wherever it closes, because a jumper costs as much as twelve grid steps, and it refuses a route whose jumpers break one of these rules.

Where the shortage is horizontal, a generator may allow horizontal Metal2 as well (`METAL2 = True` in its module). Metal2 needs 0.41 um from wire to wire and the levels are 0.39 um apart, so these wires run on every other level, and each end drops to Metal1 through a via1 with the same pads as a jumper. A Metal2 step costs as much as two Metal1 steps and each via six more, so Metal1 is still taken where it closes. Every horizontal Metal2 wire keeps at least 0.6 um in x from each signal pin bar and 0.48 um from the cell's sides, so the block router keeps a track to every pin. The router never offers Metal2 inside the side clearance, weighs each pin bar against the Metal2 of other nets near it while it negotiates, and checks the finished wires again. A route that breaks a clearance is refused with the clearance named.

cusp_cgpff_1 is the only cell that needs it. Its 47 devices sit in 52 sites (24.96 um, 94.35 um²), with the K pull-down between the clock delay and the keeper, and the latch at the far end. dn, x and Q run back from the latch over the replica and the pulse generator, where Metal1 has one level too few, and six horizontal Metal2 wires (7.91 um² in all, for dn, x, Q, K and gclk) carry them. The paper's cell has 40 devices (the clock-gated adaptive PTFF paper, Table 2). Ours has 47, including a two-inverter clock input stage, holds on K and r while CLK stays high, and a device that parts K from the data branches once the window has shut. The kit's sg13g2_sdfbbp_1 (48 devices) takes 63.50 um² with 1.24 um² of Metal2, and sg13g2_dfrbp_1 takes 52.62 um² with none, as read from the kit's GDS. XP9 of the latch has XP11 0.55 um to its left, while its replica XP20 follows a pass column, so the generator draws an unconnected GatPoly line at XP11's offset beside XP20 (`DUMMY_POLY` in its module), over XP20's diffusion height and one end cap beyond it, and the replica deck sees the same poly on both. Magic extracts the line as a floating net with about 0.1 fF to its neighbours. The cell is well above the 63.5 um² we aimed for. Its 26 NMOS devices alone need 26 gate columns in one row, which comes to at least 38 sites (69 um²) before any break between diffusion chains.

A long gate is placed far enough from its contact columns that a supply diffusion grown out beside it keeps Gat.d (0.07 um) from the gate's end cap. Each signal pin gets a Metal1 bar at least 0.84 um long and as tall as a via1 pad (0.21 um), so a via from one of the platform's 0.42 um Metal2 tracks lands on it at every placement. The LEF writer (`cusp/views/lef.py`) reads the finished GDS.

A replica-path cell lists its replica pairs beside its schematic (`cells/CELL.replica`, one line of pair name, latch device and replica device each). The generator puts `REPLICA:<pair>:ref` on the latch device's gate and `REPLICA:<pair>:copy` on the replica's gate, as text on the kit's TEXT layer (63/0), and stops when a listed device is missing. Magic's SG13G2 tech reads that layer as comments, so the markers change neither extraction nor LVS.

## The isolated p-well

The body-biased cells and cusp_isotap_1 keep their isolated NMOS in a hole in NWell over nBuLay, drawn by `cusp/layout/island.py` from the rule table. An island in one 3.78 um row is clean in the kit's DRC against every kit neighbour we tried, but not against its own copy flipped below it. The two cells then share a VSS rail while their VDD rails are different nets, and the kit asks for 3.2 um between their nBuLay (NBL.c), which leaves no room for isolated Activ under nmosi.b. The island is therefore double height, with VDD at the bottom and top and VSS in the middle, and its hole fills the NMOS bands of both rows, whose NWell bands close the ring.

cusp_isotap_1 is that island with its tap alone, 4.80 by 7.56 um (36.29 um²). `make island` runs the island in one row and in two, and cusp_isotap_1, beside, above and below kit cells, our flip-flops and their own copies through the kit's DRC and a Magic extraction. In the run that made `doc/island_trial_report.md`, the two-row island and cusp_isotap_1 had no DRC error in any of their 50 and 105 configurations, Magic put every isolated NMOS's bulk on its own VBN, and the one-row island failed only against its own copy below. The routing trial places 14 copies of cusp_isotap_1 on a `vbn` net at every Metal2 track phase, and they route with the flip-flop chains. `doc/island_trial.md` gives the edges of the island, the trial and what it leaves out.

## Characterisation

`make lib` extracts each drawn flip-flop with `signoff extract` and characterises that netlist with our own ngspice runs (`cusp/characterise/flop.py`), at tt, ss and ff, on the kit's grids: CLK slew 0.0186 to 2.507 ns by Q load 0.001 to 0.3 pF for CLK to Q delay, Q slew and internal energy, and D slew by CLK slew (0.0186 to 2.507 ns, 4 by 4) for setup and hold. `cusp/characterise/liberty.py` writes one library for each corner (`lib/cusp_tt.lib`, `lib/cusp_ss.lib`, `lib/cusp_ff.lib`). `cusp/views/verilog.py` writes each flip-flop's Verilog model from the tt library, with the CLK to Q delays at 0.0966 ns CLK slew and 0.0234 pF Q load, and setup, hold and both clock pulse widths at 0.0186 ns, the first point of the constraint grid. A violation of its `$setuphold` or `$width` checks sets Q to X through a notifier, as in the kit's models. The negative setup of a pulsed latch is kept, and delayed CLK and D nets let a D edge just after the clock edge still be captured. Icarus Verilog ignores timing checks, so a violation shows only in a simulator that enforces them, and Yosys is given a plain flip-flop with the CLK to Q path alone. The libraries and models are generated and committed, and `signoff` checks that a rebuild gives the same files.

A pulsed latch is transparent for its whole pulse, so a D edge that arrives after the clock edge is still captured, only later. Setup is therefore the latest D edge that is captured with CLK to Q within 5% of its value for a D settled 1 ns before the clock. Hold is the earliest D edge after the clock edge that leaves the captured value in place (once Q has come within 10% of its rail, it stays there) and keeps CLK to Q within 5% of its value with D held. The clock-gated cell fires no pulse when D already equals Q, so its searches start from both earlier Q states and the library takes the worse. Where Q does not move, the criterion is that Q stays within 10% of its rail. A pulse width is the narrowest CLK pulse, high or low, with which a rising edge still captures D, the pulse's own rising edge for a high pulse and the one that ends it for a low pulse. Setup, hold and both pulse widths are searched with 1 fF on Q, the first load of the grid, and the push-out bound holds at that load. With more load on Q, D moving at the tabulated setup or hold pushes CLK to Q out further.

The setup of the clock-gated cell also depends on the edges before. The nodes between K and the data branches (w1, m, and a2 with Q low or a1 with Q high) float from one edge to the next. A firing edge leaves them near ground, while on each gated edge K shares its charge with them. A late D must then discharge them along with K, so the pulse opens later and CLK to Q pushes out. The nodes creep up for thousands of gated edges before they settle. The setup searches of cusp_cgpff_1 where Q switches therefore start after a firing edge and after 1, 3 and 1000 gated edges that follow it, each clock phase 2 ns long, and the library takes the worst. At the start of the tt searches, w1 stood at 0.15, 0.74, 0.91 and 1.09 V after these four histories with D rising (working-tree run at 31044fa). The longest history gives the latest setup at most points of the grid, but with D falling at a 2.507 ns slew the setup after a firing edge is up to 23 ps later at tt and 45 ps at ff. Where Q already holds the new D, D differs from Q in the low phase before the edge, so the data branch empties these nodes whatever came before (w1 started at 0 V there), and those searches keep their one init edge.

After 1000 gated edges the nodes have nearly settled. Runs of the setup bench below with histories of 1000, 3000 and 10,000 gated edges at a 40 ps step (at 36f0e7b) found the setups after 10,000 edges 0.5 to 1.7 ps later than after 1000 at tt and ff, and at most 0.5 ps later at ss. The library's setups lie at most 0.4 ps before the 10,000-edge ones at those points, inside the 2 ps tolerance of a Liberty entry, so a flip-flop that idles for long is covered there.

The push-out bound on hold matters where D ramps slowly. A 2.507 ns D ramp whose midpoint lies after the clock edge has already begun to move while the pulse is open, so the latch passes a level between the rails and Q leaves late. At that D slew the holds of both cells grew by 0.14 to 0.68 ns against the tables made before the bound, over the three corners in the clean-clone CI run at 459db38, while at 0.0186 ns they moved by at most 9 ps. The review found the same effect on the kit's sg13g2_dfrbpq_1, where holds without the bound let CLK to Q grow by 114% and 212% (design review of the CUSP plan, R26).

Each constraint table is searched in one ngspice session, first at a 10 ps time step and then at 2 ps. The coarse search closes a bracket of a failing and a passing D edge at most 3 ps apart. The first point starts with D at the clock edge, and every later one starts from a prediction from the coarse answers already found: inside the grid the plane through three found neighbours, along an edge the line through the two points before. From there the search steps outwards until it has one edge of each kind, and then narrows the bracket. Besides pass or fail, each trial gives a margin, the least over its criteria of the logarithm of the limit over the CLK to Q push-out or over the distance from the rail. The next trial goes where that margin, drawn as a line between the two ends, crosses zero, and to the middle where this has not halved the bracket over two trials. The margin only places trials, so a point is still decided by the criteria above. Each run moves the clock and data edges with `alter`, which needs no `reset` of the circuit.

The passing end of the coarse bracket is then judged again at a 2 ps step, with CLK to Q references of its own taken at 2 ps. The first fine trial goes above the coarse answer by the largest correction seen so far in the table, at most 4 ps, so most points need only this one trial. Where it fails, the trial steps up by 2, 4, 8 ps and so on until one passes, and the last failure and that pass are closed to 1 ps at 2 ps. Every entry therefore passes its own criteria in a run at a 2 ps step at the entry itself, and lies above every failure found. An entry can sit up to 7 ps later than the edge itself (the 3 ps bracket and the 4 ps guard), which errs on the safe side. In the clean-clone CI run at 459db38 the fine step moved the entries of cusp_tgpff_1 and cusp_rppff_1 up by at most 7 ps at tt, 4 ps at ss and 16 ps at ff. In working-tree runs at a 15 ps coarse step the corrections at ff reached 56 ps, and at 5 ps a table of cusp_tgpff_1 took more CPU time than at 10 ps.

Note that the criteria are not monotonic everywhere. Where D ramps slowly it sits between the rails while the latch is open, and a hold can pass, fail and pass again within tens of ps. So at D slews of 0.5 ns and more, two coarse trials 15 and 40 ps above each coarse answer look for a failure there, and the first one found becomes the failing end of a new search upwards. A failure island that lies between or beyond these probes is not found, and such a point can still move by tens of ps when the trials change. At ff, setups at the slowest D slew moved by up to 80 ps against the tables before this search, to an edge that the fine step passes.

A trial normally ends 1 ns after the last of its CLK and D edges. Where Q must hold its value (the clock-gated cell's second starting state), Q is watched for 2.5 ns instead. At ss, D rising 250 ps after the clock edge of cusp_cgpff_1 fired a full pulse late and Q flipped 1.2 ns after D moved, which a 1 ns watch does not see. `test_hold_with_q_held_waits_for_a_late_capture` holds this to an ideal cell that captures 1.2 ns late.

`make judge` reads every setup and hold entry of the tt library from `build/lib/cusp_tt.lib` and runs each one once more at a 2 ps step (`cusp/characterise/judge.py`). It writes `build/char/judge_tt.txt` and fails when any entry fails. In a working-tree run at 31044fa all 352 entries of the three central cells passed, those of cusp_cgpff_1 from both starting states and, where Q switches, after each of its four clock histories. The searches now take most of the `lib` stage. It took 2,132 CPU-s for cusp_tgpff_1 and cusp_rppff_1 at three corners in the clean-clone CI run at 459db38, against 806 CPU-s before the fine step and the hold bound, and 5,651 CPU-s with cusp_cgpff_1 and its two starting states in the clean-clone CI run at f605be0, where `make judge` took 595 CPU-s for the three cells. The plan gives 2,000 CPU-s to the three central cells (design review of the CUSP plan, R14), so the stage was 2.8 times over that line of the budget there. The clock histories added four setup searches at each corner. cusp_cgpff_1 alone then took 3,281 CPU-s at three corners in the working-tree run at 43e2273, beside other runs, and in the clean-clone CI run at b2c3616 the `lib` stage took 4,277 CPU-s, 2.1 times that line, and `make judge` 478 CPU-s. The 1000-edge history added two history runs of about 160 CPU-s and two setup searches at each corner, and the `lib` stage took 5,868 CPU-s in the working-tree run at 31044fa, beside other runs. In the clean-clone CI run at 2a68cfb it took 6,233 CPU-s, 3.1 times that line, and `make judge` 957 CPU-s.

No run simulates again the edges that set the flip-flop's state. One short session for each cell and corner runs the init pulse and D change of every search and pulse width session and of the delay runs, and reads every node voltage 1.5 ns after the init clock has fallen, the low phase of the delay runs. The clock histories of cusp_cgpff_1 run apart, one session at a 20 ps step for each earlier Q state, read 1.5 ns after the last clock fall of each history. Their clock is a PULSE source, because a PWL source of 200 pulses set through `alter` stayed at 0 V in ngspice without a message. The window delay of cusp_cgpff_1 at ss was still mid-swing 0.2 ns after the fall, and a search started there found the window shut. Each run then starts in that state through `.ic`. A delay run starts with CLK, D and Q at 0 and clocks Q up and down on one load. The high phase after a clock ramp is 1 ns plus 35 ns per pF of load, at most 12 ns, scaled to the corner (0.65 at tt, 1 at ss, 0.5 at ff). A 7 ns cap left Q at 0.3 pF short of its rail, and the rise energy at that load read up to 9% low. The clock falls sharply except where its own fall energy is measured. Energies and pin capacitances are charges read off an integrator on each source (a copy of its current into 1 pF), because ngspice's `integ` measure moved them by up to 7% with the time step.

Delay runs take a 5 ps step at the smallest load, where a 15 ps step moved the Q slew of cusp_tgpff_1 at tt by 10%, and 15 ps elsewhere, where it moved delays and slews by less than 1%. Pulse width runs take 5 ps, and 15 ps at clock slews of 0.5 ns and more, where the narrowest pulse is the bare ramps. Leakage is the supply current of each of the eight CLK, D and Q states, averaged over the last 0.2 ms of a 1 ms hold. Floating stack nodes drift for tens of microseconds after an edge (holds of 10 us were up to 10% off), while 1 ms agreed with 5 ms within 0.1%. The characteriser's own definitions are tested on an ideal pulsed latch whose setup, hold and pulse width follow from its time constant, and on an ideal sense-amplifier flip-flop whose hold is set by the push-out bound alone (`tests/test_characterise.py`). The search itself is tested on synthetic criteria, one that passes, fails and passes again, reached from below and from above, and one whose coarse answer is optimistic.

### The kit's flip-flop

`make lib` also extracts the kit's sg13g2_dfrbp_1 and runs it through the same characteriser at tt, so our cells are compared with it like for like. Its figures go to `build/char/sg13g2_dfrbp_1/tt.json` and never into our Liberty, which the Makefile writes from our cells' files, listed by name. The characteriser maps a netlist's ports by name. An input other than CLK and D must be tied to VDD or VSS on the command line (`--tie sg13g2_dfrbp_1:RESET_B=VDD`), and an output other than Q is left open, as Q_N is here. A port counts as an output when it is a transistor's drain or source. The extracted kit cell has the ports Q Q_N CLK D RESET_B VDD VSS. Its run is a stage of its own (`lib-kit` in `build/ci_times.txt`) and took 370 CPU-s in the clean-clone CI run at f605be0.

`python3 -m cusp.characterise.compare cusp_tgpff_1 cusp_rppff_1 cusp_cgpff_1 --kit sg13g2_dfrbp_1` prints the whole table below from those files, and `make lib` writes it to `build/char/compare.md`, so it can be pasted in again after the characteriser changes. Delays and slews are read at a CLK slew of 0.0966 ns and 0.0234 pF, setup and hold at 0.0186 ns on both D and CLK. The clock energy is the supply energy of a rising CLK edge with D and Q at 0, and the leakage is the average over the eight CLK, D and Q states. Our cells' areas come from their LEF, the kit cell's from the kit's Liberty. The last column is read from the kit's Liberty (`sg13g2_stdcell_typ_1p20V_25C.lib`) at the same points, with RESET_B high for the clock energy and leakage, and was not made by our characteriser. The two sg13g2_dfrbp_1 columns differ by up to 71 ps in setup and hold and 28 ps in CLK to Q, and we have not worked out how much of that comes from the kit's own criteria and how much from its netlist.

The figures come from `build/char/compare.md` of a working-tree run of `make lib` at 31044fa. The clock energy of cusp_cgpff_1 is that of an edge on which D equals Q, so its pulse is gated off. Its setups are the latest after the clock histories above.

| figure | unit | cusp_tgpff_1 | cusp_rppff_1 | cusp_cgpff_1 | sg13g2_dfrbp_1 | sg13g2_dfrbp_1, read from the kit's Liberty |
|---|---|---:|---:|---:|---:|---:|
| area | µm² | 48.99 | 50.80 | 94.35 | 52.62 | 52.62 |
| CLK to Q, Q rising | ps | 319.6 | 361.5 | 479.3 | 258.8 | 286.6 |
| CLK to Q, Q falling | ps | 291.9 | 361.2 | 502.2 | 247.8 | 261.6 |
| Q rise slew | ps | 107.1 | 139.5 | 132.1 | 103.6 | 103.3 |
| Q fall slew | ps | 110.4 | 133.9 | 161.3 | 79.1 | 79.0 |
| setup, D rising | ps | -135.1 | -164.9 | 35.0 | 187.3 | 112.5 |
| setup, D falling | ps | -85.6 | -123.2 | 45.7 | 160.6 | 114.9 |
| hold, D rising | ps | 218.7 | 317.6 | 440.0 | 18.3 | -56.2 |
| hold, D falling | ps | 216.4 | 258.7 | 380.0 | -13.3 | -31.8 |
| clock energy per rising edge, D and Q at 0 | fJ | 26.84 | 34.14 | 15.40 | 8.14 | 10.45 |
| leakage, average of the CLK, D, Q states | pW | 359.1 | 334.3 | 604.5 | 531.9 | 606.3 |

### cusp_cgpff_1 on its extracted netlist

The design runs of the clock-gated cell are made on the netlist that `signoff extract` writes (`build/extracted/cusp_cgpff_1.spice`), with its wiring parasitics. The figures below come from working-tree runs on the netlist extracted from the layout committed with this section, dummy poly line included.

`python3 -m cusp.characterise.pulse build/extracted/cusp_cgpff_1.spice` runs the pulse bench, which measures the pulse at the transmission gate over a six-bit stream and the latch's own capture width from ideal pulses on a copy of the cell:

| corner | CLK slew (ns) | pulse (ps) | capture width (ps) | margin (ps) | stream |
|---|---:|---:|---:|---:|---|
| tt | 0.0186 | 267.1 | 91.5 | 175.6 | 6 of 6 |
| tt | 2.507 | 267.0 | 91.5 | 175.5 | 6 of 6 |
| ss | 0.0186 | 435.9 | 152.4 | 283.5 | 3 of 6 |
| ss | 2.507 | 441.8 | 152.4 | 289.4 | 6 of 6 |
| ff | 0.0186 | 168.3 | 55.7 | 112.6 | 6 of 6 |
| ff | 2.507 | 168.3 | 55.7 | 112.6 | 6 of 6 |

The pulse is wide enough at every corner, but at ss with a sharp clock the stream reads Q before it has settled. The bench's period follows the clock slew (1.05 ns at 0.0186 ns) and it samples Q 0.76 ns after the clock edge, while CLK to Q at ss is 0.73 to 0.76 ns at 23 fF in our Liberty. The extracted cell is too slow for that stream, and the schematic was not (it read 6 of 6 there).

`python3 -m cusp.characterise.gating build/extracted/cusp_cgpff_1.spice` runs two cases from one transient at each corner. In the keeper case, D equals Q at the clock edge, so no pulse is due, and once the window has shut D toggles against Q four times while CLK stays high. The table measures the case where no edge before the gated one fired, and reads K from the first toggle, 1 ns after the edge, until CLK falls. There the lowest K stays within 3.4% of VDD, against the specification's 10%, and G_CLK and Q move by less than 1% and 2.6% of VDD:

| corner | Q and D at the edge | lowest K below VDD (%) | G_CLK moves (%) | Q moves (%) |
|---|---|---:|---:|---:|
| tt | 0 | 1.64 | 0.76 | 2.45 |
| tt | 1 | 1.87 | 0.77 | 2.41 |
| ss | 0 | 2.64 | 0.75 | 2.34 |
| ss | 1 | 3.38 | 0.74 | 2.30 |
| ff | 0 | 1.25 | 0.83 | 2.58 |
| ff | 1 | 1.38 | 0.85 | 2.37 |

Where the edge before the gated one fired, K falls well past the specification's 10% as the window shuts, so the keeper row fails there, though no pulse fires.

In the window case, D equals Q at the clock edge and then changes 20, 60, 120 or 250 ps later. A change inside the K window fires the pulse late and Q follows D, which is what the second starting state of the searches covers. Q is watched for the whole 3.5 ns high phase:

| corner | Q before | D changes 20 ps after | 60 ps | 120 ps | 250 ps |
|---|---|---|---|---|---|
| tt | 0 | captured, 444 ps | captured, 464 ps | captured, 530 ps | held |
| tt | 1 | captured, 518 ps | captured, 572 ps | held | held |
| ss | 0 | captured, 719 ps | captured, 731 ps | captured, 773 ps | captured, 1456 ps |
| ss | 1 | captured, 824 ps | captured, 864 ps | captured, 1012 ps | held |
| ff | 0 | captured, 295 ps | captured, 323 ps | held | held |
| ff | 1 | captured, 347 ps | held | held | held |

The times are CLK to Q. The hold searched from the state D equal to Q lies past each captured case (253 ps at ss for D rising at 0.0186 ns, 158 ps at tt), and the hold in the Liberty is the greater one from the other state.

`python3 -m cusp.characterise.sample build/extracted/cusp_cgpff_1.spice` runs one mismatch sample at tt from the kit's `mos_tt_mismatch` section in one ngspice session. The session runs the paper's 28-cycle stream at 500 MHz through kit buffers at a 20 ps step, then one pulse at 5 ps, then loads a copy of the cell whose p and pb are ports and tries three ideal pulses (the measured width and 0.7 and 0.5 of it) at 5 ps. Both circuits put the cell first, so its devices draw the same mismatch, and the session prints the delvto of one device from both to show it. For seed 1 the stream captured 28 of 28, the pulse was 256.8 ps and all three probes captured. The session took 10.2 CPU-s beside other runs, against the 11.6 CPU-s estimated in the design review of the CUSP plan (R21). cusp_tgpff_1 and cusp_rppff_1 took 6.6 and 5.4 CPU-s in the same way.

`make block` places and routes a small pipeline of our flip-flops and the kit's through OpenROAD-flow-scripts, with a reference copy on the kit's flip-flop alone (`block/README.md`). signoff's `routed` check judges its DRC and LVS.

The routing trial in `block/` checks that a block router really reaches the pins. It places chains of each drawn flip-flop with kit buffers and inverters at all seven offsets of the cell against the Metal2 tracks, in both row orientations, and routes them with OpenROAD on the ihp-sg13g2 platform (`block/README.md`).

## Benches

The benches in `benches/` are run by `signoff` on the extracted netlists at tt (1.2 V, 25 C), ss (1.08 V, 125 C) and ff (1.32 V, -40 C), and each figure is judged against its row in `signoff/cusp.limits.toml`.

### cusp_isotap_1 leakage

Magic extracts no junction between the isolated p-well and its ring, so the extracted cusp_isotap_1 holds only wiring capacitance. The isotap bench (`benches/isotap.py`, a command bench) therefore measures the island on the GDS and adds one instance of the kit's `isolbox` diode model beside the cell, and prints the sizes it used. The nBuLay left open by the NWell hole is the isolated p-well, whose floor and edge give the junction to the deep n-well (aw, pw). The NWell ring lies over the edge of the nBuLay, so the nBuLay box gives the junction of the whole tub to the substrate (ab, pb). The rows' NWell bands outside the box are the well of any row cell and are left out.

| size | from | value |
|---|---|---:|
| aw | p-well area | 3.78 um² |
| pw | p-well perimeter | 9.16 um |
| ab | nBuLay area | 15.568 um² |
| pb | nBuLay perimeter | 16.76 um |

All four sizes are given on the instance. With l and w alone the kit assumes a 1.05 um ring, and our island would be taken as a p-well of 2.38 um² and 8.36 um. The bench reads the sizes back from the flattened diodes and fails if they differ from the layout's. ngspice also puts gmin (1e-12 S) across every junction, which at tt reads as about 5 pA against the model's 36 aA, so the bench sets gmin to 1e-24 S.

The bench holds VDD and VSS at the corner's supply and prints the current out of VBN at +0.3 V and -0.3 V (`vbn_leak_na`, judged against 1 nA by the row isotap_leak). It also prints the current from VDD to VSS through the tub (`ring_leak_na`), which no row judges:

| corner | VBN +0.3 V (nA) | VBN -0.3 V (nA) | VDD to VSS (nA) |
|---|---:|---:|---:|
| tt | 3.5609e-08 | 6.6285e-08 | 1.1157e-06 |
| ss | 2.2866e-04 | 2.4155e-04 | 7.0545e-02 |
| ff | 2.1006e-10 | 3.9302e-10 | 3.2375e-10 |

These figures come from `signoff run signoff/cusp.toml --only spec` in a working tree holding the bench committed with this section, after `python3 -m cusp.cells.build cusp_isotap_1`. The row passed at every corner, and the worst figure (ss, VBN -0.3 V) lies more than three decades inside the limit. Most of the VBN current is the kit's sidewall leakage term dinrevlside, which grows with pw (33.1 of the 35.6 aA at tt, VBN +0.3 V). `tests/test_isotap_bench.py` runs the bench once at tt and holds both VBN figures within 1% of the diode equation, taken with the saturation currents of the kit's dpwdnw model, ngspice's temperature scaling and the printed aw and pw. The two agree within 0.02%. `make` builds the cell, so the row runs in every CI run. The `bias_on_vss` fault, which joins VBN to VSS, does not reach this bench in `signoff`, because `signoff` stops extracting a cell whose ports are shorted before any bench runs, so the row reports an error there instead of a failure. `signoff`'s lvs and the bias deck catch that fault.

`signoff sim signoff/cusp.toml isotap` prints the figures while designing. The command also runs on its own, as `python3 benches/isotap.py build/gds/cusp_isotap_1.gds --header HEADER --netlist NETLIST`, and `--geometry` prints the sizes alone:

| exit | meaning |
|---|---|
| 0 | figures printed |
| 1 | ngspice failed, or the isolbox diodes took other sizes than the layout's |
| 2 | an input could not be used: a missing or garbled GDS, a cell without exactly one nBuLay box and one closed NWell hole over it, or a missing header or netlist |

### cusp_cgpff_1 setup after gated edges

`benches/setup_history.py` searches the setup of the extracted cusp_cgpff_1 again by the rule of the Characterisation section, with 1 fF on Q, after a firing edge and after 1, 3, 100 and 1000 gated edges that follow it, and holds the Liberty entry to the largest of the five. For each D edge it runs a set edge, the firing edge and 1000 gated edges (sharp, 2 ns high and 2 ns low) once at a 20 ps step, from a PULSE clock, and takes every node voltage 1.5 ns into the low phase after each count as the start of a search session. Against a 5 ps step, a run of the bench at 36f0e7b at tt gave the same setups after 3 and 100 gated edges, and a 40 ps step moved none by more than 0.5 ps. Each search then runs at a 2 ps step. It starts at the Liberty entry, steps out by doubling steps until one D edge passes and one fails, halves that bracket to 0.5 ps, and tries 10 and 40 ps above the answer for a failure that would move it up. The points are 0.0186 ns on D and CLK, and 0.51636 ns on D with 2.5074 ns on CLK. The figure `cgpff_margin_ps` is the least, over both D edges and both points, of the entry's tolerance (5% of the entry or 2 ps, whichever is larger) less how far the entry lies before the largest setup. A Liberty setup later than all five counts as a negative distance, because static timing then errs on the safe side. The row setup_history_cgpff asks for at least 0.

In a working-tree run of `signoff sim signoff/cusp.toml setup_history` at 31044fa, with the Liberty characterised there in `lib/`, the setups in ps were:

| corner | D | D, CLK slew (ns) | after a firing edge | after 1 gated edge | after 3 | after 100 | after 1000 | Liberty | margin |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| tt | rise | 0.0186, 0.0186 | -53.3 | 6.0 | 18.0 | 28.2 | 33.0 | 35.0 | 4.0 |
| tt | rise | 0.51636, 2.5074 | 19.7 | 62.7 | 71.2 | 78.7 | 82.7 | 83.7 | 5.2 |
| tt | fall | 0.0186, 0.0186 | -23.8 | 22.2 | 31.7 | 40.2 | 44.7 | 45.7 | 3.3 |
| tt | fall | 0.51636, 2.5074 | -8.7 | 39.0 | 47.5 | 56.3 | 60.3 | 61.3 | 4.1 |
| ss | rise | 0.0186, 0.0186 | -83.6 | 14.9 | 34.4 | 54.7 | 60.4 | 60.9 | 3.5 |
| ss | rise | 0.51636, 2.5074 | -150.0 | -55.0 | -39.0 | -20.8 | -16.0 | -14.0 | 4.0 |
| ss | fall | 0.0186, 0.0186 | -37.3 | 37.2 | 51.7 | 69.7 | 75.2 | 75.2 | 3.8 |
| ss | fall | 0.51636, 2.5074 | -111.5 | -33.5 | -19.5 | -2.5 | 2.5 | 5.0 | 4.5 |
| ff | rise | 0.0186, 0.0186 | -36.3 | 7.2 | 15.7 | 21.2 | 23.2 | 25.7 | 4.5 |
| ff | rise | 0.51636, 2.5074 | 179.0 | 184.0 | 186.0 | 187.5 | 188.0 | 192.5 | 14.1 |
| ff | fall | 0.0186, 0.0186 | -17.1 | 16.6 | 23.1 | 28.1 | 29.9 | 31.6 | 3.8 |
| ff | fall | 0.51636, 2.5074 | 85.0 | 119.0 | 124.5 | 128.5 | 130.5 | 133.0 | 9.1 |

The row passed at every corner, by 3.28 ps at tt, 3.55 ps at ss and 3.75 ps at ff. 1000 gated edges gave the latest setup in every row, and no entry lies before it. A run of the bench at tt at 36f0e7b took 605 CPU-s, of which the two 1000-edge histories took about 250. With it, `signoff run signoff/cusp.toml` took 2,260 CPU-s in the clean-clone CI run at 2a68cfb, against the 1,200 CPU-s that the plan's budget gives it. `tests/test_setup_history.py` runs the search on the ideal pulsed latch of the characteriser's tests, whose setup is -5% of tau ln 2 (-10.4 ps), and holds it within 2 ps after one and after three gated edges.

`signoff sim signoff/cusp.toml setup_history` prints the figures while designing. The bench also runs on its own, as `python3 benches/setup_history.py --corner tt --netlist build/extracted/cusp_cgpff_1.spice`, where it takes the kit's model lines for the corner when no `--header` is given and `lib/cusp_CORNER.lib` when no `--liberty` is given:

| exit | meaning |
|---|---|
| 0 | figures printed |
| 1 | ngspice failed, a reference edge was not captured, D 1 ns after the clock still passed, or the search did not settle |
| 2 | an input could not be used: a missing or garbled Liberty, a Liberty of another corner or without the cell, or a missing netlist, header or subcircuit |

## QA decks

The decks read a drawn cell's GDS beside its hand-written schematic. Devices are recognised on the kit's own LVS layer derivations and paired with their schematic devices on their source, gate and drain nets (see Device recognition), so a rule can name a device as the schematic does. The replica deck compares each replica with the latch device it copies, and the isolation and bias decks check the isolated p-wells of the body-biased cells and their bias nets.

### Replica deck

The deck takes the pairs listed in `cells/CELL.replica` and the REPLICA texts the generator puts on their gates (see Layout generation). For every listed pair it checks:

| rule | a pair fails when |
|---|---|
| replica.marker | it carries no REPLICA text, only one of its two, a role twice, or a text that is not on the gate of the device the list names. A REPLICA text that names no listed pair or role (a misspelt one) fails too. |
| replica.size | W, L or the finger count differ, so one 5 nm grid step fails |
| replica.orientation | one gate runs along x and the other along y |
| replica.neighbourhood | the distance to the nearest GatPoly on either side of the gate differs, where poly farther than the window counts as none |

The window is `replica_window` in the rule table, Cnt.f + Cnt.a + Cnt.f + Gat.b (0.56 um). In our rows the gate across a shared contact sits 0.44 to 0.55 um away and so is inside it, while a gate past a diffusion break is 0.95 um or more away and is not. For example, XN9 and its replica XN20 of cusp_rppff_1 each have a gate 0.55 um away on both sides.

The pairing ignores W and L, so a replica drawn wider than its schematic still reaches replica.size instead of stopping the match. Sizes against the schematic are left to LVS, whose 1% tolerance passes one grid step on any device of 0.5 um or more. The deck compares the two devices of a pair with each other and fails that step.

### Isolation and bias decks

An isolated p-well is a hole in NWell over nBuLay, and the decks take every schematic NMOS whose bulk is not VSS to belong in one. A bias port is a schematic pin other than VDD and VSS that is the bulk of such an NMOS, or whose layout net reaches an isolated p-well through a tap. The limits come from the rule table by name, and each message gives the least value measured (Isolation and bias decks).

| rule | fails when |
|---|---|
| isolation.ring | an isolated NMOS is not in an isolated p-well, or the NWell and nBuLay ring around a well is open or narrower than nmosi.d (0.62 um) |
| isolation.enclosure | nBuLay encloses isolated Activ by less than nmosi.b (1.24 um) |
| isolation.space | NWell comes closer to isolated Activ than nmosi.c (0.39 um) |
| isolation.tap | a well holds no P+ tap contacted to Metal1 |
| isolation.pin | a bias pin is missing, or is on Metal1 that touches a rail or comes closer to one than M1.b (0.18 um) |
| bias.port | a tapped well's net carries no bias port or more than one |
| bias.devices | the devices on a bias net are not the ones whose schematic bulk is that port |
| bias.short | a bias net also carries VDD, VSS or another bias port |

The cases in `tests/cases/isolation/` put each limit at its value and one 5 nm step past it on either side, and add open rings, missing taps, misplaced pins and shorted bias nets. In the test run at e355901 all 33 gave their expected rules. In a run of the same cases through the kit's maximal DRC deck at that commit, the kit agreed on nmosi.b, nmosi.c and nmosi.d, but it passed a ring with a one-step gap in its NWell.

### Running it

```
python3 -m cusp.check build/gds/cusp_rppff_1.gds --schematic cells/cusp_rppff_1.spice
```

runs every deck that applies to the cell and writes a KLayout marker database and a text summary, by default `build/decks/CELL.lyrdb` and `build/decks/CELL.txt` (`--out`, `--lyrdb` and `--summary` move them). The pair list is taken from beside the schematic unless `--pairs` names one. A cell without a pair list has nothing for the replica deck, and the summary says so.

| exit | meaning |
|---|---|
| 0 | clean, or no deck applies |
| 1 | violations, each a marker with its box and message |
| 2 | an input could not be read: a missing or garbled GDS, schematic or pair list, a pair list without pairs or with a device the schematic lacks, or a layout that does not compare with its schematic. Nothing is written, so earlier results stay as they were. |

`make decks` runs the command on every drawn cell and prints each summary, and `make` and `make check` run it right after `cells`. In a working-tree run at 1d8778f it printed:

```
cusp_tgpff_1: clean (0.10 CPU-s)
  replica: no pair list beside the schematic (cusp_tgpff_1.replica), nothing to check
  isolation: no isolated p-well or isolated device, nothing to check
  bias: no bias port, nothing to check
cusp_rppff_1: clean (0.09 CPU-s)
  replica: 4 pairs from cusp_rppff_1.replica, 0 violations
  isolation: no isolated p-well or isolated device, nothing to check
  bias: no bias port, nothing to check
cusp_cgpff_1: clean (0.12 CPU-s)
  replica: 4 pairs from cusp_cgpff_1.replica, 0 violations
  isolation: no isolated p-well or isolated device, nothing to check
  bias: no bias port, nothing to check
cusp_isotap_1: clean (0.11 CPU-s)
  replica: no pair list beside the schematic (cusp_isotap_1.replica), nothing to check
  isolation: 1 isolated p-well, 0 isolated devices, 0 violations
  bias: 1 bias port (VBN), 0 violations
```

cusp_isotap_1 is the only drawn cell with an isolated p-well. The faults island_untapped (its tap left out) and bias_on_vss (a Via1 from the VBN bar down to the VSS rail) in `signoff/cusp.toml` patch its generator, and the command must fail them with isolation.tap and bias.short.

The macro `klayout/cusp_check.lym` runs the same command on the cell open in KLayout and loads the markers into the marker browser. It writes the layout as shown to a temporary GDS first, so unsaved edits are checked, and finds the checkout from `CUSP_ROOT` or from the folders above the open file. Start KLayout with `klayout -j klayout build/gds/cusp_rppff_1.gds` and pick the macro at the end of the Tools menu, or run it at start-up with `-r klayout/cusp_check.lym`. It was tried with `-z -r` and an offscreen display, where it loaded the markers into the view. The menu entry has not been tried in a desktop session.

The cases are generator scripts in `tests/cases/replica/`, run by `tests/test_replica_deck.py`. Each limit has a case on both sides, W, L and finger count one step apart on either device, a turned gate, neighbours one step inside, on and past the window, and a 1.0 um pair whose replica is drawn 1.005 um while its schematic says 1.0 um. The faults replica_wider and replica_rotated in `signoff/cusp.toml` patch the generator of cusp_rppff_1 and must make the command fail.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, Liberty and benches. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means everything that failed is listed in `signoff/pending`. |
| KLayout (`klayout.db` in Python 3.11) | drawing cells, writing LEF, the QA decks |
| ngspice with the kit's PSP models | design runs and characterisation, through `cusp/spice.py` |
| liberty-parser 0.0.29 (PyPI) | writing the Liberty files and reading them back |
| lctime (PyPI) | not used: the package index refused to serve it here (HTTP 403), so it could not be tried on a pulsed flip-flop, and the library is characterised by our own ngspice runs |
| Yosys | reading the Verilog models in the tests |
| Icarus Verilog and OpenSTA | the paper's 500 MHz stream through the Verilog models, and its setup and hold, in the tests |
| Magic and Netgen | extraction and LVS inside `signoff` |
| OpenROAD with the ihp-sg13g2 platform of OpenROAD-flow-scripts (`$FLOW_HOME`) | the routing trial and the routed block |
| pytest | the project's own tests |

## Running

On a fresh machine with the kit under `$PDK_ROOT`:

| command | what it does |
|---|---|
| `make` | builds every cell and its LEF into `build/`, runs the QA decks on every drawn cell, holds the device recognition to the kit's standard cells, runs the island trial and the routing trial, characterises the drawn flip-flops and the kit's sg13g2_dfrbp_1, judges every tt setup and hold entry again at 2 ps, routes the block and runs `signoff` on `signoff/cusp.toml` and `signoff/study.toml` |
| `make check` | runs the tests, then everything `make` does; this is what `.ci/run` calls after installing pytest and the klayout module |
| `make island` | runs the island trial and writes `build/island/report.md`, which must equal `doc/island_trial_report.md` |
| `make kitcells` | runs the device recognition and the isolation and bias decks over every cell of the kit's sg13g2_stdcell and writes `build/decks/kitcells.txt` (Device recognition, section The kit's own layouts) |

`make views` copies rebuilt LEF, Liberty and Verilog files over the committed ones in `lef/`, `lib/` and `cells/`. Each stage writes its wall time, its CPU seconds (user and system time of every process it ran), its exit status and `nproc` to `build/ci_times.txt`. A release is cut only when `signoff/pending` is empty.
