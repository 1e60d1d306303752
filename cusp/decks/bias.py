"""Bias deck: each isolated p-well is on one bias port, which biases the schematic's devices."""

from cusp.decks.replica import Violation
from cusp.decks.wells import SUPPLIES, marker


def _listing(names):
    names = sorted(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def _ports(survey, violations):
    for well in survey.wells:
        if not well.tapped:
            continue
        carried = sorted(survey.nets.names(well.net) & set(survey.ports))
        if len(carried) == 1:
            continue
        others = sorted(survey.nets.names(well.net) - set(carried))
        if not carried:
            what = "no bias port" + (f", only {_listing(others)}" if others else "")
        else:
            what = f"{len(carried)} bias ports, {_listing(carried)}"
        violations.append(Violation("bias.port", f"the {well} is tapped to a net with {what}",
                                    [well.box]))


def _others(survey, port, net):
    """Supplies and other bias ports on one net of this port."""
    return sorted(name for name in survey.nets.names(net)
                  if (name in SUPPLIES or name in survey.ports) and name != port)


def _shorted(survey, port):
    return {name for net in survey.nets.carrying(port) for name in _others(survey, port, net)}


def _shorts(survey, violations):
    reported = set()
    for port in survey.ports:
        for net in sorted(survey.nets.carrying(port)):
            others = _others(survey, port, net)
            if net in reported or not others:
                continue
            reported.add(net)
            points = [marker(label.point) for label in survey.nets.labels if label.net == net]
            violations.append(Violation(
                "bias.short", f"bias net {port} is joined to {_listing(others)}", points))


def _devices(survey, violations):
    # A shorted bias net is left to bias.short, since every device on the other net would
    # show here too.
    for port in survey.ports:
        nets = survey.nets.carrying(port)
        if not nets or _shorted(survey, port):
            continue
        drawn = {}
        for mos in survey.extraction.devices:
            if survey.bulk_net(mos) in nets:
                for name in survey.layout_names(mos):
                    drawn[name] = mos
        meant = {name for name, (_, bulk) in survey.bulks.items() if bulk == port}
        by_name = {name: survey.matched[name] for name in meant if name in survey.matched}

        for name in sorted(meant - set(drawn)):
            violations.append(Violation(
                "bias.devices",
                f"{name} has bulk {port} in the schematic, but its layout bulk is on another net",
                [by_name[name].gate] if name in by_name else []))
        for name in sorted(set(drawn) - meant):
            if name in survey.bulks:
                why = f"but bulk {survey.bulks[name][1]} in the schematic"
            else:
                why = "and pairs with no schematic device"
            violations.append(Violation(
                "bias.devices", f"{name} has its layout bulk on {port}, {why}", [drawn[name].gate]))


def check(survey, rules):
    """Violations of one cell, from a wells.survey of it."""
    violations = []
    if survey.nets is None:
        return violations
    _ports(survey, violations)
    _devices(survey, violations)
    _shorts(survey, violations)
    return violations
