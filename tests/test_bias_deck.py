import importlib.util
import sys
from pathlib import Path

from cusp import check, rules
from cusp.decks import bias, devices, wells

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "tests" / "cases" / "isolation"))
import isolation_case  # noqa: E402

spec = importlib.util.spec_from_file_location(
    "transistor", REPO / "tests" / "cases" / "devices" / "transistor.py")
transistor = importlib.util.module_from_spec(spec)
spec.loader.exec_module(transistor)


def survey(tmp_path, name):
    gds, schematic_path = isolation_case.write(name, tmp_path / name)
    extraction = devices.extract(gds)
    schematic = devices.read_schematic(schematic_path, "case")
    matched = check.pair_devices(extraction, schematic, "case")
    return wells.survey(extraction, schematic, "case", matched)


def rules_of(found):
    return sorted(violation.rule for violation in found)


def test_port_found_through_the_tap_of_a_cell_without_devices(tmp_path):
    found = survey(tmp_path, "tap_only")
    assert found.extraction.circuit is None
    assert found.matched == {} and found.isolated == []
    assert found.ports == ["VBN"]
    assert [well.tapped for well in found.wells] == [True]
    assert bias.check(found, rules.load()) == []


def test_port_found_through_a_bulk_when_the_tap_is_unlabelled(tmp_path):
    found = survey(tmp_path, "tap_unlabelled")
    assert found.ports == ["VBN"]
    assert rules_of(bias.check(found, rules.load())) == ["bias.port"]


def test_supplies_are_never_bias_ports(tmp_path):
    found = survey(tmp_path, "bias_on_vss")
    assert found.ports == ["VBN"]
    (violation,) = bias.check(found, rules.load())
    assert violation.rule == "bias.short" and "VSS" in violation.message


def test_two_ports_on_one_net_give_one_short_and_a_port_fault_per_well(tmp_path):
    found = survey(tmp_path, "bias_on_bias")
    assert found.ports == ["VBN", "VBP"]
    assert rules_of(bias.check(found, rules.load())) == ["bias.port", "bias.port", "bias.short"]


def test_devices_compared_by_name(tmp_path):
    found = survey(tmp_path, "two_islands")
    assert {device.name: device.bulk for device in found.isolated} == {"XN1": "VBN", "XN2": "VBP"}
    for device in found.isolated:
        assert found.layout_names(device.mos) == [device.name]
    assert bias.check(found, rules.load()) == []

    found = survey(tmp_path, "device_in_substrate")
    (violation,) = bias.check(found, rules.load())
    assert violation.rule == "bias.devices" and violation.message.startswith("XN1 ")


def test_cell_without_islands_or_bias_ports_reads_no_nets(tmp_path):
    gds = transistor.build(tmp_path / "transistor.gds")
    schematic_path = tmp_path / "transistor.spice"
    schematic_path.write_text(".subckt transistor S\n"
                              "XN1 S G S VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1\n.ends\n")
    extraction = devices.extract(gds)
    schematic = devices.read_schematic(schematic_path, "transistor")
    found = wells.survey(extraction, schematic, "transistor", None)
    assert found.nets is None and found.ports == [] and found.wells == []
    assert bias.check(found, rules.load()) == []


def test_pairing_ignores_bulks_and_puts_them_back(tmp_path):
    gds, schematic_path = isolation_case.write("device_in_substrate", tmp_path / "case")
    extraction = devices.extract(gds)
    schematic = devices.read_schematic(schematic_path, "case")
    matched = check.pair_devices(extraction, schematic, "case")
    assert sorted(matched) == ["XN1"]
    bulks = [device.net_for_terminal("B").name
             for device in schematic.circuit_by_name("case").each_device()]
    assert bulks == ["VBN"]
    assert all(device.net_for_terminal("B") is not None
               for device in extraction.circuit.each_device())
