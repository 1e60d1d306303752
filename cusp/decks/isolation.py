"""Isolation deck: isolated NMOS in closed, tapped isolated p-wells, bias pins off the rails."""

import klayout.db as db

from cusp.decks.replica import Violation
from cusp.decks.wells import SUPPLIES, marker

# at most this many marker boxes for one violation
MARKERS = 8


def _least(pairs):
    return min(pair.distance() for pair in pairs.each())


def _boxes(pairs):
    return [pair.bbox() for pair in list(pairs.each())[:MARKERS]]


def _region_boxes(region):
    return [polygon.bbox() for polygon in list(region.each())[:MARKERS]]


def _devices(survey, violations):
    regions = survey.extraction.regions
    for device in survey.isolated:
        gates = db.Region()
        for box in device.mos.finger_gates or (device.mos.gate,):
            gates.insert(box)
        if (gates - regions["iso_pwell"]).is_empty():
            continue
        if gates.interacting(regions["nbulay"]).is_empty():
            why = "it sits on the substrate"
        else:
            why = "it sits over nBuLay, but no NWell ring closes around it"
        violations.append(Violation(
            "isolation.ring",
            f"{device.name} (bulk {device.bulk}) is not in an isolated p-well: {why}",
            [device.mos.gate]))


def _ring(survey, well, width, violations):
    regions = survey.extraction.regions
    ring = regions["nwell"] & regions["nbulay"]

    # The hole's edge must meet NWell and nBuLay all round, and the hole must lie on nBuLay;
    # otherwise the well reaches the substrate through the gap.
    border = well.hole.sized(1) - well.hole
    gaps = border - ring
    off = well.hole - regions["nbulay"]
    if not gaps.is_empty() or not off.is_empty():
        violations.append(Violation(
            "isolation.ring",
            f"the NWell and nBuLay ring around the {well} is open",
            _region_boxes(gaps.sized(100) + off) or [well.box]))
        return

    narrow = ring.interacting(border).width_check(width)
    if not narrow.is_empty():
        violations.append(Violation(
            "isolation.ring",
            f"the NWell and nBuLay ring around the {well} is {_least(narrow)} nm wide at its "
            f"narrowest, nmosi.d asks {width} nm",
            _boxes(narrow)))


def _activ(survey, well, enclosure, space, violations):
    regions = survey.extraction.regions
    activ = regions["activ"].interacting(well.region)
    if activ.is_empty():
        return

    outside = activ - regions["nbulay"]
    short = activ.enclosed_check(regions["nbulay"], enclosure)
    if not outside.is_empty():
        violations.append(Violation(
            "isolation.enclosure", f"isolated Activ in the {well} reaches past nBuLay",
            _region_boxes(outside)))
    elif not short.is_empty():
        violations.append(Violation(
            "isolation.enclosure",
            f"nBuLay encloses isolated Activ in the {well} by {_least(short)} nm, "
            f"nmosi.b asks {enclosure} nm", _boxes(short)))

    overlap = activ & regions["nwell"]
    near = activ.separation_check(regions["nwell"], space)
    if not overlap.is_empty():
        violations.append(Violation(
            "isolation.space", f"isolated Activ in the {well} overlaps NWell",
            _region_boxes(overlap)))
    elif not near.is_empty():
        violations.append(Violation(
            "isolation.space",
            f"NWell is {_least(near)} nm from isolated Activ in the {well}, "
            f"nmosi.c asks {space} nm", _boxes(near)))


def _tap(survey, well, violations):
    regions = survey.extraction.regions
    taps = regions["ptap"] & well.region
    contacted = regions["cont"].interacting(taps).interacting(regions["metal1_con"])
    if contacted.is_empty():
        what = "no P+ tap" if taps.is_empty() else "a P+ tap without a contact to Metal1"
        violations.append(Violation("isolation.tap", f"the {well} holds {what}", [well.box]))


def _pins(survey, rail_space, violations):
    regions = survey.extraction.regions
    metal = {"metal1": regions["metal1_con"], "metal2": regions["metal2_con"]}
    probe = {label: db.Region(marker(label.point, 1)) for label in survey.nets.labels}
    rails = {name: metal["metal1"].interacting(db.Region([marker(label.point, 1)
                                                          for label in survey.nets.labels
                                                          if label.layer == "metal1"
                                                          and label.text.upper() == name]))
             for name in SUPPLIES}

    for port in survey.ports:
        labels = [label for label in survey.nets.labels if label.text.upper() == port]
        if not labels:
            violations.append(Violation(
                "isolation.pin", f"bias port {port} has no pin label on Metal1 or Metal2", []))
        for label in labels:
            shape = metal[label.layer].interacting(probe[label])
            layer = label.layer.capitalize()
            at = [marker(label.point)]
            if shape.is_empty():
                violations.append(Violation(
                    "isolation.pin", f"the {port} label on {layer} lies on no {layer} shape", at))
                continue
            if label.layer == "metal2":
                continue
            for name, rail in rails.items():
                if rail.is_empty():
                    continue
                if not shape.interacting(rail).is_empty():
                    violations.append(Violation(
                        "isolation.pin",
                        f"the {port} pin is on a Metal1 shape that touches the {name} rail", at))
                    continue
                near = shape.separation_check(rail, rail_space)
                if not near.is_empty():
                    violations.append(Violation(
                        "isolation.pin",
                        f"the {port} pin's Metal1 is {_least(near)} nm from the {name} rail, "
                        f"M1.b asks {rail_space} nm", at + _boxes(near)))


def check(survey, rules):
    """Violations of one cell, from a wells.survey of it."""
    violations = []
    _devices(survey, violations)
    for well in survey.wells:
        _ring(survey, well, rules.nm("nmosi_d"), violations)
        _activ(survey, well, rules.nm("nmosi_b"), rules.nm("nmosi_c"), violations)
        _tap(survey, well, violations)
    if survey.ports:
        _pins(survey, rules.nm("M1_b"), violations)
    return violations
