# Isolation and bias decks

An isolated p-well in SG13G2 is a hole in NWell over nBuLay. The NWell and the nBuLay under it form a ring and a floor around the hole, so the p-well inside is cut off from the substrate and its NMOS can take their bulk from a tap of their own. In our `_bb` cells that tap goes up to a bias pin (VBN), while every other NMOS keeps its bulk on VSS. Two decks check this. The isolation deck looks at the shapes: the ring, the distances to the isolated Activ, the tap and where the bias pin sits. The bias deck looks at the nets: which bias port each well is on, which devices that port biases, and whether a bias net touches anything it must not.

Both run in `python3 -m cusp.check` after the replica deck, on the same extraction (see Device recognition), and both add their line to the summary.

## What the decks see

| term | meaning |
|---|---|
| isolated p-well | one polygon of `iso_pwell`, nBuLay inside a hole of NWell |
| isolated Activ | an Activ polygon that overlaps an isolated p-well, taps included |
| isolated device | a schematic NMOS whose bulk is not VSS, with the layout device it pairs with |
| bias port | a schematic pin other than VDD and VSS that is the bulk of an NMOS, or whose layout net reaches an isolated p-well through a tap |
| rail | a Metal1 shape that carries a VDD or VSS label |
| pin | a label on the Metal1 or Metal2 text layer (8/25, 10/25) |

cusp.check pairs layout and schematic devices on their source, gate and drain nets alone. Sizes are left to LVS, and bulks are what the bias deck checks, so a device with its bulk on the wrong net still pairs and can be named. When the netlists do not compare even so, the command stops with exit status 2.

The extraction of Device recognition drops every net that reaches no device, which takes the rails and, in a cell without transistors such as cusp_isotap_1, the whole circuit with it. So for a cell that has an isolated p-well or a bias port the decks run a second LayoutToNetlist over the conductors only, with nothing purged, and find nets by probing it at a point: a well at a point inside it, a label at its own position on its metal, and a device's bulk at the centre of its first gate finger. A cell with neither skips this pass.

## Isolation deck

| rule | fails when | limit |
|---|---|---|
| isolation.ring | an isolated device's gate is not inside an isolated p-well (it sits on the substrate, or over nBuLay with no NWell closing around it) | |
| isolation.ring | the edge of a well's NWell hole does not meet NWell and nBuLay all the way round, or part of the hole lies off nBuLay (the ring is open) | |
| isolation.ring | the ring (NWell AND nBuLay) that touches the hole is narrower than the limit anywhere | nmosi_d, 0.62 um |
| isolation.enclosure | nBuLay encloses isolated Activ by less than the limit, or the Activ reaches past nBuLay | nmosi_b, 1.24 um |
| isolation.space | NWell comes closer to isolated Activ than the limit, or overlaps it | nmosi_c, 0.39 um |
| isolation.tap | a well holds no P+ tap with a Cont over it that reaches Metal1 | one tap |
| isolation.pin | a bias port has no pin, its label lies on no shape of its layer, or the label is on a Metal1 shape that touches a rail or comes closer to one than the limit | M1_b, 0.18 um |

A pin on Metal2 passes as long as its label lies on Metal2. The limits are read from the rule table by name, and each message gives the least value measured, so a ring drawn 0.615 um on one side and 0.65 um on the other reads:

```
isolation.ring: the NWell and nBuLay ring around the isolated p-well at (3.135, 2.325) um is 615 nm wide at its narrowest, nmosi.d asks 620 nm
```

Note that the kit's own nmosi.d is a width check of NWell AND nBuLay alone, and it passes a ring with a one-step gap. So does the rest of the kit's maximal DRC deck when the gap is in the NWell (see Cases below). A gap lets the well reach the substrate, which LVS shows only as the bias net joined to VSS.

## Bias deck

| rule | fails when |
|---|---|
| bias.port | a tapped well's net carries no bias port (an unlabelled net, or one that carries only VSS) or more than one |
| bias.devices | for a bias port whose net carries no other port or supply, the layout devices with their bulk on that net and the schematic devices whose bulk is the port are not the same devices, by name |
| bias.short | a net that carries a bias port's label also carries VSS, VDD or a second bias port's label, reported once for each net |

A well without a tap is left to isolation.tap, and a shorted bias net to bias.short, because every latch device on VSS would otherwise be listed under bias.devices as well. A cell without devices has nothing to pair, and the port and short rules still apply. In the tap_only case below, drawn like cusp_isotap_1 with a schematic that holds no devices, the decks find VBN as the bias port through the tap.

## What they do not check

The decks do not replace the kit's DRC and LVS. They leave out nBuLay width and spacing (NBL rules), nmosi.f and nmosi.g, the nBuLay that the kit's DRC derives under wide NWell, and everything that depends on the neighbours in a row, which the island trial of the architecture covers. Sizes and source, gate and drain connections belong to LVS. The decks read the top cell flat, as our cells and the kit's are drawn, and a pin given only as a pin shape without a label is not seen. The ring width is checked over the whole NWell AND nBuLay polygon that touches the hole, so a narrow part of it far from the hole fails too, as it does in the kit's nmosi.d.

## Cases

`python3 tests/cases/isolation/isolation_case.py CASE FOLDER` writes `case.gds` and `case.spice`. Each case is drawn in a 3.78 um row with the rails, a substrate tap under VSS and an NWell tap under VDD. The island follows the architecture in y: nBuLay from 0.82 to 3.78 um, the hole from 1.67 to 2.98 um and the isolated Activ from 2.06 to 2.54 um, so the enclosure above and below and the space below are exactly at their limits in every case. Its NMOS is 0.48 by 0.13 um with bulk VBN in the schematic, beside a P+ tap whose Metal1 goes up through Via1 to a VBN pin on Metal2. The cases vary x and the wiring:

| cases | expected |
|---|---|
| isolated, tap_only, two_islands (VBN and VBP) | clean |
| nmosi.b, nmosi.c and nmosi.d at the limit on the left and on the right | clean |
| the same one step (5 nm) short on either side | the rule, at 1235, 385 or 615 nm |
| both sides short, 10 nm on one and 5 nm on the other, in both orders | the rule, at the lesser value |
| a cut one step wide through the NWell or the nBuLay ring | isolation.ring, bias.short |
| the NMOS on the substrate | isolation.ring, bias.devices |
| a well without a tap, and two wells with one tap | isolation.tap, bias.devices |
| a Metal1 pin 0.18 um from VSS, and 0.175 um | clean, and isolation.pin |
| a Metal1 pin touching VSS | isolation.pin, bias.short |
| a Metal2 label off its Metal2 | isolation.pin, bias.port |
| a tap on an unlabelled net | isolation.pin, bias.port |
| the tap strapped to VSS on Metal1 | bias.short |
| VBN and VBP pins joined on Metal2 | bias.port on each well, bias.short |

`tests/test_isolation_deck.py` runs every case through cusp.check and through the decks directly, and `tests/test_bias_deck.py` checks how the bias ports are found. In the test run at e355901 all 33 cases gave their expected rules, and there are no listed misses. A missing GDS, a missing schematic, a garbled GDS, a garbled schematic and a layout that does not compare each exit with status 2.

We also ran every case through the kit's maximal DRC deck in flat mode at e355901. It agreed with the decks on nmosi.b, nmosi.c and nmosi.d at every limit case, found nothing for the NWell cut and only NBL.a for the nBuLay cut. The kit's main DRC deck gave M1.b on the 0.175 um pin and passed the 0.18 um one. The cases are not DRC clean otherwise (Act.d, M1.d, NW.e and V1.c1 in the maximal deck), and they were not run through the kit's LVS.

## The kit's own layouts

`make kitcells` runs both decks on every cell of the kit's sg13g2_stdcell against its CDL, beside device recognition, and the first line of its report counts the cells that pass. In working-tree runs at e355901 all 84 cells passed with nothing flagged. No kit cell has nBuLay or a hole in its NWell, and every NMOS in the CDL has its bulk on VSS, so the run found no well and no bias port, and it shows only that the decks raise nothing on ordinary cells. The `make kitcells` stage took 3.0 and 3.8 CPU-s in two runs, and three runs each of the command with and without the decks took 3.2 to 3.6 CPU-s either way.

The decks have not yet been run on cusp_isotap_1 or a `_bb` cell, which are not drawn on this branch.
