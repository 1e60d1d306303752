# Device recognition

The QA decks see transistors through `cusp/decks/devices.py`. It runs klayout.db's LayoutToNetlist over one cell, flat, with a MOS4 extractor on the regions that the kit's own KLayout LVS deck derives, so a device the decks see is a device the kit's LVS sees, with the same W and L. The schematic is read with klayout.db's SPICE reader, and NetlistComparer pairs every schematic device with its layout device.

## Layers

Each layer number comes from our rule table where the table has that layer, and otherwise from the kit's LVS layer definitions, read at run time by the deck's variable name (`activ_filler`, `digisub_drw` and so on). Where both hold a layer and disagree, the run stops. The derivations follow the kit's general and MOS derivations:

| region | derived as | used for |
|---|---|---|
| `pwell` | cell extent less PWell.block, NWell and the rim of digisub | NMOS bulk |
| `iso_pwell` | nBuLay inside the holes of NWell | the isolation deck |
| `nwell` | NWell | PMOS bulk |
| `gate_sg13_lv_nmos` | GatPoly over n-type Activ, without ThickGateOx, less the kit's MOS exclusions and RF markers | NMOS gates |
| `gate_sg13_lv_pmos` | the same over pSD Activ | PMOS gates |
| `nsd_fet`, `psd_fet` | Activ beside a gate of its type | source and drain |
| `ptap`, `ntap` | Activ of the well's own type, off poly | well ties |

The thick-oxide devices sg13_hv_nmos and sg13_hv_pmos are extracted in the same way, although no cell of ours or of the kit's sg13g2_stdcell has one. Nets are formed through poly, Cont, Metal1, Via1 and Metal2, and the labels on Metal1, Metal2 and NWell name them. Note that the Python API needs every conductor connected to itself as well as to its neighbours. Without that, gates and bulks stay open.

## Devices

Parallel fingers are combined as the kit's LVS does (it simplifies both netlists before comparing): fingers with the same L, gate, bulk and pair of source and drain nets are one device. Each device is a `Mos`:

| field | meaning |
|---|---|
| `name` | the extractor's device name (`$4`) |
| `kind` | `sg13_lv_nmos`, `sg13_lv_pmos`, `sg13_hv_nmos` or `sg13_hv_pmos` |
| `w`, `l` | total gate width over the fingers and gate length, in nm |
| `fingers` | number of fingers combined |
| `vertical` | every finger has its source and drain to its left and right, so its poly runs along y |
| `gate` | bounding box of all finger gates (GatPoly over Activ), in database units of 1 nm |
| `nets` | S, G, D and B to net names of the extracted netlist |
| `finger_gates` | the box of each finger |

`read_schematic()` turns X and M lines of the four MOS models into MOS4 devices, with W as w times m and the finger count as ng times m, as the kit's LVS reader does. Parallel schematic devices are folded into the first of them, and `match()` gives every folded name the same layout device. `match()` fails when the netlists do not compare. W and L are compared exactly, so a schematic width one 5 nm step off fails in either direction. With `bulk=False` it leaves the B terminals out of the comparison and connects them again afterwards. cusp.check pairs devices in that way, with W and L left out as well (see Isolation and bias decks).

`connectivity()` runs a second LayoutToNetlist over the conductors of an extracted cell, with no devices and nothing purged, for the decks that follow labels and wells.

Missing or unreadable input raises `DeckError` with the file and the reason, for example `cusp_rppff_1.gds: layout is not readable GDS (Unexpected end-of-file ...)`.

## Poly neighbourhood

`neighbourhood()` gives the distance from a device's gate to the nearest other GatPoly on each side, across the gate: left and right of a vertical gate, below and above a turned one. Only poly level with the gate's own width counts, so a gate contact pad above the Activ is not a neighbour. The fingers of the device itself are not neighbours either. A side with no poly within 5 um gives None.

As an example, the distances of the tg_p pair of cusp_rppff_1 were read off a listing of the layout's GatPoly and Activ boxes and worked out from their coordinates. XP9 has its gate at x 10735 to 10865 over Activ at y 2140 to 2620, with poly ending at x 10185 on its left and starting at x 12095 on its right, which gives 550 nm and 1230 nm. Its replica XP20 gives the same two figures, and `test_neighbourhood_of_a_replica_pair_agrees_with_the_hand_figures` holds the function to them.

The other pairs of cusp_rppff_1 as drawn at c331ed2, from `neighbourhood()`:

| pair | latch device | replica device |
|---|---|---|
| tg_n | XN9: 550, 550 | XN20: 550, 550 |
| tg_p | XP9: 550, 1230 | XP20: 550, 1230 |
| inv_n | XN10: 550, none | XN21: 550, 1230 |
| inv_p | XP10: 550, none | XP21: 550, 1230 |

The latch's storage inverter sits at the right end of the cell with no poly on its right, while its replica has a neighbour at 1230 nm. Whether that is inside the replica deck's window is for the deck's rule to decide.

## The kit's own layouts

`make kitcells` runs `python3 -m cusp.decks.kitcells` over every cell of the kit's sg13g2_stdcell GDS. For each cell it compares the devices (kind, W, L and fingers, as a multiset) with the CDL subcircuit of the same name and, where the cell has devices, compares the two netlists with NetlistComparer as well. A cell that is only in the GDS or only in the CDL is listed with that cause, so no cell is left out. The report goes to `build/decks/kitcells.txt`. The command exits with 0 when the mismatching cells are exactly the ones given with `--known`, 1 otherwise, and 2 on a layout, CDL or kit it could not read.

In the working-tree run of `make kitcells` at 123e646, 83 of the 84 cells matched:

| cells | result |
|---|---|
| 79 cells with transistors | devices and netlists match, including multi-finger outputs up to 16 fingers (sg13g2_buf_16, sg13g2_inv_16) |
| sg13g2_fill_1, _2, _4, _8 | no devices in the layout or the CDL |
| sg13g2_antennanp | mismatch: its CDL holds the antenna diodes dantenna and dpantenna, which the MOS recognition does not extract |

sg13g2_antennanp is given to the Makefile as the known mismatch. The same run now puts every cell through the isolation and bias decks as well, and a cell they flag fails it (see Isolation and bias decks, section The kit's own layouts). The stage took 7.2 CPU-s (17 s wall time on a shared machine), so it runs in `make check`.
