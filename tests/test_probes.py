import sys
import pathlib

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
from deck import BenchError  # noqa: E402
from probes import (PFET, InputOffset, core_node, find_instances, gate_devices, heater, netlist_text,  # noqa: E402
                    transducer_heater)

SCHEMATIC = (HERE / "cases/hv_core_schematic.spice").read_text()
EXTRACTED = (HERE / "cases/hv_core_extracted.spice").read_text()
GARBLED = (HERE / "cases/hv_core_garbled.spice").read_text()
INNER_PFET = "msky130_fd_pr__pfet_g5v0d10v5[delvto]"


def test_schematic_transducers_match_heater():
    for prefix in ("xcore", "xafe.xcore", "xdut.xafe.xcore"):
        assert transducer_heater(SCHEMATIC, prefix, "ea") == heater(f"{prefix}.xqa")
        assert transducer_heater(SCHEMATIC, prefix, "eb") == heater(f"{prefix}.xqb")


def test_heater_path_is_the_one_ngspice_prints():
    assert transducer_heater(SCHEMATIC, "xafe.xcore", "ea") == \
        "@q.xafe.xcore.xqa.qsky130_fd_pr__pnp_05v5_w3p40l3p40[dtemp]"


def test_extracted_transducers_found_by_emitter():
    assert transducer_heater(EXTRACTED, "xcore", "ea") == \
        "@q.xcore.x17.qsky130_fd_pr__pnp_05v5_w3p40l3p40[dtemp]"
    assert transducer_heater(EXTRACTED, "xcore", "eb") == \
        "@q.xcore.x5.qsky130_fd_pr__pnp_05v5_w3p40l3p40[dtemp]"
    assert transducer_heater(EXTRACTED, "xcore", "ec") == \
        "@q.xcore.x15.qsky130_fd_pr__pnp_05v5_w3p40l3p40[dtemp]"
    assert transducer_heater(EXTRACTED, "xcore", "ed") == \
        "@q.xcore.x14.qsky130_fd_pr__pnp_05v5_w3p40l3p40[dtemp]"


def test_schematic_gate_devices_skip_the_decoy_feeds_and_switches():
    assert gate_devices(SCHEMATIC, "xafe.xcore", "ina", "delvto") == \
        [f"@m.xafe.xcore.xm1.{INNER_PFET}"]
    assert gate_devices(SCHEMATIC, "xafe.xcore", "inb", "delvto") == \
        [f"@m.xafe.xcore.xm2.{INNER_PFET}"]
    # the emitters now reach the pair only through the switches
    with pytest.raises(BenchError):
        gate_devices(SCHEMATIC, "xafe.xcore", "ea", "delvto")


def test_extracted_fingers_found_by_gate_across_continuations():
    found = gate_devices(EXTRACTED, "xdut.xafe.xcore", "ina", "delvto")
    assert found == [f"@m.xdut.xafe.xcore.{name}.{INNER_PFET}" for name in ("x0", "x2", "x6", "x10")]
    found = gate_devices(EXTRACTED, "xdut.xafe.xcore", "inb", "delvto")
    assert found == [f"@m.xdut.xafe.xcore.{name}.{INNER_PFET}" for name in ("x1", "x3", "x9", "x11")]


def test_find_instances_by_terminal_position():
    assert find_instances(EXTRACTED, PFET, 0, "ea") == ["x7"]
    assert find_instances(EXTRACTED, PFET, 2, "ea") == []
    # the extraction may put a switch's emitter side on either diffusion
    assert find_instances(EXTRACTED, "sky130_fd_pr__nfet_g5v0d10v5", 2, "ea") == ["x12"]
    assert find_instances(EXTRACTED, "sky130_fd_pr__nfet_g5v0d10v5", 0, "ec") == ["x13"]
    assert find_instances(EXTRACTED, "sky130_fd_pr__nfet_g5v0d10v5", 1, "da") == ["x8"]


def test_no_device_on_the_net_fails():
    with pytest.raises(BenchError):
        transducer_heater(SCHEMATIC, "xcore", "da")
    with pytest.raises(BenchError):
        gate_devices(EXTRACTED, "xcore", "vbd", "delvto")


def test_two_transducers_on_one_emitter_fail():
    doubled = SCHEMATIC.replace("xqb vss vss eb", "xqb vss vss ea")
    with pytest.raises(BenchError):
        transducer_heater(doubled, "xcore", "ea")


def test_missing_subckt_fails():
    without = SCHEMATIC.replace(".subckt hv_core", ".subckt hv_other").replace(".ends hv_core", ".ends")
    with pytest.raises(BenchError):
        transducer_heater(without, "xcore", "ea")
    with pytest.raises(BenchError):
        transducer_heater("", "xcore", "ea")


def test_garbled_line_fails():
    with pytest.raises(BenchError):
        transducer_heater(GARBLED, "xcore", "ea")


@pytest.mark.parametrize("old, new", [
    (".ends hv_core", ""),
    ("w=100 l=2 ad=50", "w= l=2 ad=50"),
    ("xm1 da ina tail", "xm1 da ina tail {"),
    ("* hv_core cut down", "+ hv_core cut down"),
    ("\n* transducers and their feeds", "\n.subckt inner a b"),
    ("xqb vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40", "xqb sky130_fd_pr__pnp_05v5_W3p40L3p40"),
])
def test_damaged_schematic_fails(old, new):
    damaged = SCHEMATIC.replace(old, new)
    assert damaged != SCHEMATIC
    with pytest.raises(BenchError):
        transducer_heater(damaged, "xcore", "ea")


def test_netlist_text_of_a_missing_file_fails(tmp_path):
    class Run:
        netlist = str(tmp_path / "none.spice")
    with pytest.raises(BenchError):
        netlist_text(Run())


def test_planted_offset_shifts_every_finger_by_the_kit_slope():
    offset = InputOffset(EXTRACTED, 7.0)
    assert offset.volts == pytest.approx(0.01246)
    lines = offset.lines("xdut.xafe.xcore")
    alters = [line for line in lines if line.startswith("alter")]
    assert [line.split()[1] for line in alters] == \
        [f"@m.xdut.xafe.xcore.{name}.{INNER_PFET}" for name in ("x0", "x2", "x6", "x10")]
    assert "let delvto_set_want_3 = delvto_base_3 + 1.246000e-02" in lines
    assert lines.index("let delvto_base_3 = " + alters[3].split()[1]) < lines.index(alters[0])
    assert len(offset.expect("xdut.xafe.xcore")) == 8


def test_planted_offset_sign_follows_the_heated_side():
    assert InputOffset(SCHEMATIC, -7.0).volts == pytest.approx(-0.01246)
    assert any(line.endswith("+ -1.246000e-02") for line in InputOffset(SCHEMATIC, -7.0).lines("xcore"))


def test_planted_offset_check_reads_back_each_device():
    offset = InputOffset(EXTRACTED, 7.0)
    good = {"delvto_base_0": 0.003, "delvto_set_0": 0.01546,
            "delvto_base_1": -0.002, "delvto_set_1": 0.01046}
    good.update({"delvto_base_2": 0.0, "delvto_set_2": 0.01246, "delvto_base_3": 0.001, "delvto_set_3": 0.01346})
    assert offset.check(good, "deck") == 4
    assert offset.check({name.replace("delvto_set", "hold"): value for name, value in good.items()},
                        "deck", "hold") == 4
    for missed in ({**good, "delvto_set_1": -0.002}, {**good, "delvto_set_0": 0.003 - 0.01246},
                   {**good, "delvto_set_0": 0.003 + 2 * 0.01246}, {},
                   {name: value for name, value in good.items() if name != "delvto_set_3"}):
        with pytest.raises(BenchError):
            offset.check(missed, "deck")


def test_planted_offset_refuses_nan():
    with pytest.raises(BenchError):
        InputOffset(SCHEMATIC, float("nan"))


FLAT_AFE = (HERE / "cases/hv_afe_flat.spice").read_text()


def test_flat_afe_transducers_found_by_their_emitter_nets():
    assert transducer_heater(FLAT_AFE, "xdut.xafe.xcore", "ea") == \
        "@q.xdut.xafe.x532.qsky130_fd_pr__pnp_05v5_w3p40l3p40[dtemp]"
    assert transducer_heater(FLAT_AFE, "xafe.xcore", "ec") == \
        "@q.xafe.x534.qsky130_fd_pr__pnp_05v5_w3p40l3p40[dtemp]"


def test_flat_afe_input_fingers_are_the_cores_alone():
    found = gate_devices(FLAT_AFE, "xdut.xafe.xcore", "ina", "delvto")
    assert found == [f"@m.xdut.xafe.{name}.{INNER_PFET}" for name in ("x12", "x14")]


def test_flat_afe_nodes_take_the_instance_prefix():
    assert core_node(FLAT_AFE, "xdut.xafe.xcore", "ea") == "xdut.xafe.xcore_ea"
    assert core_node(SCHEMATIC, "xdut.xafe.xcore", "ea") == "xdut.xafe.xcore.ea"


def test_flat_afe_needs_a_parent_path():
    with pytest.raises(BenchError):
        transducer_heater(FLAT_AFE, "xcore", "ea")


def test_planted_offset_in_flat_afe_checks_its_own_devices():
    offset = InputOffset(FLAT_AFE, 1.0)
    lines = offset.lines("xdut.xafe.xcore")
    assert sum(line.startswith("alter ") for line in lines) == 2
    figures = {}
    for index in range(2):
        figures[f"delvto_base_{index}"] = 0.0
        figures[f"delvto_set_{index}"] = offset.volts
    assert offset.check(figures, "deck") == 2
