# Routed block

`pipeline.v` holds a shift-and-count pipeline that puts our flip-flops beside the kit's. An 8-bit counter in `sg13g2_dfrbp_1` is delayed one stage, its low half in `cusp_tgpff_1` and its high half, whose bits change rarely, in `cusp_cgpff_1`, XORed with an 8-bit shift chain of `cusp_rppff_1` fed from `serial_in`, registered again in `sg13g2_dfrbp_1` and held in `sg13g2_dlhq_1` latches that are open while `clk` is low. Synthesis will not infer a pulsed flip-flop, so every register is instantiated by name. The pulsed cells have no reset, so their stages clear through the D logic. `cusp_block_ref` is the same RTL with `sg13g2_dfrbp_1` in place of every pulsed flip-flop.

`make block` runs OpenROAD-flow-scripts on the ihp-sg13g2 platform for both designs (`config.mk` and `config_ref.mk`, which share `common.mk`, and a 2 ns clock in `constraint.sdc`) into `build/block` and `build/block_ref`, on two threads, and `report.py` prints the figures below from the flow's own reports. The flow reads our LEF and GDS, and our tt Liberty as both `ADDITIONAL_LIBS` (for synthesis) and `ADDITIONAL_TYP_LIBS` (for timing). `DONT_BUFFER_PORTS = 1` keeps every port unbuffered, which the `vbn` port of the later `_bb` cells needs. Our cells are `DONT_USE`, so the resizer can't swap one for the other through their shared footprint. `signoff` checks DRC and LVS of `cusp_block` in its `routed` check.

| design | hold buffers | setup WS (ns) | hold WS (ns) | core area (um²) | utilisation |
|---|---|---|---|---|---|
| cusp_block | 6 | 0.224 | 0.036 | 7887.2 | 36.0% |
| cusp_block_ref | 0 | 0.227 | 0.191 | 7678.5 | 34.7% |

These figures come from the `make block` stage of the clean-clone CI run at f605be0, which took 281 CPU-s for `cusp_block` and 282 CPU-s for the reference. The block now holds four cusp_cgpff_1 in place of four cusp_tgpff_1, and its core grew from 7264.9 um² (clean-clone CI run at 459db38) to 7887.2 um². Two of the six hold buffers sit on input-port paths (`serial_in` and `rst_n`). The other four sit on the paths from the counter into the D inputs of the four cusp_cgpff_1, whose hold at tt is 0.44 ns at the sharpest slews. In both designs, setup is limited by the output latches to `mix`.

## Routing trial

The trial checks that a block router can reach the pins of our cells. `make trial` also chains the kit's sg13g2_sdfbbp_1, the kit's own case of horizontal Metal2 inside a cell (its LEF carries the wire as an obstruction, with Via1 and Metal2 on pin D), so the trial shows how the router treats such a cell beside ours. `chain.py` writes a shift chain for each flip-flop cell, with `sg13g2_buf_1` and `sg13g2_inv_1` alternating between the stages. The net `clk` drives every CLK pin, and any other signal input of a flip-flop (RESET_B on the kit's `sg13g2_dfrbpq_1`) gets a top-level port of its own. `trial.tcl` then places the chains on the IHP SG13G2 platform of OpenROAD, lays Metal1 followpin rails and runs global and detailed routing on one thread.

The Metal2 tracks have a pitch of 0.42 um and the site is 0.48 um wide, so a cell at site k sits k × 0.06 um (mod 0.42 um) off the track grid. That gives seven phases, and pin access has to work at all of them. Each row holds seven flip-flops at site indices 0 to 6 modulo 7, and a chain of 14 stages fills one R0 row and one MX row. The phases are measured again from the database after legalisation, and the run fails if a cell type misses one in either orientation.

The kit's CoreSite is used for the floorplan. A cell LEF that repeats it (such as `lef/site.lef`) can be read as well, because OpenROAD skips the second definition (ODB-0394).

## Running

```
make trial
TRIAL_LEFS=lef/cusp_tgpff_1.lef openroad -exit -no_init block/trial.tcl
TRIAL_CELLS=sg13g2_dfrbpq_1 openroad -exit -no_init block/trial.tcl
```

`FLOW_HOME` must point at the OpenROAD flow folder (`/opt/orfs/flow` here). The settings are environment variables:

| Variable | Default | Meaning |
| --- | --- | --- |
| `TRIAL_LEFS` | none | cell LEF files, separated by spaces |
| `TRIAL_CELLS` | every macro in `TRIAL_LEFS` | flip-flops to chain, pins CLK, D and Q |
| `TRIAL_STAGES` | 14 | flip-flops per chain |
| `TRIAL_MIXED` | 0 | 1 adds a chain that alternates all cells |
| `TRIAL_ITER` | 10 | detailed-route iteration limit |
| `TRIAL_ACCESS` | 3 | access points wanted per pin (the router's default) |
| `TRIAL_OUT` | `build/trial` | run folder |

The run folder receives `chain.v`, `place.tcl`, `drc.rpt`, `trial.odb` and `report.txt`. The kit flip-flop gives this report:

```
cells: sg13g2_dfrbpq_1 (14 stages per chain)
pin access (3 points per pin): done
detailed-route violations: 0
wire length: 530 um
phases placed (Metal2 track offset in 0.06 um steps):
  sg13g2_dfrbpq_1     R0: 0 1 2 3 4 5 6   MX: 0 1 2 3 4 5 6
result: PASS
```

OpenROAD exits with 1 and the report ends in `result: FAIL` when a pin has no access point (the DRT-0073 lines are listed under pin access), when detailed routing leaves a violation, when a phase is missing, or when any step fails. In the last case the report names the step and its ERROR lines.

## Run time

Pin access takes nearly all of the time. Every flip-flop is a unique instance to the router, because no two share phase and orientation, and each costs about 2 s with three access points. A trial of one cell type takes about 30 s. The tests in `tests/test_trial.py` set `TRIAL_ACCESS=1` and run in a few seconds.
