"""MOS device recognition on the kit's LVS derivations, and the schematic it is compared with."""

import os
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from cusp import rules

KIT = "ihp-sg13g2"
LVS_DECKS = Path("libs.tech/klayout/tech/lvs/rule_decks")
LAYER_DEFINITIONS = "layers_definitions.lvs"

MOS_KINDS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = ("S", "G", "D", "B")
MEMBERS = "members"
# 5 um, the reach of neighbourhood()
NEIGHBOURHOOD_REACH = 5000

LAYER_CALL = re.compile(r"^\s*(\w+)\s*=\s*(?:get_polygons|labels)\(\s*(\d+)\s*,\s*(\d+)\s*\)", re.M)

# Kit deck variables that our rule table also holds
TABLE_NAMES = {
    "activ_drw": "Activ.drawing",
    "gatpoly_drw": "GatPoly.drawing",
    "cont_drw": "Cont.drawing",
    "nsd_drw": "nSD.drawing",
    "nsd_block": "nSD.block",
    "psd_drw": "pSD.drawing",
    "nwell_drw": "NWell.drawing",
    "nbulay_drw": "nBuLay.drawing",
    "pwell_block": "PWell.block",
    "salblock_drw": "SalBlock.drawing",
    "thickgateox_drw": "ThickGateOx.drawing",
    "metal1_drw": "Metal1.drawing",
    "metal1_text": "Metal1.text",
    "via1_drw": "Via1.drawing",
    "metal2_drw": "Metal2.drawing",
    "metal2_text": "Metal2.text",
    "text_drw": "TEXT.drawing",
}

POLYGON_LAYERS = (
    "activ_drw", "activ_filler", "activ_mask", "gatpoly_drw", "gatpoly_filler", "cont_drw",
    "nsd_drw", "nsd_block", "psd_drw", "nwell_drw", "nbulay_drw", "pwell_block", "digisub_drw",
    "salblock_drw", "thickgateox_drw", "polyres_drw", "res_drw", "trans_drw", "emwind_drw",
    "emwihv_drw", "extblock_drw", "recog_diode", "recog_esd", "ind_drw", "ind_pin",
    "substrate_drw", "edgeseal_drw",
    "metal1_drw", "metal1_filler", "metal1_slit", "metal1_res",
    "via1_drw", "metal2_drw", "metal2_filler", "metal2_slit", "metal2_res",
)
TEXT_LAYERS = ("metal1_text", "metal2_text", "nwell_text", "text_drw")


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    """One device after its fingers are combined; sizes in nm, boxes in database units (1 nm)."""

    name: str
    kind: str
    w: int
    l: int
    fingers: int
    vertical: bool
    gate: db.Box
    nets: dict = field(hash=False)
    finger_gates: tuple = field(default=(), compare=False)


@dataclass
class Extraction:
    """Extracted netlist of one cell with its MOS devices and the derived layers, flat in its coordinates."""

    path: Path
    layout: db.Layout
    top: db.Cell
    l2n: db.LayoutToNetlist
    netlist: db.Netlist
    devices: list
    regions: dict

    @property
    def circuit(self):
        return self.netlist.circuit_by_name(self.top.name)


# Layer numbers

_layer_cache = {}


def kit_root(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DeckError("PDK_ROOT is not set")
    root = Path(pdk_root) / KIT
    if not root.is_dir():
        raise DeckError(f"kit {KIT} is not installed under {pdk_root}")
    return root


def kit_layers(pdk_root=None):
    """Layer and datatype of every deck variable we use, the rule table's where it has one."""
    root = kit_root(pdk_root)
    if root in _layer_cache:
        return _layer_cache[root]

    path = root / LVS_DECKS / LAYER_DEFINITIONS
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise DeckError(f"{path}: kit LVS layer definitions are not readable ({error})") from None
    deck = {name: (int(layer), int(datatype)) for name, layer, datatype in LAYER_CALL.findall(text)}

    try:
        table = rules.load(pdk_root=root.parent)
    except rules.RuleError as error:
        raise DeckError(f"rule table: {error}") from None

    layers = {}
    for name in POLYGON_LAYERS + TEXT_LAYERS:
        if name not in deck:
            raise DeckError(f"{path}: kit LVS deck defines no layer {name}")
        layers[name] = deck[name]
        if name in TABLE_NAMES:
            number = table.layer(TABLE_NAMES[name])
            if number != deck[name]:
                raise DeckError(f"{path}: {name} is {deck[name]} in the kit's LVS deck "
                                f"but {TABLE_NAMES[name]} is {number} in the rule table")
            layers[name] = number
    _layer_cache[root] = layers
    return layers


# Layout

def read_layout(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise DeckError(f"{gds}: layout file is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DeckError(f"{gds}: layout is not readable GDS ({str(error).splitlines()[0]})") from None
    return layout


def _top_cell(layout, gds, cell):
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise DeckError(f"{gds}: no cell {cell}")
        return top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise DeckError(f"{gds}: name the cell to check, the layout has top cells {names}")
    return tops[0]


def _case_insensitive(word):
    return "".join(f"[{c.upper()}{c.lower()}]" if c.isalpha() else c for c in word)


def _derive(l2n, layout, top, layers):
    def polygons(name):
        return l2n.make_polygon_layer(layout.layer(*layers[name]), name)

    def texts(name):
        return l2n.make_text_layer(layout.layer(*layers[name]), name)

    raw = {name: polygons(name) for name in POLYGON_LAYERS}
    labels = {name: texts(name) for name in TEXT_LAYERS}
    chip = db.Region(top.bbox())

    activ = raw["activ_drw"] + raw["activ_filler"]
    gatpoly = raw["gatpoly_drw"] + raw["gatpoly_filler"]
    metal1 = (raw["metal1_drw"] + raw["metal1_filler"]) - raw["metal1_slit"]
    metal2 = (raw["metal2_drw"] + raw["metal2_filler"]) - raw["metal2_slit"]
    nwell = raw["nwell_drw"]
    nbulay = raw["nbulay_drw"]

    # wells
    nwell_holes = nwell.holes() - nwell
    pwell_allowed = chip - raw["pwell_block"]
    digisub = raw["digisub_drw"]
    digisub_gap = digisub - digisub.sized(-1)
    pwell = pwell_allowed - nwell - digisub_gap
    iso_pwell = nbulay & nwell_holes
    pwell_sub = pwell_allowed - digisub - nbulay.interacting(nwell_holes)

    # diffusion
    nactiv = activ - (raw["psd_drw"] + raw["nsd_block"])
    pactiv = activ & raw["psd_drw"]
    res_mark = raw["polyres_drw"] + raw["res_drw"]
    poly_con = gatpoly - res_mark
    metal1_con = metal1 - raw["metal1_res"]
    metal2_con = metal2 - raw["metal2_res"]

    # gates
    tgate = (gatpoly & activ) - res_mark
    ngate = nactiv & tgate
    pgate = pactiv & tgate
    thick = raw["thickgateox_drw"]

    nsd_fet = nactiv & (((nactiv - nwell).interacting(ngate) - ngate).not_interacting(res_mark))
    psd_fet = pactiv & (((pactiv & nwell).interacting(pgate) - pgate).not_interacting(res_mark))

    # taps
    ntap1_mark = nwell.interacting(labels["text_drw"].with_match(_case_insensitive("well"), False))
    ptap1_mark = (raw["substrate_drw"] & pwell).interacting(
        labels["text_drw"].with_match(_case_insensitive("sub!"), False))
    ntap = (nactiv & nwell) - ntap1_mark - raw["recog_diode"] - gatpoly
    ptap_all = (pactiv & pwell) - raw["recog_diode"] - gatpoly
    ptap = ptap_all - ptap1_mark
    ptap_holes = (ptap_all - raw["edgeseal_drw"]).holes()
    ntap_holes = ntap.holes()

    # butted taps
    nsd_sal = nsd_fet - raw["salblock_drw"]
    psd_sal = psd_fet - raw["salblock_drw"]
    nsd_ptap = (nsd_sal.edges() & (ptap - raw["salblock_drw"]).edges()).extended(0, 0, 1, 1, False)
    psd_ntap = (psd_sal.edges() & (ntap - raw["salblock_drw"]).edges()).extended(0, 0, 1, 1, False)

    # exclusions and RF markers
    mos_exclude = raw["pwell_block"]
    for name in ("nsd_drw", "trans_drw", "emwind_drw", "emwihv_drw", "salblock_drw", "polyres_drw",
                 "extblock_drw", "res_drw", "activ_mask", "recog_diode", "recog_esd", "ind_drw",
                 "ind_pin", "substrate_drw", "nsd_block"):
        mos_exclude = mos_exclude + raw[name]
    mos_exclude += raw["gatpoly_filler"].not_overlapping(raw["cont_drw"] & raw["metal1_drw"])
    rfnmos_exclude = nwell + raw["psd_drw"] + mos_exclude
    rfpmos_exclude = pwell + nwell_holes + mos_exclude

    def marked(region, word):
        return region.interacting(labels["text_drw"].with_match(_case_insensitive(word), False))

    rf_nmos_area = ptap + ptap_holes
    rf_pmos_area = ntap + ntap_holes
    gates = {
        "sg13_lv_nmos": (ngate - thick) - (rfnmos_exclude + marked(rf_nmos_area, "rfnmos")),
        "sg13_hv_nmos": (ngate & thick) - (rfnmos_exclude + marked(rf_nmos_area, "rfnmosHV")),
        "sg13_lv_pmos": (pgate - thick) - (rfpmos_exclude + marked(rf_pmos_area, "rfpmos")),
        "sg13_hv_pmos": (pgate & thick) - (rfpmos_exclude + marked(rf_pmos_area, "rfpmosHV")),
    }

    regions = dict(
        gatpoly=gatpoly, poly_con=poly_con, activ=activ, nwell=nwell, nbulay=nbulay,
        nwell_holes=nwell_holes, pwell=pwell, pwell_sub=pwell_sub, iso_pwell=iso_pwell,
        nsd_fet=nsd_fet, psd_fet=psd_fet, ntap=ntap, ptap=ptap, nsd_ptap=nsd_ptap,
        psd_ntap=psd_ntap, metal1_con=metal1_con, metal2_con=metal2_con,
        cont=raw["cont_drw"], via1=raw["via1_drw"],
        **{f"gate_{kind}": region for kind, region in gates.items()})
    drawn = [id(region) for region in raw.values()]
    for name, region in regions.items():
        if id(region) not in drawn:
            l2n.register(region, name)
    return regions, labels


def _extract_mos(l2n, regions):
    for kind, gate in ((kind, regions[f"gate_{kind}"]) for kind in MOS_KINDS):
        sd, well = (regions["nsd_fet"], regions["pwell"]) if "nmos" in kind else (
            regions["psd_fet"], regions["nwell"])
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(kind),
                            {"SD": sd, "G": gate, "tS": sd, "tD": sd,
                             "tG": regions["poly_con"], "W": well})


def _connect(l2n, regions, labels):
    # The Python API needs every conductor declared on its own as well, unlike the LVS script's connect.
    conductors = ("pwell_sub", "pwell", "nwell", "ptap", "ntap", "cont", "poly_con", "nsd_fet",
                  "psd_fet", "metal1_con", "via1", "metal2_con", "nsd_ptap", "psd_ntap")
    for name in conductors:
        l2n.connect(regions[name])
    for first, second in (("pwell_sub", "pwell"), ("pwell", "ptap"), ("nwell", "ntap"),
                          ("ntap", "cont"), ("ptap", "cont"), ("poly_con", "cont"),
                          ("nsd_fet", "cont"), ("psd_fet", "cont"), ("cont", "metal1_con"),
                          ("metal1_con", "via1"), ("via1", "metal2_con"),
                          ("nsd_fet", "nsd_ptap"), ("nsd_ptap", "ptap"),
                          ("psd_fet", "psd_ntap"), ("psd_ntap", "ntap")):
        l2n.connect(regions[first], regions[second])

    # pin labels
    l2n.connect(regions["nwell"], labels["nwell_text"])
    l2n.connect(regions["metal1_con"], labels["metal1_text"])
    l2n.connect(regions["metal2_con"], labels["metal2_text"])


# Devices and fingers

def _net_name(device, terminal):
    net = device.net_for_terminal(terminal)
    return net.expanded_name() if net is not None else None


def _parallel_key(device):
    """Devices with equal keys are the fingers KLayout's combine_devices merges into one."""
    nets = {name: device.net_for_terminal(name) for name in TERMINALS}
    # Schematic nets carry no cluster ids and layout nets can share a label, so both are used.
    ids = {name: ((net.cluster_id, net.expanded_name()) if net is not None
                  else ("open", device.id(), name))
           for name, net in nets.items()}
    source_drain = tuple(sorted((ids["S"], ids["D"]), key=repr))
    return (device.device_class().name.lower(), round(device.parameter("L") * 1000),
            ids["G"], ids["B"], source_drain)


def _to_dbu(device, layout):
    return db.VCplxTrans(1 / layout.dbu) * device.trans * db.CplxTrans(layout.dbu)


def _finger_geometry(l2n, device, layout, regions):
    """Gate box and orientation of one extracted finger, in the top cell's coordinates."""
    internal = l2n.internal_layout()
    abstract = internal.cell(device.device_abstract.cell_index())
    trans = _to_dbu(device, layout)
    gate_layer = l2n.layer_of(regions["poly_con"])
    sd_layer = l2n.layer_of(regions["nsd_fet"] if "nmos" in device.device_class().name.lower()
                            else regions["psd_fet"])
    gate = db.Region(abstract.begin_shapes_rec(gate_layer)).transformed(trans)
    sd = db.Region(abstract.begin_shapes_rec(sd_layer)).transformed(trans)
    edges = gate.edges() & sd.edges()
    vertical = edges.count() > 0 and all(edge.dx() == 0 for edge in edges.each())
    return gate.bbox(), vertical


def _recognise(l2n, circuit, layout, regions):
    groups = {}
    for device in circuit.each_device():
        if device.device_class().name.lower() not in MOS_KINDS:
            continue
        width = round(device.parameter("W") * 1000)
        box, vertical = _finger_geometry(l2n, device, layout, regions)
        groups.setdefault(_parallel_key(device), []).append((width, box, vertical))
    return groups


def _combined_devices(circuit, groups):
    """One Mos per device left after combine_devices, with its fingers summed."""
    devices = []
    for device in circuit.each_device():
        kind = device.device_class().name.lower()
        if kind not in MOS_KINDS:
            continue
        fingers = groups[_parallel_key(device)]
        box = db.Box()
        for _, finger_box, _ in fingers:
            box += finger_box
        width = sum(finger[0] for finger in fingers)
        if width != round(device.parameter("W") * 1000):
            raise DeckError(f"{circuit.name}: device {device.expanded_name()} combined to "
                            f"W = {device.parameter('W')} um, its fingers add to {width} nm")
        devices.append(Mos(
            name=device.expanded_name(), kind=kind, w=width,
            l=round(device.parameter("L") * 1000), fingers=len(fingers),
            vertical=all(finger[2] for finger in fingers), gate=box,
            nets={name: _net_name(device, name) for name in TERMINALS},
            finger_gates=tuple(finger[1] for finger in fingers)))
    return devices


def extract(gds, cell=None, pdk_root=None):
    layers = kit_layers(pdk_root)
    layout = read_layout(gds)
    top = _top_cell(layout, gds, cell)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.name = top.name
    regions, labels = _derive(l2n, layout, top, layers)
    _extract_mos(l2n, regions)
    _connect(l2n, regions, labels)
    l2n.extract_netlist()

    netlist = l2n.netlist()
    circuit = netlist.circuit_by_name(top.name)
    if circuit is None:
        raise DeckError(f"{gds}: cell {top.name} gave no circuit")
    netlist.make_top_level_pins()
    netlist.purge()

    # purge drops the circuit of a cell without devices (a filler)
    circuit = netlist.circuit_by_name(top.name)
    devices = []
    if circuit is not None:
        groups = _recognise(l2n, circuit, layout, regions)
        netlist.combine_devices()
        netlist.purge_nets()
        devices = _combined_devices(circuit, groups)
    return Extraction(Path(gds), layout, top, l2n, netlist, devices, regions)


def connectivity(extraction, pdk_root=None):
    """LayoutToNetlist of the cell's conductors alone, with no devices and nothing purged.

    The extraction's own netlist drops nets that reach no device (a tap's net in a cell
    without transistors, or the rails), so the decks that follow labels and wells probe
    this one instead. Returns the LayoutToNetlist, its derived regions and its text layers.
    """
    layers = kit_layers(pdk_root)
    layout, top = extraction.layout, extraction.top
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.name = top.name
    regions, labels = _derive(l2n, layout, top, layers)
    _connect(l2n, regions, labels)
    l2n.extract_netlist()
    return l2n, regions, labels


# Schematic

class MosReader(db.NetlistSpiceReaderDelegate):
    """Reads X and M lines of the kit's MOS models as MOS4 devices, as the kit's LVS reader does.

    W is the total width times m, and the finger count ng times m is kept as parameter NF.
    """

    def start(self, netlist):
        # A case-insensitive netlist does not find lower-case class names by name, so the
        # classes are kept here, which also holds their Python objects for the whole read.
        self.classes = {}

    def wants_subcircuit(self, name):
        return name.lower() in MOS_KINDS

    def element(self, circuit, element, name, model, value, nets, params):
        kind = model.lower()
        if element not in ("X", "M") or kind not in MOS_KINDS:
            return super().element(circuit, element, name, model, value, nets, params)
        if len(nets) != 4:
            self.error(f"{element}{name}: {kind} needs four nets (D G S B), found {len(nets)}")

        device_class = self.classes.get(kind)
        if device_class is None:
            device_class = db.DeviceClassMOS4Transistor()
            device_class.name = kind
            device_class.add_parameter(db.DeviceParameterDefinition("NF", "fingers", 1.0, False))
            circuit.netlist().add(device_class)
            self.classes[kind] = device_class

        device = circuit.create_device(device_class, f"{element}{name}")
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)
        multiplier = params.get("M", 1.0)
        device.set_parameter("W", params.get("W", 0.0) * multiplier * 1e6)
        device.set_parameter("L", params.get("L", 0.0) * 1e6)
        device.set_parameter("NF", params.get("NG", params.get("NF", 1.0)) * multiplier)
        return True


def read_schematic(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: schematic is missing")
    try:
        path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise DeckError(f"{path}: schematic is not SPICE text") from None
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(MosReader()))
    except RuntimeError as error:
        raise DeckError(f"{path}: schematic is not readable SPICE ({str(error).splitlines()[0]})") \
            from None

    circuits = list(netlist.each_circuit())
    if cell is not None:
        if netlist.circuit_by_name(cell) is None:
            raise DeckError(f"{path}: schematic has no subcircuit {cell}")
    elif not any(any(True for _ in circuit.each_device()) for circuit in circuits):
        raise DeckError(f"{path}: schematic holds no devices")
    for circuit in circuits:
        _fold_parallel(circuit)
    return netlist


def _fold_parallel(circuit):
    """Fold parallel MOS devices into the first of them, summing W and fingers.

    This is what combine_devices does to the layout, done by hand because combine_devices
    failed now and then with an internal error on a netlist copied with dup(). The folded
    names are kept in the MEMBERS property of the device that stays.
    """
    groups = {}
    for device in circuit.each_device():
        if device.device_class().name.lower() in MOS_KINDS:
            groups.setdefault(_parallel_key(device), []).append(device)
    for members in groups.values():
        first = members[0]
        first.set_property(MEMBERS, " ".join(device.name for device in members))
        if len(members) == 1:
            continue
        first.set_parameter("W", sum(device.parameter("W") for device in members))
        first.set_parameter("NF", sum(device.parameter("NF") for device in members))
        for device in members[1:]:
            circuit.remove_device(device)


def schematic_devices(netlist, cell):
    """(kind, W nm, L nm, fingers) of every device of a schematic cell; None for other kinds."""
    result = Counter()
    for device in netlist.circuit_by_name(cell).each_device():
        kind = device.device_class().name.lower()
        if kind in MOS_KINDS:
            result[(kind, round(device.parameter("W") * 1000), round(device.parameter("L") * 1000),
                    round(device.parameter("NF")))] += 1
        else:
            result[(kind, None, None, None)] += 1
    return result


def device_multiset(extraction):
    return Counter((mos.kind, mos.w, mos.l, mos.fingers) for mos in extraction.devices)


# Comparison

def match(extraction, schematic, cell, bulk=True):
    """Schematic device name to Mos, from a comparison of the two netlists.

    With bulk=False the B terminals are left out of the comparison, and put back afterwards,
    so a bulk on the wrong net still pairs its device.
    """
    if schematic.circuit_by_name(cell) is None:
        raise DeckError(f"schematic has no subcircuit {cell}")
    if extraction.circuit is None:
        raise DeckError(f"{extraction.path}: no extracted circuit {extraction.top.name}")

    bulks = [] if bulk else _lift_bulks(extraction.netlist) + _lift_bulks(schematic)
    try:
        return _compare(extraction, schematic, cell)
    finally:
        for device, net in bulks:
            device.connect_terminal("B", net)


def _lift_bulks(netlist):
    lifted = []
    for circuit in netlist.each_circuit():
        for device in circuit.each_device():
            net = device.net_for_terminal("B")
            if device.device_class().name.lower() in MOS_KINDS and net is not None:
                lifted.append((device, net))
                device.disconnect_terminal("B")
    return lifted


def _compare(extraction, schematic, cell):
    comparer = db.NetlistComparer()
    cross = db.NetlistCrossReference()
    comparer.compare(extraction.netlist, schematic, cross)

    pair = next((pair for pair in cross.each_circuit_pair()
                 if pair.second() is not None and pair.second().name.lower() == cell.lower()),
                None)
    if pair is None or pair.first() is None:
        raise DeckError(f"{cell}: layout cell {extraction.top.name} does not pair with the "
                        "schematic's subcircuit")

    by_name = {mos.name: mos for mos in extraction.devices}
    result, unmatched = {}, []
    for devices in cross.each_device_pair(pair):
        layout_device, schematic_device = devices.first(), devices.second()
        matched = devices.status() in (db.NetlistCrossReference.Match,
                                       db.NetlistCrossReference.MatchWithWarning)
        if not matched or layout_device is None or schematic_device is None:
            unmatched.append(_describe(layout_device, schematic_device))
            continue
        mos = by_name.get(layout_device.expanded_name())
        if mos is None:
            continue
        names = schematic_device.property(MEMBERS) or schematic_device.name
        for name in names.split():
            result[name] = mos

    if unmatched or pair.status() not in (db.NetlistCrossReference.Match,
                                          db.NetlistCrossReference.MatchWithWarning):
        unmatched_nets = [_describe(nets.first(), nets.second())
                          for nets in cross.each_net_pair(pair)
                          if nets.status() not in (db.NetlistCrossReference.Match,
                                                   db.NetlistCrossReference.MatchWithWarning)]
        details = "; ".join(unmatched[:6] + unmatched_nets[:6]) or "pins or nets differ"
        raise DeckError(f"{cell}: layout and schematic do not compare ({details})")
    return result


def _describe(layout_object, schematic_object):
    layout_name = layout_object.expanded_name() if layout_object is not None else "nothing"
    schematic_name = schematic_object.expanded_name() if schematic_object is not None else "nothing"
    return f"layout {layout_name} against schematic {schematic_name}"


# Poly neighbourhood

def neighbourhood(extraction, mos):
    """Distances (nm) from the gate to the nearest other GatPoly on each side, None beyond 5 um.

    The sides are across the gate: left and right of a vertical gate, below and above a turned one.
    Only poly level with the gate's own width counts, and for a device of several fingers the
    fingers inside its gate box are not neighbours.
    """
    poly = extraction.regions["gatpoly"]
    gate = mos.gate
    reach = NEIGHBOURHOOD_REACH + 1
    if mos.vertical:
        low = db.Box(gate.left - reach, gate.bottom, gate.left, gate.top)
        high = db.Box(gate.right, gate.bottom, gate.right + reach, gate.top)
        near_low = [piece.bbox().right for piece in (poly & db.Region(low)).each()]
        near_high = [piece.bbox().left for piece in (poly & db.Region(high)).each()]
        start, end = gate.left, gate.right
    else:
        low = db.Box(gate.left, gate.bottom - reach, gate.right, gate.bottom)
        high = db.Box(gate.left, gate.top, gate.right, gate.top + reach)
        near_low = [piece.bbox().top for piece in (poly & db.Region(low)).each()]
        near_high = [piece.bbox().bottom for piece in (poly & db.Region(high)).each()]
        start, end = gate.bottom, gate.top

    left = start - max(near_low) if near_low else None
    right = min(near_high) - end if near_high else None
    return tuple(distance if distance is not None and distance <= NEIGHBOURHOOD_REACH else None
                 for distance in (left, right))
