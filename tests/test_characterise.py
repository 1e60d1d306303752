import json
import math
import shutil
from pathlib import Path

import pytest

from cusp import spice
from cusp.characterise import flop, liberty

CASES = Path(__file__).parent / "cases" / "characterise"
IDEAL = CASES / "ideal_pff.spice"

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
        assert other == pytest.approx(row, abs=1e-3)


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


def test_characterise_refuses_ports_out_of_order(tmp_path, capsys):
    text = IDEAL.read_text().replace(".subckt ideal_pff CLK D Q VDD VSS", ".subckt ideal_pff D CLK Q VDD VSS")
    (tmp_path / "ideal_pff.spice").write_text(text)
    assert flop.main(["ideal_pff", "--extracted", str(tmp_path), "--corner", "tt"]) == 2
    assert "expected CLK D Q VDD VSS" in capsys.readouterr().err


def test_characterise_refuses_a_netlist_that_is_not_text(tmp_path, capsys):
    (tmp_path / "ideal_pff.spice").write_bytes(b"\xff\xfe\x00garbled")
    assert flop.main(["ideal_pff", "--extracted", str(tmp_path), "--corner", "tt"]) == 2
    assert "not text" in capsys.readouterr().err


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


@pytest.fixture
def saff(monkeypatch, tmp_path):
    monkeypatch.setattr(flop, "CONSTRAINT_SLEWS", (0.0186,))
    monkeypatch.setattr(flop, "SEARCH_STEP", 1e-12)
    monkeypatch.setattr(flop, "FINE_STEP", 1e-12)
    monkeypatch.setattr(flop, "ROOT", tmp_path)
    return flop.Flop("ideal_saff", SAFF)


@needs_ngspice
def test_hold_is_the_five_percent_push_out(saff):
    # the captured value alone would allow D to turn just after W / 2 = 100 ps
    table = flop.run_search(saff, "tt", flop.Search("hold", "rise", 1))["table"]
    assert _saff_hold(flop.PUSH_OUT) == pytest.approx(176.3e-12, abs=0.1e-12)
    assert table[0][0] * 1e-9 == pytest.approx(_saff_hold(flop.PUSH_OUT), abs=1.5e-12)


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
    assert 130 - 1e-6 <= result["table"][0][0] * 1e3 <= 131


@pytest.mark.parametrize("guess", ["0", "300p"])
def test_optimistic_coarse_answer_moves_up_at_the_fine_step(synthetic, guess):
    # the coarse step passes from 100 ps, the fine step only from 103.5 ps
    result = synthetic("x ge (100p + 3.5p * (tstep lt 5p))", guess)
    assert 100 - 1e-6 <= result["coarse"][0][0] * 1e3 <= 101
    assert 103.5 - 1e-6 <= result["table"][0][0] * 1e3 <= 104.5
    assert result["fine_trials"][0][0] >= 2


def test_fine_step_is_the_judging_step():
    deck = flop.search_deck(flop.Flop("ideal_pff", IDEAL), flop.Search("setup", "rise", 0), 1.2, "")
    assert f"let tstep = {flop._number(flop.FINE_STEP)}" in deck
    assert flop.FINE_STEP == 2e-12
    judged = flop.judge_deck(flop.Flop("ideal_pff", IDEAL), flop.Search("setup", "rise", 0), 1.2, "",
                             [[0.1] * 4 for _ in range(4)])
    assert f"let tstep = {flop._number(flop.SEARCH_STEP)}" not in judged.split("point 0 0")[1].split("let x")[1]
