"""Replica deck cases: python3 tests/cases/replica/replica_case.py CASE FOLDER."""

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

CELL = "case"
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL1, METAL1_TEXT, TEXT = (8, 0), (8, 25), (63, 0)

# kit values of Cnt.a, Cnt.b, Cnt.c, Cnt.f, Gat.b and Gat.c (held to the rule table by the tests)
CONTACT, CONTACT_SPACE, CONTACT_IN_ACTIV, CONTACT_TO_GATE = 160, 180, 70, 110
POLY_SPACE, ENDCAP = 180, 180
GRID = 5
WINDOW = CONTACT_TO_GATE + CONTACT + CONTACT_TO_GATE + POLY_SPACE
SPACING = 8000
PAIRS = "tg_n XN1 XN2\n"


@dataclass(frozen=True)
class Mos:
    name: str
    w: int = 500
    l: int = 130
    fingers: int = 1
    turned: bool = False
    neighbour: int = None     # another GatPoly line this far right of the gate, nm
    drawn_w: int = None       # layout W where it differs from the schematic


BASE = (Mos("XN1"), Mos("XN2"), Mos("XN3"))
MARKS = (("tg_n:ref", "XN1"), ("tg_n:copy", "XN2"))


def case(devices=BASE, marks=MARKS):
    return {"devices": devices, "marks": marks}


def changed(index, **fields):
    devices = list(BASE)
    devices[index] = replace(devices[index], **fields)
    return tuple(devices)


def both(**fields):
    return tuple(replace(device, **fields) if device.name != "XN3" else device
                 for device in BASE)


CASES = {
    # sizes: one grid step either way on either device
    "matched": case(),
    "copy_wider": case(changed(1, w=505)),
    "ref_wider": case(changed(0, w=505)),
    "copy_longer": case(changed(1, l=135)),
    "ref_longer": case(changed(0, l=135)),
    "two_fingers_both": case(both(fingers=2)),
    "copy_one_finger_more": case(changed(1, fingers=2)),
    "ref_one_finger_more": case(changed(0, fingers=2)),
    # gate direction
    "both_turned": case(both(turned=True)),
    "copy_turned": case(changed(1, turned=True)),
    "ref_turned": case(changed(0, turned=True)),
    # poly neighbourhood
    "neighbours_equal": case(both(neighbour=400)),
    "copy_neighbour_step_further": case(both(neighbour=400)[:1]
                                        + changed(1, neighbour=405)[1:2] + BASE[2:]),
    "ref_neighbour_step_further": case(changed(0, neighbour=405)[:1]
                                       + both(neighbour=400)[1:]),
    "neighbour_inside_window": case(changed(0, neighbour=WINDOW - GRID)),
    "neighbour_on_window": case(changed(0, neighbour=WINDOW)),
    "neighbour_past_window": case(changed(0, neighbour=WINDOW + GRID)),
    "copy_neighbour_inside_window": case(changed(1, neighbour=WINDOW - GRID)),
    "copy_neighbour_past_window": case(changed(1, neighbour=WINDOW + GRID)),
    # a 1.0 um pair drawn one step apart while the schematic keeps both at 1.0 um,
    # 0.5% and so inside LVS's 1% tolerance
    "wide_matched": case(both(w=1000)),
    "wide_copy_step_wider": case(both(w=1000)[:1] + (Mos("XN2", w=1000, drawn_w=1005),)
                                 + BASE[2:]),
    # markers
    "unmarked": case(marks=()),
    "ref_marked_only": case(marks=MARKS[:1]),
    "copy_marked_only": case(marks=MARKS[1:]),
    "ref_marked_twice": case(marks=MARKS + MARKS[:1]),
    "copy_on_another_device": case(marks=(MARKS[0], ("tg_n:copy", "XN3"))),
    "ref_off_gate": case(marks=(("tg_n:ref", None), MARKS[1])),
    "misspelt_pair": case(marks=(("tgn:ref", "XN1"), ("tgn:copy", "XN2"))),
}


def _device(mos, origin):
    """Shapes of one NMOS with its source on VSS, as (layer, box or text)."""
    w = mos.drawn_w or mos.w
    l = mos.l
    finger = w // mos.fingers
    gap = CONTACT_TO_GATE + CONTACT + CONTACT_TO_GATE
    end = CONTACT_TO_GATE + CONTACT + CONTACT_IN_ACTIV
    x0, y0 = origin
    gates = [x0 + end + index * (l + gap) for index in range(mos.fingers)]
    right = gates[-1] + l + end
    shapes = [(ACTIV, db.Box(x0, y0, right, y0 + finger))]

    # gates joined by a poly bar above the diffusion, contacted at its right end, and
    # clear of a neighbour line, which would otherwise join the gate's own poly
    top = y0 + finger + ENDCAP + 200
    for x in gates:
        shapes.append((GATPOLY, db.Box(x, y0 - ENDCAP, x + l, top)))
    pad = CONTACT + 2 * CONTACT_IN_ACTIV
    pad_right = right + 600
    shapes.append((GATPOLY, db.Box(gates[0], top, pad_right, top + pad)))
    centre = db.Point(pad_right - pad // 2, top + pad // 2)
    shapes += _contact(centre)
    shapes.append((METAL1, db.Box(centre.x - 150, centre.y - 150, centre.x + 150,
                                  top + pad + 600)))
    shapes.append((METAL1_TEXT, db.Text(f"g{mos.name[2:]}", db.Trans(centre))))

    # diffusion contacts: sources to the VSS bar below, drains to a bar above the poly
    columns = [x0 + end - CONTACT_TO_GATE - CONTACT // 2]
    columns += [x + l + CONTACT_TO_GATE + CONTACT // 2 for x in gates]
    drain_top = top + pad + 300
    for index, x in enumerate(columns):
        count = max(1, (finger - 2 * CONTACT_IN_ACTIV + CONTACT_SPACE)
                    // (CONTACT + CONTACT_SPACE))
        first = y0 + finger // 2 - (count - 1) * (CONTACT + CONTACT_SPACE) // 2
        for row in range(count):
            shapes += _contact(db.Point(x, first + row * (CONTACT + CONTACT_SPACE)))
        if index % 2 == 0:
            shapes.append((METAL1, db.Box(x - 80, -1500, x + 80, y0 + finger)))
        else:
            shapes.append((METAL1, db.Box(x - 80, y0, x + 80, drain_top + 160)))
    drains = columns[1::2]
    shapes.append((METAL1, db.Box(drains[0] - 80, drain_top, drains[-1] + 80, drain_top + 160)))
    shapes.append((METAL1_TEXT, db.Text(f"d{mos.name[2:]}", db.Trans(drains[0], drain_top + 80))))

    if mos.neighbour is not None:
        x = gates[-1] + l + mos.neighbour
        shapes.append((GATPOLY, db.Box(x, y0 - ENDCAP, x + l, y0 + finger + ENDCAP)))

    gate = db.Point(gates[0] + l // 2, y0 + finger // 2)
    if mos.turned:
        turn = db.Trans(db.Trans.R90, db.Vector(x0, y0)) * db.Trans(db.Vector(-x0, -y0))
        shapes = [(layer, shape.transformed(turn)) for layer, shape in shapes]
        gate = turn * gate
        # the turned source strips end at x0 + 3500, so join them to the VSS bar there
        shapes.append((METAL1, db.Box(x0 + 3340, -1500, x0 + 3500, y0 + right - x0)))
    return shapes, gate


def _contact(point):
    half = CONTACT // 2
    return [(CONT, db.Box(point.x - half, point.y - half, point.x + half, point.y + half)),
            (METAL1, db.Box(point.x - half - 50, point.y - half - 50,
                            point.x + half + 50, point.y + half + 50))]


def write(name, folder):
    spec = CASES[name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    gates, shapes = {}, []
    for index, mos in enumerate(spec["devices"]):
        placed, gate = _device(mos, (index * SPACING, 2000))
        shapes += placed
        gates[mos.name] = gate

    # VSS bar with a substrate tap at its left end
    width = len(spec["devices"]) * SPACING
    shapes.append((METAL1, db.Box(-2000, -1700, width, -1300)))
    shapes.append((ACTIV, db.Box(-1800, -1650, -1400, -1350)))
    shapes.append((PSD, db.Box(-1900, -1750, -1300, -1250)))
    shapes += _contact(db.Point(-1600, -1500))
    shapes.append((METAL1_TEXT, db.Text("VSS", db.Trans(db.Point(-1000, -1500)))))

    for mark, device in spec["marks"]:
        at = gates[device] if device else gates["XN1"] + db.Vector(0, 2000)
        shapes.append((TEXT, db.Text(f"REPLICA:{mark}", db.Trans(at))))
    for layer, shape in shapes:
        top.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(folder / f"{CELL}.gds"))

    ports = " ".join(f"d{mos.name[2:]} g{mos.name[2:]}" for mos in spec["devices"])
    lines = [f"* replica deck case {name}", f".subckt {CELL} {ports} VSS"]
    for mos in spec["devices"]:
        number = mos.name[2:]
        lines.append(f"{mos.name} d{number} g{number} VSS VSS sg13_lv_nmos "
                     f"w={mos.w / 1000:g}u l={mos.l / 1000:g}u ng={mos.fingers} m=1")
    lines.append(".ends")
    (folder / f"{CELL}.spice").write_text("\n".join(lines) + "\n")
    (folder / f"{CELL}.replica").write_text(PAIRS)
    return folder / f"{CELL}.gds", folder / f"{CELL}.spice", folder / f"{CELL}.replica"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("case", choices=sorted(CASES))
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)
    for path in write(arguments.case, arguments.folder):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
