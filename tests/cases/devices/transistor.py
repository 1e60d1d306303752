"""One drawn NMOS of one or two fingers, optionally turned, with poly neighbours beside it."""

import argparse

import klayout.db as db

from cusp import rules

LENGTH = 130
# source and drain reach beyond each gate, and the poly end cap
DIFFUSION = 250
END_CAP = 180
CONTACT = 160


def build(path, width=480, fingers=1, turned=False, left=None, right=None, cell_name="transistor"):
    """Write the case; left and right give the distances (nm) of poly bars beside the outer gates.

    Each is None, one distance or a list of them, drawn in the order given.
    """
    table = rules.load()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    layer = {name: layout.layer(*table.layer(name))
             for name in ("Activ.drawing", "GatPoly.drawing", "Cont.drawing",
                          "Metal1.drawing", "Metal1.text")}
    shapes = []

    def box(name, left_x, bottom, right_x, top):
        shapes.append((name, db.Box(left_x, bottom, right_x, top)))

    # diffusion and gates
    pitch = LENGTH + DIFFUSION
    span = fingers * pitch + DIFFUSION
    box("Activ.drawing", 0, 0, span, width)
    gates = [DIFFUSION + finger * pitch for finger in range(fingers)]
    for x in gates:
        box("GatPoly.drawing", x, -END_CAP, x + LENGTH, width + END_CAP)
    if fingers > 1:
        box("GatPoly.drawing", gates[0], -END_CAP - 200, gates[-1] + LENGTH, -END_CAP)

    # contacts, with even diffusions joined as the source
    middle = width // 2
    top_strap = width + END_CAP + 300
    for index in range(fingers + 1):
        x = index * pitch + (DIFFUSION - CONTACT) // 2
        box("Cont.drawing", x, middle - CONTACT // 2, x + CONTACT, middle + CONTACT // 2)
        box("Metal1.drawing", x - 50, middle - 130, x + CONTACT + 50, middle + 130)
        if index % 2 == 0 and fingers > 1:
            box("Metal1.drawing", x - 50, middle - 130, x + CONTACT + 50, top_strap + 200)
    if fingers > 1:
        box("Metal1.drawing", (DIFFUSION - CONTACT) // 2 - 50, top_strap,
            fingers // 2 * 2 * pitch + (DIFFUSION + CONTACT) // 2 + 50, top_strap + 200)

    # neighbours
    for distance in _listed(left):
        box("GatPoly.drawing", gates[0] - distance - LENGTH, -END_CAP, gates[0] - distance,
            width + END_CAP)
    for distance in _listed(right):
        edge = gates[-1] + LENGTH + distance
        box("GatPoly.drawing", edge, -END_CAP, edge + LENGTH, width + END_CAP)

    turn = db.Trans(db.Trans.R90) if turned else db.Trans()
    for name, shape in shapes:
        cell.shapes(layer[name]).insert(shape.transformed(turn))
    cell.shapes(layer["Metal1.text"]).insert(
        db.Text("S", db.Trans(db.Point(DIFFUSION // 2, middle))).transformed(turn))

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)
    return path


def _listed(distances):
    if distances is None:
        return []
    return [distances] if isinstance(distances, int) else list(distances)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out")
    parser.add_argument("--width", type=int, default=480)
    parser.add_argument("--fingers", type=int, default=1)
    parser.add_argument("--turned", action="store_true")
    parser.add_argument("--left", type=int, nargs="*")
    parser.add_argument("--right", type=int, nargs="*")
    arguments = parser.parse_args(argv)
    build(arguments.out, arguments.width, arguments.fingers, arguments.turned,
          arguments.left, arguments.right)


if __name__ == "__main__":
    main()
