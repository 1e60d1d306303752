"""cusp_isotap_1: a double-height isolated p-well with its tap, VBN on Metal2."""

from cusp.layout.island import Island, double_frame, draw_double_template, tap_width
from cusp.layout.row import RowCell

PORTS = ("VBN", "VDD", "VSS")


def draw(name, rules):
    probe = RowCell(name, 1, rules, rows=2)
    edges = double_frame(rules, probe.site_height)
    tap = tap_width(rules)
    width = Island.width(edges, tap)

    cell = RowCell(name, -(-width // probe.site), rules, rows=2)
    draw_double_template(cell)
    island = Island(cell, (cell.width - width) // 2 // 5 * 5 + edges.side, tap, edges)
    island.draw_wells()
    island.cut_substrate_tap(cell.site_height)

    # VBN bar from the tap across the VSS rail, as long as the NMOS bands allow
    bar_top = edges.hole_top - rules.nm("nmosi_c")
    island.draw_tap(island.activ_left, edges.activ_bottom, bar_top)

    half = cell.rail // 2
    # both VDD rails carry the label, so each reads as a piece of VDD
    top_rail = (0, cell.height - half, cell.width, cell.height + half)
    cell.pin("VDD", "Metal1", [(0, -half, cell.width, half), top_rail])
    cell.text("Metal1.text", "VDD", cell.width // 2, cell.height)
    cell.pin("VSS", "Metal1", [(0, cell.site_height - half, cell.width, cell.site_height + half)])
    return cell
