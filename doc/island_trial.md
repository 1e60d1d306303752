# The isolated p-well

A body-biased cell keeps its pulse-width NMOS in an isolated p-well, so that VBN can move their threshold while the latch devices stay on the grounded substrate. In SG13G2 an isolated p-well is a hole in NWell over nBuLay (SG13G2 Layout Rules, section 6.5). The NWell and nBuLay around the hole must form an unbroken ring at least 0.62 um wide (nmosi.d), nBuLay must enclose isolated Activ by 1.24 um (nmosi.b), and NWell must keep 0.39 um from it (nmosi.c). A P+ tap in the hole carries VBN up to a Metal2 bar, the bias pin.

`cusp/layout/island.py` draws the island from the rule table, and `scripts/island_trial.py` (`make island`) puts it through the kit's DRC and a Magic extraction in every neighbourhood listed below. The results are generated into `doc/island_trial_report.md`, which `signoff`'s `rebuilt` check holds equal to the one each CI run builds.

## One row: why it does not work

The first island followed the plan exactly. It sits in one 3.78 um row with nBuLay from 0.82 um to the top edge, isolated Activ from 2.06 to 2.54 um and the hole from 1.67 to 2.98 um. nBuLay runs 1.05 um past the hole's sides, so it always overlaps the band of nBuLay that the kit's DRC derives from NWell (NWell sized by -1.495 um and then +0.495 um) when a row shares the VDD rail. The island alone, beside its own copy, and with flipped sg13g2_dfrbp_1, sg13g2_inv_1, sg13g2_fill_1 and sg13g2_mux4_1 rows above, below and beside it at five site offsets was clean in the kit's DRC, and Magic put the isolated NMOS's bulk on VBN every time (47 of 48 rows of the report).

It fails against its own copy flipped below it. The two cells then share a VSS rail, and their nBuLay edges are 1.64 um apart. Each cell's NWell and nBuLay belong to its own VDD rail, and in a placement of cells alone the two VDD rails are different nets. The kit's DRC then asks for 3.2 um between nBuLay of different nets (NBL.c), 2.2 um from nBuLay to NWell (NBL.d) and 1.8 um between NWells (NW.b1). To meet NBL.c, nBuLay would have to start 1.6 um above the VSS edge, and with nmosi.b on both sides isolated Activ would need nBuLay up to at least 4.23 um, under the row above, where Magic turns the PMOS diffusion of that row into a pnpMPA (the reason for R1). `signoff`'s abutment check puts every cell above and below itself, so every single-height island cell would fail it. We did not rely on the block's power grid to join the VDD rails, because a cell must be clean in abutment on its own.

## Two rows

The island therefore sits in a double-height cell with VDD at the bottom and top edges and VSS in the middle, at 3.78 um. The hole fills the NMOS bands of both rows, so the NWell bands of the two rows close the ring above and below it, and only the sides of the ring are drawn.

| edge | value | reason |
|---|---|---|
| hole | 2.03 to 5.53 um | the NWell bands of both rows end there (1.75 um from the VSS rail) |
| nBuLay, bottom and top | 0.98 and 6.58 um | 1.05 um into each NWell band, past the band the kit derives when a row shares that VDD rail (up to 1.03 um and from 6.53 um), so the two always merge |
| nBuLay, sides | 1.0 um from each cell edge | NBL.e against N+ Activ at the edge of a neighbour |
| hole, sides | 0.85 um inside nBuLay | isolated Activ 0.39 um inside the hole is then 1.24 um inside nBuLay |
| isolated Activ | from 2.42 um, 0.48 um high | nmosi.c from the hole, nmosi.b from nBuLay |
| substrate tap under VSS | stops 0.5 um from nBuLay | NBL.f; its implant grows towards the island to keep pSD.k |

Two islands now meet only across a shared VDD rail, where their NWell bands merge into one net, so NBL.c, NBL.d and NW.b1 no longer apply, and the two nBuLays are 1.96 um apart and joined by the derived band. Magic's pnpMPA reading needs P+ over the narrow NWell and nBuLay ring, and no PMOS of a neighbour row reaches it.

The trial cell is 6.24 um wide with one isolated NMOS (W 0.48 um, L 0.13 um) beside the tap. cusp_isotap_1 is the same island with the tap alone, 4.80 um wide (36.29 um²), and its VBN bar runs from the tap across the VSS rail on Metal2.

## The trial

Each configuration places the cell with neighbours that share its rails. For the double-height cells a row above shares the top VDD rail (kit cells flipped), a row below shares the bottom VDD rail (kit cells unflipped), and cells beside it fill both rows. The kit cells are sg13g2_dfrbp_1, sg13g2_inv_1, sg13g2_fill_1 and sg13g2_mux4_1, whose NWell reaches lowest. Each row above or below is repeated at five offsets of one site. cusp_isotap_1 also meets sg13g2_nand2_1 and sg13g2_dfrbpq_1, which `signoff`'s abutment check places beside our cells together with sg13g2_fill_1, and our three flip-flops in the same way, and its own copy beside it (turned over) and above and below it (unflipped and flipped).

All configurations of one cell go into one layout 40 um apart. The kit's DRC runs on it as `signoff` runs it (the main deck's front end in deep mode, its back end flat, and the maximal deck), and every marker is assigned to the configuration whose cells it lies on. One Magic extraction of the same layout then gives, for every copy of the trial cell, the bulk net of its isolated NMOS, which must be that copy's VBN. For cusp_isotap_1, which has no device, each copy's VBN must be a node of its own with a capacitance to the substrate.

| cell | configurations | with no kit DRC error | bulk or tap on its own VBN |
|---|---|---|---|
| one-row trial cell | 48 | 47 (own copy below fails NBL.c, NBL.d, NW.b1) | 48 |
| two-row trial cell | 50 | 50 | 50 |
| cusp_isotap_1 | 105 | 105 | 105 |

These figures come from the working-tree run of `scripts/island_trial.py` that wrote the committed report, at the commit that last changed it, and every CI run builds the report again and holds it equal. The script took about 180 CPU-s (user and system time of its tools), mostly in the three DRC decks.

## In a block

The routing trial (`make trial`) places 14 copies of cusp_isotap_1, seven at each Metal2 track phase with R0 and seven with MX asked for, all tied to a port `vbn`, above the flip-flop chains. A cell with VDD at its bottom can only start on a flipped (MX) row, and OpenROAD's detailed placement turns every copy to that row's orientation, so all 14 end up MX. The trial routed with no violation.

`signoff`'s abutment check lays a double-height cell in bands with VSS at the bottom, single-height cells R0 below and MX above. That is the opposite of this cell, so every junction in its band meets VDD against VSS, and the check's `rows_7.56um` items stand in `signoff/pending` with a reason starting 'tool:'. The trial above stands in for it. It covers the six kit cells named here, the three of the abutment check among them, and our flip-flops, not every kit cell.

## Not covered

- The kit's LVS was not run on the trial layouts. The Magic extraction is read only for the bulk of the isolated device and the VBN node.
- Routed DRC and LVS of a block holding cusp_isotap_1 wait for the block to use it (`cusp:routed:cusp_isotap_1` in `signoff/pending`).
- `signoff`'s original check does not compare cells without devices, so it passes over cusp_isotap_1 with a note. No kit standard cell has nBuLay or is two rows high (the `kitcells` run found no isolated p-well in any of the 84), so none can equal it.
- An untapped island in cusp_isotap_1 is invisible to LVS, because the cell has no device whose bulk would float. The isolation deck catches it (the `island_untapped` fault), and `signoff` has no check that does.
