"""Small standard cell layouts for the LEF writer tests."""

import argparse

import klayout.db as db

METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
METAL2, METAL2_PIN, METAL2_TEXT = (10, 0), (10, 2), (10, 25)
VIA1 = (19, 0)
BOUNDARY = (189, 4)

HEIGHT = 3.78
PIN_A = (0.31, 1.52, 0.625, 1.85)
PIN_Y = (1.6, 0.61, 1.83, 3.175)
PIN_VBN = (2.2, 0.9, 2.6, 2.6)


def build(path, width=2.88, label_off=False, touching_wire=False, reverse=False, cell_name="lef_case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    shapes = []

    def box(layer, left, bottom, right, top):
        shapes.append((layer, db.DBox(left, bottom, right, top)))

    def pin(name, layer, pin_layer, text_layer, rectangle, at=None):
        box(layer, *rectangle)
        box(pin_layer, *rectangle)
        left, bottom, right, top = rectangle
        x, y = at or ((left + right) / 2, (bottom + top) / 2)
        shapes.append((text_layer, db.DText(name, db.DTrans(x, y))))

    # Boundary and rails
    box(BOUNDARY, 0, 0, width, HEIGHT)
    pin("VSS", METAL1, METAL1_PIN, METAL1_TEXT, (0, -0.22, width, 0.22))
    pin("VDD", METAL1, METAL1_PIN, METAL1_TEXT, (0, 3.56, width, 4.0))
    box(METAL1, 0.33, 0.0, 0.59, 1.21)

    # Signal pins
    label_a = (PIN_A[2] + 0.005, 1.685) if label_off else None
    pin("A", METAL1, METAL1_PIN, METAL1_TEXT, PIN_A, at=label_a)
    pin("Y", METAL1, METAL1_PIN, METAL1_TEXT, PIN_Y)
    if touching_wire:
        box(METAL1, PIN_A[2], 1.6, 0.85, 1.8)

    # Internal wiring
    box(METAL1, 1.0, 1.0, 1.25, 2.8)
    box(METAL1, 1.0, 2.55, 1.45, 2.8)
    box(METAL2, 0.4, 2.9, 2.0, 3.1)

    # Bias pin on Metal2 over a Metal1 pad
    pin("VBN", METAL2, METAL2_PIN, METAL2_TEXT, PIN_VBN)
    box(METAL1, 2.2, 1.0, 2.6, 1.4)
    box(VIA1, 2.305, 1.105, 2.495, 1.295)

    if reverse:
        shapes.reverse()
    for layer, shape in shapes:
        cell.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))
    return path


def build_double(path, split=None, cell_name="lef_case"):
    """Double-height cell, VDD rails at 0 and 7.56 um, VSS between; `split` labels a second piece."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    width = 2.88

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def pin(name, layer, pin_layer, text_layer, rectangle):
        box(layer, *rectangle)
        box(pin_layer, *rectangle)
        left, bottom, right, top = rectangle
        cell.shapes(layout.layer(*text_layer)).insert(
            db.DText(name, db.DTrans((left + right) / 2, (bottom + top) / 2)))

    box(BOUNDARY, 0, 0, width, 2 * HEIGHT)
    pin("VDD", METAL1, METAL1_PIN, METAL1_TEXT, (0, -0.22, width, 0.22))
    pin("VSS", METAL1, METAL1_PIN, METAL1_TEXT, (0, HEIGHT - 0.22, width, HEIGHT + 0.22))
    pin("VDD", METAL1, METAL1_PIN, METAL1_TEXT, (0, 2 * HEIGHT - 0.22, width, 2 * HEIGHT + 0.22))

    pin("A", METAL1, METAL1_PIN, METAL1_TEXT, PIN_A)
    pin("Y", METAL1, METAL1_PIN, METAL1_TEXT, PIN_Y)
    pin("VBN", METAL2, METAL2_PIN, METAL2_TEXT, PIN_VBN)
    box(METAL1, 2.2, 1.0, 2.6, 1.4)
    box(VIA1, 2.305, 1.105, 2.495, 1.295)

    # a second piece of the same pin in the upper row, not connected to the first
    if split == "A":
        pin("A", METAL1, METAL1_PIN, METAL1_TEXT, (0.31, 5.3, 0.625, 5.63))
    elif split == "VBN":
        pin("VBN", METAL2, METAL2_PIN, METAL2_TEXT, (2.2, 4.7, 2.6, 6.4))

    layout.write(str(path))
    return path


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Write a LEF test cell.")
    parser.add_argument("output")
    parser.add_argument("--width", type=float, default=2.88)
    parser.add_argument("--label-off", action="store_true")
    parser.add_argument("--touching-wire", action="store_true")
    args = parser.parse_args()
    build(args.output, args.width, args.label_off, args.touching_wire)
