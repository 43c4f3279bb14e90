"""benches/wire_loads.csv must load exactly hv_afe's nets, and the schematic copy must carry them."""
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches"))
from deck import Corner  # noqa: E402
from probes import afe_cells, logical_lines, loaded_afe, wire_loads  # noqa: E402

SUPPLIES = {"vss", "vdda", "vdig"}


def afe_nets():
    """hv_afe's ports, and the nets that its instances join, from its schematic."""
    ports, nets = [], set()
    for _, line in logical_lines((ROOT / "cells/hv_afe.spice").read_text()):
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("x"):
            nets.update(words[1:-1])
    return set(ports), nets


def test_every_loaded_net_is_a_net_of_hv_afe():
    ports, nets = afe_nets()
    assert set(wire_loads()) <= (ports | nets) - SUPPLIES


def test_every_net_between_blocks_has_its_drawn_wire():
    ports, nets = afe_nets()
    inner = nets - ports - SUPPLIES
    assert inner, "no net between hv_afe's blocks"
    assert inner <= set(wire_loads())


def test_loaded_copy_holds_one_capacitor_a_net_inside_hv_afe(tmp_path):
    loads = {"vo": 32e-15, "vbd": 74e-15}
    text = pathlib.Path(loaded_afe(tmp_path, loads)).read_text()
    body = text[text.index(".subckt hv_afe"):text.index(".ends hv_afe")]
    assert "cw_vo vo vss 3.2e-14" in body and "cw_vbd vbd vss 7.4e-14" in body
    assert text.count(".ends") == 1


def corner(tmp_path, netlist):
    path = tmp_path / "netlist.spice"
    path.write_text(netlist)
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": str(path), "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_VDD": "3.3", "SIGNOFF_VDIG": "1.8", "SIGNOFF_TEMP": "27"}
    return Corner(env)


def test_flat_afe_netlist_needs_nothing_beside_it(tmp_path):
    flat = (HERE / "cases/hv_afe_flat.spice").read_text()
    assert afe_cells(corner(tmp_path, flat)) == []


def test_leaf_netlist_takes_the_other_leaves_and_the_wired_schematic(tmp_path):
    leaf = ".subckt hv_lsup vdig vdda vss in out\n.ends hv_lsup\n"
    cells = afe_cells(corner(tmp_path, leaf))
    names = [pathlib.Path(cell).name for cell in cells]
    assert "hv_lsup.spice" not in names
    assert names[-1] == "hv_afe_wired.spice"
    assert {"hv_core.spice", "hv_bias.spice", "hv_comp.spice", "hv_cmpsel.spice", "hv_outsw.spice",
            "hv_lsdn.spice"} <= set(names)
