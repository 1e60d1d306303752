import json
import math
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cusp import spice
from cusp.characterise import compare, flop, liberty

CASES = Path(__file__).parent / "cases" / "characterise"
IDEAL = CASES / "ideal_pff.spice"
IDEAL_RN = CASES / "ideal_pff_rn.spice"
# figures of cusp_tgpff_1 at tt from `make lib`
FIGURES = CASES / "cusp_tgpff_1.tt.json"

# the ideal latch: Q follows D with this time constant while the window is open
TAU = (0.749e-12 + flop.CONSTRAINT_LOAD * 1e-12) / 2.5e-3
WINDOW = 1e-9

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@pytest.fixture
def ideal(monkeypatch, tmp_path):
    # two slews, and a 1 ps step, which the ideal latch's hard window needs
    monkeypatch.setattr(flop, "CONSTRAINT_SLEWS", (0.0186, 0.1))
    monkeypatch.setattr(flop, "SEARCH_STEP", 1e-12)
    monkeypatch.setattr(flop, "FINE_STEP", 1e-12)
    monkeypatch.setattr(flop, "ROOT", tmp_path)
    return flop.Flop("ideal_pff", IDEAL)


def _hold_moving():
    # Q falls from 1 as exp(-t/tau), then D rises at x and Q heads back up until the window shuts
    low, high = TAU * math.log(10), WINDOW
    for _ in range(60):
        x = (low + high) / 2
        at_close = 1 - (1 - math.exp(-x / TAU)) * math.exp(-(WINDOW - x) / TAU)
        low, high = (low, x) if at_close <= flop.RAIL_BAND else (x, high)
    return high


@needs_ngspice
def test_setup_is_the_five_percent_push_out(ideal):
    table = flop.run_search(ideal, "tt", flop.Search("setup", "rise", 0))["table"]
    expected = -flop.PUSH_OUT * TAU * math.log(2)
    assert table[0][0] * 1e-9 == pytest.approx(expected, abs=2e-12)


@needs_ngspice
def test_setup_moves_with_the_push_out_limit(ideal, monkeypatch):
    tight = flop.run_search(ideal, "tt", flop.Search("setup", "rise", 0))["table"][0][0]
    monkeypatch.setattr(flop, "PUSH_OUT", 2 * flop.PUSH_OUT)
    loose = flop.run_search(ideal, "tt", flop.Search("setup", "rise", 0))["table"][0][0]
    # twice the limit lets D come later by another 5% of the delay
    assert (tight - loose) * 1e-9 == pytest.approx(0.05 * TAU * math.log(2), abs=2e-12)


@needs_ngspice
def test_hold_with_q_held(ideal):
    table = flop.run_search(ideal, "tt", flop.Search("hold", "rise", 0))["table"]
    expected = WINDOW - TAU * math.log(1 / (1 - flop.RAIL_BAND))
    assert table[0][0] * 1e-9 == pytest.approx(expected, abs=2e-12)


@needs_ngspice
def test_hold_with_q_moving(ideal):
    table = flop.run_search(ideal, "tt", flop.Search("hold", "rise", 1))["table"]
    assert table[0][0] * 1e-9 == pytest.approx(_hold_moving(), abs=2e-12)


@needs_ngspice
def test_setup_with_q_held(ideal):
    # the init pulse leaves Q short of its rail; D rises after the window opens
    # and Q sags towards 0 until it does
    table = flop.run_search(ideal, "tt", flop.Search("setup", "rise", 1))["table"]
    start = 1 - math.exp(-flop.INIT_WIDTH / TAU)
    expected = -TAU * math.log(start / (1 - flop.RAIL_BAND))
    assert table[0][0] * 1e-9 == pytest.approx(expected, abs=2e-12)


@needs_ngspice
def test_search_recovers_from_a_poor_prediction(ideal, monkeypatch):
    good = flop.run_search(ideal, "tt", flop.Search("hold", "rise", 0))["table"]
    monkeypatch.setattr(flop, "_prediction", lambda i, j, done: "1.5e-9" if done else None)
    poor = flop.run_search(ideal, "tt", flop.Search("hold", "rise", 0))["table"]
    for row, other in zip(good, poor):
        assert other == pytest.approx(row, abs=flop.COARSE_RESOLUTION * 1e9)


@needs_ngspice
def test_min_pulse_width_is_the_window_that_reaches_the_band(ideal, monkeypatch):
    # the window is open for exactly the pulse, so Q must get within the band in it
    monkeypatch.setattr(flop, "STEP", 1e-12)
    widths = flop.run_mpw(ideal, "tt", True, 1)["table"]
    expected = TAU * math.log(1 / flop.RAIL_BAND)
    assert [width * 1e-9 for width in widths] == pytest.approx([expected] * 2, abs=2e-12)


@needs_ngspice
def test_start_holds_q_where_the_init_pulse_left_it(ideal):
    assert ideal.nodes() == ["q", "x1.ckd"]
    vdd = spice.corner("tt").vdd
    starts = {q: flop.search_start(flop.Search("hold", "fall", q), vdd) for q in (0, 1)}
    for q, line in flop.run_starts(ideal, "tt", starts).items():
        voltages = dict(item.split("=") for item in line.split()[1:])
        assert float(voltages["v(q)"]) == pytest.approx(q * vdd, abs=flop.RAIL_BAND * vdd)


@needs_ngspice
def test_search_out_of_range_fails(ideal, monkeypatch):
    # a hold near 1 ns cannot be found below 0.5 ns
    monkeypatch.setitem(flop.SEARCH_RANGE, "hold", (-0.2e-9, 0.5e-9))
    with pytest.raises(flop.CharacteriseError, match="did not close"):
        flop.run_search(ideal, "tt", flop.Search("hold", "rise", 0))


def test_both_states_only_where_asked():
    plain = flop.searches(flop.Flop("a", IDEAL))
    gated = flop.searches(flop.Flop("a", IDEAL, both_states=True))
    assert {(s.kind, s.edge) for s in plain} == {(k, e) for k in ("setup", "hold") for e in ("rise", "fall")}
    assert all(s.start != s.captured for s in plain)
    assert len(gated) == 2 * len(plain)
    assert {s.start for s in gated if (s.kind, s.edge) == ("setup", "rise")} == {0, 1}


def test_histories_only_for_setup_where_q_switches():
    cell = flop.Flop("a", IDEAL, both_states=True, histories=flop.HISTORIES)
    found = flop.searches(cell)
    for edge in ("rise", "fall"):
        captured = flop.Search("setup", edge, 0).captured
        setups = [s for s in found if (s.kind, s.edge) == ("setup", edge)]
        assert {s.history for s in setups if s.start != captured} == set(flop.HISTORIES)
        assert [s.history for s in setups if s.start == captured] == [None]
    assert all(s.history is None for s in found if s.kind == "hold")
    assert len({s.name for s in found}) == len(found)
    assert all(s.history is None for s in flop.searches(flop.Flop("a", IDEAL, both_states=True)))


def test_history_start_flips_q_before_the_gated_edges():
    vdd = 1.2
    start = flop.search_start(flop.Search("setup", "rise", 0, 3), vdd)
    pulses = start.clock
    assert pulses.period == pytest.approx(2 * flop.INIT_EDGE + 2 * flop.HISTORY_PHASE)
    # D sets Q to 1 at the first edge, and is 0 from before the firing edge on
    (_, first), *_, (moved, last) = start.data
    assert (first, last) == (vdd, 0.0)
    assert pulses.first + pulses.edge < moved < pulses.first + pulses.period
    # read in the low phase after the third gated edge, before the next rises
    assert start.at - pulses.fallen(4) == pytest.approx(flop.QUIET - flop.LEAD)
    assert start.at < pulses.first + 5 * pulses.period


def test_histories_of_one_earlier_q_share_a_run():
    vdd = 1.2
    cell = flop.Flop("ideal_pff", IDEAL, both_states=True, histories=flop.HISTORIES)
    starts = {search: flop.search_start(search, vdd) for search in flop.searches(cell)}
    groups = flop.start_groups(starts)
    pulsed = [group for group in groups if flop.pulsed(group)]
    assert len(groups) == 3 and len(pulsed) == 2
    for group in pulsed:
        assert {search.history for search in group} == set(flop.HISTORIES)
        assert len({search.start for search in group}) == 1
    deck = flop.history_deck(cell, vdd, list(pulsed[0].values()))
    assert "alter" not in deck and "PULSE(" in deck


def test_start_all_yields_a_cell_once_all_its_groups_are_in(monkeypatch):
    vdd = 1.2
    gated = flop.Flop("ideal_pff", IDEAL, both_states=True, histories=flop.HISTORIES)
    plain = flop.Flop("ideal_pff", IDEAL)
    wanted = {name: (cell, "tt", {search: flop.search_start(search, vdd) for search in flop.searches(cell)})
              for name, cell in (("gated", gated), ("plain", plain))}
    order = []

    def run_starts(cell, corner, starts):
        order.append(flop.pulsed(starts))
        return {key: f".ic {key.name}" for key in starts}

    monkeypatch.setattr(flop, "run_starts", run_starts)
    with ThreadPoolExecutor(max_workers=1) as pool:
        found = list(flop.start_all(pool, wanted))
    assert sorted(name for name, _ in found) == ["gated", "plain"]
    for name, lines in found:
        assert set(lines) == set(wanted[name][2])
    # the gated cell's two histories ahead of its short starts
    assert order[:3] == [True, True, False]


def _pwl_clock(pulses: flop.Pulses, count: int, vdd: float = 1.2) -> tuple:
    """The first `count` of `pulses` as PWL points."""
    clock = [(0.0, 0.0)]
    for index in range(count):
        rise = pulses.first + index * pulses.period
        clock += [(rise, 0.0), (rise + pulses.edge, vdd), (rise + pulses.edge + pulses.high, vdd),
                  (pulses.fallen(index), 0.0)]
    return tuple(clock)


HISTORY_PULSES = flop.Pulses(1e-10, 2e-11, 2e-9, 4.04e-9)


def test_snapshot_refuses_a_pwl_too_long_for_alter():
    fits = max(n for n in range(1, 400)
               if len(f"alter @vclk[pwl] = [ {flop._points(_pwl_clock(HISTORY_PULSES, n))} ]") <= flop.ALTER_LIMIT)
    flop.snapshot(0, _pwl_clock(HISTORY_PULSES, fits), ((0.0, 0.0),), 1e-9, 1e-11, ["q"])
    with pytest.raises(flop.CharacteriseError, match="too long for alter"):
        flop.snapshot(0, _pwl_clock(HISTORY_PULSES, fits + 1), ((0.0, 0.0),), 1e-9, 1e-11, ["q"])


def _results(cell, tables):
    """Results as characterise() collects them, with the given constraint tables by search."""
    size = len(flop.CONSTRAINT_SLEWS)
    row = {"cell_rise": [0.2] * 7, "cell_fall": [0.2] * 7, "rise_transition": [0.1] * 7,
           "fall_transition": [0.1] * 7, "rise_power": [0.03] * 7, "fall_power": [0.03] * 7,
           "clock_rise_power": 0.02, "clock_fall_power": 0.01, "data_rise_power": 0.001,
           "data_fall_power": 0.005, "data_rise_capacitance": 0.003, "data_fall_capacitance": 0.003,
           "clock_rise_capacitance": 0.002, "clock_fall_capacitance": 0.002}
    results = {("delay", slew): row for slew in flop.SLEWS}
    for search in flop.searches(cell):
        results[("search", search)] = {"table": tables.get(search, [[0.1] * size for _ in range(size)])}
    for captured in (0, 1):
        results[("mpw", (True, captured))] = {"table": [0.2] * size}
        results[("mpw", (False, captured))] = {"table": [0.3] * size}
    results[("leakage", None)] = {"states": [{"when": (0, 0, 0), "power": 300.0}]}
    return results


@pytest.mark.parametrize("worse", [0, 1])
def test_constraint_takes_the_worse_state(worse):
    cell = flop.Flop("cusp_cgpff_1", IDEAL, both_states=True)
    size = len(flop.CONSTRAINT_SLEWS)
    low = [[0.1] * size for _ in range(size)]
    high = [[0.1] * size for _ in range(size)]
    high[1][2] = 0.25
    tables = {flop.Search("setup", "rise", worse): high, flop.Search("setup", "rise", 1 - worse): low}
    figure = flop.assemble(cell, "tt", _results(cell, tables))
    assert figure["setup_rise"][1][2] == 0.25
    assert figure["setup_rise"][0][0] == 0.1


@pytest.mark.parametrize("worse", flop.HISTORIES)
def test_constraint_takes_the_worst_history(worse):
    cell = flop.Flop("cusp_cgpff_1", IDEAL, both_states=True, histories=flop.HISTORIES)
    size = len(flop.CONSTRAINT_SLEWS)
    tables = {}
    for history in flop.HISTORIES:
        table = [[0.1] * size for _ in range(size)]
        if history == worse:
            table[0][0] = 0.3
        tables[flop.Search("setup", "fall", 1, history)] = table
    figure = flop.assemble(cell, "tt", _results(cell, tables))
    assert figure["setup_fall"][0][0] == 0.3
    assert figure["states"][f"setup_fall_q1_g{worse}"][0][0] == 0.3


def test_delay_phases_follow_the_load():
    loads = (0.001, 0.108, flop.LOADS[-1])
    small, middle, largest = (flop.EdgePlan(1.263, load, 0.65) for load in loads)
    assert small.high < middle.high < largest.high
    assert largest.high == pytest.approx(0.65 * (flop.HIGH_TIME + flop.LOAD_TIME * loads[-1]))
    assert largest.high <= 0.65 * flop.HIGH_LIMIT
    assert flop.EdgePlan(1.263, 1.0, 0.65).high == pytest.approx(0.65 * flop.HIGH_LIMIT)
    for plan in (small, largest):
        assert plan.data(0) == pytest.approx(flop.LEAD)
        sharp = flop.ramp(flop.DATA_SLEW)
        assert plan.start(0) - plan.data(0) == pytest.approx(flop.DATA_LEAD + sharp / 2)
        # the clock stays low for LOW_TIME after each sharp fall
        assert plan.start(1) - plan.fall(0) == pytest.approx(sharp + flop.LOW_TIME)


def test_step_grows_only_past_the_smallest_load():
    assert flop.step_for(flop.LOADS[0]) == flop.STEP
    assert flop.step_for(flop.LOADS[1]) == flop.STEP_LARGE


@needs_ngspice
def test_charge_is_read_off_an_integrator(tmp_path):
    # 10 fF behind 1 kOhm, charged to 1.2 V by a 31 ps ramp and settled well before 250 ps
    deck = ["VCLK CLK 0 PWL(0 0 100p 0 131p 1.2)", "R1 CLK n 1k", "C1 n 0 10f",
            *flop._integrators({"VCLK": "qclk"}), ".control", "tran 5p 300p 0 5p",
            *flop._charge("charge", "qclk", 50e-12, 250e-12), ".endc"]
    values = spice.run("\n".join(deck) + "\n", folder=tmp_path / "run", corner=None)
    assert values["charge"] == pytest.approx(-10e-15 * 1.2, rel=1e-3)


def test_delay_figures_refuse_a_missing_measure():
    with pytest.raises(flop.CharacteriseError, match="no value"):
        flop.read_delays({}, 1.2, 0.0186, (0.001,))


def test_delay_figures_refuse_q_that_did_not_settle():
    values = {"qa_0": 1.0, "qb_0": 0.0}
    with pytest.raises(flop.CharacteriseError, match="did not settle"):
        flop.read_delays(values, 1.2, 0.0186, (0.001,))


def test_characterise_refuses_a_missing_netlist(tmp_path, capsys):
    assert flop.main(["cusp_tgpff_1", "--extracted", str(tmp_path), "--corner", "tt"]) == 2
    assert "not found" in capsys.readouterr().err


def test_characterise_refuses_an_unknown_corner(tmp_path, capsys):
    shutil.copy(IDEAL, tmp_path / "ideal_pff.spice")
    assert flop.main(["ideal_pff", "--extracted", str(tmp_path), "--corner", "nokit"]) == 2
    assert "unknown corner" in capsys.readouterr().err


# Liberty

def _figure(tmp_path, cell="cusp_tgpff_1", corner="tt"):
    figure = flop.assemble(flop.Flop(cell, IDEAL), corner, _results(flop.Flop(cell, IDEAL), {}))
    path = tmp_path / f"{cell}.{corner}.json"
    path.write_text(json.dumps(figure))
    return path


def _lef(tmp_path, cell="cusp_tgpff_1"):
    (tmp_path / f"{cell}.lef").write_text(
        f"MACRO {cell}\n  CLASS CORE ;\n  SIZE 12.96 BY 3.78 ;\nEND {cell}\n")
    return tmp_path


def test_liberty_reads_back(tmp_path):
    text = liberty.build("tt", [_figure(tmp_path)], _lef(tmp_path))
    parsed = liberty.parse_liberty(text)
    cell = parsed.get_group("cell", "cusp_tgpff_1")
    assert cell["area"] == pytest.approx(12.96 * 3.78)
    q = cell.get_group("pin", "Q")
    assert q["max_capacitance"] == max(flop.LOADS)
    assert parsed["time_unit"] == "1ns"


def test_liberty_refuses_another_corner(tmp_path):
    with pytest.raises(liberty.LibertyError, match="not ss"):
        liberty.build("ss", [_figure(tmp_path)], _lef(tmp_path))


def test_liberty_refuses_a_missing_size(tmp_path):
    (tmp_path / "cusp_tgpff_1.lef").write_text("MACRO cusp_tgpff_1\nEND cusp_tgpff_1\n")
    with pytest.raises(liberty.LibertyError, match="no SIZE"):
        liberty.build("tt", [_figure(tmp_path)], tmp_path)


def test_liberty_keeps_the_old_file_on_garbled_figures(tmp_path, capsys):
    out = tmp_path / "cusp_tt.lib"
    out.write_text("old\n")
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    assert liberty.main([str(bad), "--corner", "tt", "--lef", str(_lef(tmp_path)), "-o", str(out)]) == 2
    assert out.read_text() == "old\n"
    assert "cannot read" in capsys.readouterr().err


def test_liberty_refuses_figures_without_a_table(tmp_path):
    path = _figure(tmp_path)
    figure = json.loads(path.read_text())
    del figure["hold_fall"]
    path.write_text(json.dumps(figure))
    with pytest.raises(liberty.LibertyError, match="no hold_fall"):
        liberty.build("tt", [path], _lef(tmp_path))


def test_characterise_refuses_a_missing_pin(tmp_path, capsys):
    text = IDEAL.read_text().replace(".subckt ideal_pff CLK D Q VDD VSS", ".subckt ideal_pff CLK D VDD VSS")
    (tmp_path / "ideal_pff.spice").write_text(text)
    assert flop.main(["ideal_pff", "--extracted", str(tmp_path), "--corner", "tt"]) == 2
    assert "missing ['Q']" in capsys.readouterr().err


# other ports: the latch with RN and QN, ports in another order

def test_instance_maps_ports_by_name():
    cell = flop.Flop("ideal_pff_rn", IDEAL_RN, ties={"RN": "VDD"})
    assert cell.instance() == "X1 Q open_qn VSS D VDD CLK VDD ideal_pff_rn"
    assert cell.nodes() == ["q", "open_qn", "x1.ckd"]
    assert flop.Flop("ideal_pff", IDEAL).instance() == "X1 CLK D Q VDD VSS ideal_pff"


@pytest.mark.parametrize("ties, message", [
    ([], "input RN of ideal_pff_rn is not tied"),
    (["ideal_pff_rn:RST=VDD"], "has no port RST"),
    (["ideal_pff_rn:RN=VCC"], "can only be tied to VDD or VSS"),
    (["ideal_pff_rn:RN=0"], "can only be tied to VDD or VSS"),
    (["ideal_pff_rn:QN=VSS"], "QN is an output"),
    (["ideal_pff_rn:CLK=VSS"], "cannot be tied"),
    (["ideal_pff_rn:RN=VDD", "ideal_pff_rn:rn=VSS"], "tied twice"),
    (["ideal_pff_rn:RN"], "expected CELL:PORT=VDD"),
    (["ideal_pff:RN=VDD"], "not one of the cells"),
])
def test_tie_refusals(tmp_path, capsys, ties, message):
    shutil.copy(IDEAL_RN, tmp_path / "ideal_pff_rn.spice")
    arguments = ["ideal_pff_rn", "--extracted", str(tmp_path), "--corner", "tt"]
    for tie in ties:
        arguments += ["--tie", tie]
    assert flop.main(arguments) == 2
    assert message in capsys.readouterr().err


@needs_ngspice
@pytest.mark.parametrize("supply, q", [("VDD", 1), ("VSS", 0)])
def test_tied_reset_reaches_its_port(monkeypatch, tmp_path, supply, q):
    # the init pulse sets Q unless RN, tied by name, holds the latch in reset
    monkeypatch.setattr(flop, "ROOT", tmp_path)
    cell = flop.Flop("ideal_pff_rn", IDEAL_RN, ties={"RN": supply})
    vdd = spice.corner("tt").vdd
    start = {"start": flop.search_start(flop.Search("hold", "fall", 1), vdd)}
    line = flop.run_starts(cell, "tt", start)["start"]
    voltages = dict(item.split("=") for item in line.split()[1:])
    assert float(voltages["v(q)"]) == pytest.approx(q * vdd, abs=flop.RAIL_BAND * vdd)
    assert float(voltages["v(open_qn)"]) == pytest.approx((1 - q) * vdd, abs=flop.RAIL_BAND * vdd)


def test_characterise_refuses_a_netlist_that_is_not_text(tmp_path, capsys):
    (tmp_path / "ideal_pff.spice").write_bytes(b"\xff\xfe\x00garbled")
    assert flop.main(["ideal_pff", "--extracted", str(tmp_path), "--corner", "tt"]) == 2
    assert "not text" in capsys.readouterr().err


@needs_ngspice
@pytest.mark.parametrize("q", [0, 1])
def test_history_start_leaves_q_at_its_earlier_value(ideal, q):
    vdd = spice.corner("tt").vdd
    edge = "rise" if q == 0 else "fall"
    starts = {h: flop.search_start(flop.Search("setup", edge, q, h), vdd) for h in flop.HISTORIES}
    for line in flop.run_starts(ideal, "tt", starts).values():
        voltages = dict(item.split("=") for item in line.split()[1:])
        assert float(voltages["v(q)"]) == pytest.approx(q * vdd, abs=flop.RAIL_BAND * vdd)


@needs_ngspice
def test_pulse_history_matches_the_same_edges_as_pwl_points(monkeypatch, tmp_path):
    monkeypatch.setattr(flop, "ROOT", tmp_path)
    cell = flop.Flop("clock_rc", CASES / "clock_rc.spice")
    vdd = spice.corner("tt").vdd
    start = flop.search_start(flop.Search("setup", "rise", 0, 3), vdd)
    pwl = flop.Start(_pwl_clock(start.clock, 5, vdd), start.data, start.at, start.step)
    found = flop.run_starts(cell, "tt", {"pulse": start, "pwl": pwl})
    voltages = [dict(item.split("=") for item in found[key].split()[1:]) for key in ("pulse", "pwl")]
    assert voltages[0].keys() == voltages[1].keys()
    for node, value in voltages[0].items():
        assert float(value) == pytest.approx(float(voltages[1][node]), abs=1e-3)


def test_starting_states_wait_a_low_phase_after_the_init_clock():
    # the window delay of the clock-gated cell needs hundreds of ps at ss to reset
    fallen = flop.INIT_RISE + flop.INIT_WIDTH + flop.INIT_EDGE
    starts = [flop.search_start(flop.Search(kind, edge, state), 1.2)
              for kind in ("setup", "hold") for edge in ("rise", "fall") for state in (0, 1)]
    starts += [flop.mpw_start(1.2, True, captured) for captured in (0, 1)]
    for start in starts:
        assert start.at - fallen >= flop.LOW_TIME - 1e-15


# hold push-out and the fine step

SAFF = CASES / "ideal_saff.spice"
# the sense-amplifier flip-flop: window, gain, regeneration and output time constants
SA_WINDOW, SA_GAIN, SA_REGEN = 0.2e-9, 1e9, 50e-12
SA_OUT = (0.1e-12 + flop.CONSTRAINT_LOAD * 1e-12) / 0.05


def _saff_delay():
    # S is 0.1 VDD off the middle when the window shuts and Q turns once it is 0.4 VDD off
    return SA_WINDOW + SA_REGEN * math.log(0.8 / (SA_GAIN * SA_WINDOW)) + SA_OUT * math.log(2)


def _saff_hold(push_out):
    # D turning at x inside the window leaves S (2x - W) / W as far off, which adds
    # regen * ln(W / (2x - W)) to CLK to Q
    return SA_WINDOW * (1 + math.exp(-push_out * _saff_delay() / SA_REGEN)) / 2


def _one_point(monkeypatch, tmp_path, name, netlist, step):
    """An ideal cell searched at the sharpest slews alone, at one step for coarse and fine."""
    monkeypatch.setattr(flop, "CONSTRAINT_SLEWS", (0.0186,))
    monkeypatch.setattr(flop, "SEARCH_STEP", step)
    monkeypatch.setattr(flop, "FINE_STEP", step)
    monkeypatch.setattr(flop, "ROOT", tmp_path)
    return flop.Flop(name, netlist)


@pytest.fixture
def saff(monkeypatch, tmp_path):
    return _one_point(monkeypatch, tmp_path, "ideal_saff", SAFF, 1e-12)


@needs_ngspice
def test_hold_is_the_five_percent_push_out(saff):
    # the captured value alone would allow D to turn just after W / 2 = 100 ps
    table = flop.run_search(saff, "tt", flop.Search("hold", "rise", 1))["table"]
    assert _saff_hold(flop.PUSH_OUT) == pytest.approx(176.3e-12, abs=0.1e-12)
    # on the safe side, within the coarse bracket
    hold = _saff_hold(flop.PUSH_OUT)
    assert hold - 0.5e-12 <= table[0][0] * 1e-9 <= hold + flop.COARSE_RESOLUTION + 0.5e-12


@needs_ngspice
def test_hold_just_past_the_push_out_fails(saff):
    # 4.5% and 5.5% of push-out, 2 ps either side of the bound
    search = flop.Search("hold", "rise", 1)
    inside, past = _saff_hold(0.045), _saff_hold(0.055)
    assert inside - past > 3.5e-12
    judged = flop.run_judge(saff, "tt", search, [[inside * 1e9]])
    assert judged == [[True]]
    judged = flop.run_judge(saff, "tt", search, [[past * 1e9]])
    assert judged == [[False]]


def _synthetic(criterion):
    """A trial whose pass or fail is `criterion`, an ngspice expression of x and tstep."""
    def trial(search, vdd, limit, still=False):
        return [f"let ok = {criterion}", "let m = 0", "let mv = 0", "let tq = 0", "let te_v = 0"]
    return trial


@pytest.fixture
def synthetic(monkeypatch, tmp_path):
    monkeypatch.setattr(flop, "CONSTRAINT_SLEWS", (0.0186,))
    monkeypatch.setattr(flop, "PROBE_SLEW", 0.0)
    monkeypatch.setattr(flop, "ROOT", tmp_path)

    def run(criterion, guess):
        monkeypatch.setattr(flop, "_trial", _synthetic(criterion))
        monkeypatch.setattr(flop, "_prediction", lambda i, j, done: guess)
        # Q held, so the search has no CLK to Q reference
        return flop.run_search(flop.Flop("ideal_pff", IDEAL), "tt", flop.Search("hold", "rise", 0), start="")
    return run


# passes above 100 ps, except from 110 to 130 ps
ISLAND = "(x ge 130p) or ((x ge 100p) and (x lt 110p))"


@pytest.mark.parametrize("guess", ["0", "95p", "105p", "300p"])
def test_answer_goes_past_a_failure_above_it(synthetic, guess):
    result = synthetic(ISLAND, guess)
    assert 130 - 1e-6 <= result["table"][0][0] * 1e3 <= 130 + flop.COARSE_RESOLUTION * 1e12


@pytest.mark.parametrize("guess", ["0", "300p"])
def test_optimistic_coarse_answer_moves_up_at_the_fine_step(synthetic, guess):
    # the coarse step passes from 100 ps, the fine step only from 103.5 ps
    result = synthetic("x ge (100p + 3.5p * (tstep lt 5p))", guess)
    assert 100 - 1e-6 <= result["coarse"][0][0] * 1e3 <= 100 + flop.COARSE_RESOLUTION * 1e12
    assert 103.5 - 1e-6 <= result["table"][0][0] * 1e3 <= 100 + flop.COARSE_RESOLUTION * 1e12 + 1.5
    assert result["fine_trials"][0][0] >= 2


def _steps_of_runs(deck):
    """The tstep in force at each transient of a deck."""
    steps, step = [], None
    for line in deck.splitlines():
        if line.startswith("let tstep = "):
            step = float(line.split("=")[1])
        elif line.startswith("tran "):
            steps.append(step)
    return steps


def test_fine_step_is_the_judging_step():
    cell = flop.Flop("ideal_pff", IDEAL)
    search = flop.Search("setup", "rise", 0)
    assert flop.FINE_STEP == 2e-12
    searched = _steps_of_runs(flop.search_deck(cell, search, 1.2, ""))
    assert set(searched) == {flop.SEARCH_STEP, flop.FINE_STEP}
    judged = _steps_of_runs(flop.judge_deck(cell, search, 1.2, "", [[0.1] * 4 for _ in range(4)]))
    assert set(judged) == {flop.FINE_STEP}
    # a fine reference for each clock slew and one trial for each entry
    assert len(judged) == 4 + 16


# comparison table

COMPARED = ("cusp_tgpff_1", "cusp_rppff_1")
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / compare.KIT_LIBERTY


def _char(tmp_path, change=None):
    """A build/char tree of FIGURES under each compared name and sg13g2_dfrbp_1, `change` applied to the kit's."""
    for name in (*COMPARED, "sg13g2_dfrbp_1"):
        figure = json.loads(FIGURES.read_text())
        figure["cell"] = name
        if change and name == "sg13g2_dfrbp_1":
            change(figure)
        (tmp_path / "char" / name).mkdir(parents=True)
        (tmp_path / "char" / name / "tt.json").write_text(json.dumps(figure))
        _lef(tmp_path, name)
    return ["--kit", "sg13g2_dfrbp_1", "--char", str(tmp_path / "char"), "--lef", str(tmp_path)]


@pytest.mark.skipif(not KIT_LIBERTY.is_file(), reason="the kit's Liberty is not installed")
def test_compare_prints_figures_read_by_hand(tmp_path, capsys):
    assert compare.main([*COMPARED, *_char(tmp_path), "--kit-liberty", str(KIT_LIBERTY)]) == 0
    rows = {line.split(" | ")[0]: line.split(" | ")[2:] for line in capsys.readouterr().out.splitlines()}
    # cell_rise[1][1] of FIGURES is 0.3195705 ns; the kit's Liberty gives 0.286641 ns
    assert rows["| CLK to Q, Q rising"] == ["319.6"] * 3 + ["286.6 |"]
    # hold_fall[0][0] is 0.216044 ns, and the kit's hold_rising fall_constraint starts at -0.0317875 ns
    assert rows["| hold, D falling"] == ["216.0"] * 3 + ["-31.8 |"]
    # 12.96 by 3.78 um from the LEF, the kit's area for its own cell
    assert rows["| area"] == ["48.99", "48.99", "52.62", "52.62 |"]


@pytest.mark.parametrize("damage, message", [
    ("missing", "cannot read"),
    ("garbled", "cannot read"),
    ("short row", "garbled figures"),
    ("no table", "no setup_rise"),
    ("slew moved", "no CLK slew of 0.0966"),
    ("corner", "expected sg13g2_dfrbp_1 at tt"),
])
def test_compare_refuses_bad_figures(tmp_path, capsys, damage, message):
    def change(figure):
        if damage == "short row":
            figure["delay"]["cell_rise"][1] = figure["delay"]["cell_rise"][1][:1]
        elif damage == "no table":
            del figure["setup_rise"]
        elif damage == "slew moved":
            figure["slews"][1] = 0.0967
        elif damage == "corner":
            figure["corner"] = "ss"
    arguments = _char(tmp_path, change)
    kit = tmp_path / "char" / "sg13g2_dfrbp_1" / "tt.json"
    if damage == "missing":
        kit.unlink()
    elif damage == "garbled":
        kit.write_text("{ not json")
    out = tmp_path / "compare.md"
    out.write_text("old\n")
    assert compare.main([*COMPARED, *arguments, "--kit-liberty", str(tmp_path / "nokit.lib"), "-o", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert out.read_text() == "old\n"


def test_compare_refuses_a_garbled_kit_liberty(tmp_path, capsys):
    broken = tmp_path / "nokit.lib"
    broken.write_text("library (nokit) { cell (sg13g2_dfrbp_1) { area : ")
    assert compare.main([*COMPARED, *_char(tmp_path), "--kit-liberty", str(broken)]) == 2
    assert "cannot read the kit's Liberty" in capsys.readouterr().err


# a late capture where Q must hold

LATE = CASES / "ideal_late.spice"
# the late timer runs on by itself once it has climbed 1% of VDD, which takes 2% of its 1.2 ns
LATE_HOLD = 0.3e-9 - 0.02 * 1.2e-9


@pytest.fixture
def late(monkeypatch, tmp_path):
    return _one_point(monkeypatch, tmp_path, "ideal_late", LATE, 2e-12)


@needs_ngspice
def test_hold_with_q_held_waits_for_a_late_capture(late):
    # D rising inside the window flips Q 1.2 ns later, so hold is nearly the window itself
    table = flop.run_search(late, "tt", flop.Search("hold", "rise", 0))["table"]
    assert LATE_HOLD - 2e-12 <= table[0][0] * 1e-9 <= LATE_HOLD + flop.COARSE_RESOLUTION + 2e-12


@needs_ngspice
def test_a_short_watch_misses_the_late_capture(late, monkeypatch):
    # watched for 1 ns after D moves, Q looks held for every D edge in the window
    monkeypatch.setattr(flop, "SETTLE_HELD", flop.SETTLE)
    try:
        hold = flop.run_search(late, "tt", flop.Search("hold", "rise", 0))["table"][0][0] * 1e-9
    except flop.CharacteriseError:
        return
    assert hold < LATE_HOLD - 50e-12


def test_ground_inside_a_netlist_is_no_node(tmp_path):
    # Magic writes a floating net as a resistor to ground
    text = IDEAL.read_text().replace(".ends", "Rfloat0 spare 0 1e15\n.ends")
    path = tmp_path / "ideal_pff.spice"
    path.write_text(text)
    nodes = flop.Flop("ideal_pff", path).nodes()
    assert "x1.spare" in nodes
    assert "x1.0" not in nodes
