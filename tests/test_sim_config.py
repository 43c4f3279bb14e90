"""benches/sim.toml (make sim) must stay the corner, cells and benches of signoff/hunvelt.toml."""
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def read(path):
    return tomllib.loads((ROOT / path).read_text())


def test_sim_config_holds_no_row():
    assert "spec" not in read("benches/sim.toml")


def test_sim_corner_is_the_typical_corner_of_the_limits():
    sim = read("benches/sim.toml")
    limits = read("signoff/hunvelt.limits.toml")
    typical = [corner for corner in limits["corner"] if corner["name"] == "tt"]
    assert sim["corner"] == typical
    assert (sim["kind"], sim["kit"]) == (limits["kind"], limits["kit"])


def test_sim_cells_and_benches_are_those_of_the_project():
    sim = read("benches/sim.toml")
    project = read("signoff/hunvelt.toml")
    assert sim["library"]["cells"] == project["library"]["cells"]
    assert sim["library"]["schematic"] == project["library"]["schematic"]
    assert sim["spice"] == project["spice"]
    assert sim["cell"] == project["cell"]
    benches = {bench["name"]: bench for bench in project["bench"]}
    for bench in sim["bench"]:
        assert bench == benches[bench["name"]]


# benches that simulate leaves on purpose (the model's parameters come from decks of leaves);
# every other bench runs the whole analog side, drawn
LEAVES = ["hv_bias", "hv_core", "hv_cmpsel", "hv_comp", "hv_lsup", "hv_lsdn", "hv_outsw"]
PARTIAL = {"bias": "hv_bias", "gain": ["hv_bias", "hv_core", "hv_cmpsel", "hv_comp"], "model": LEAVES}


def test_every_whole_circuit_bench_lists_the_drawn_top_level():
    for path in ("signoff/hunvelt.toml", "benches/sim.toml", "benches/crossings.toml"):
        for bench in read(path)["bench"]:
            if "cell" in bench:
                assert bench["cell"] == PARTIAL.get(bench["name"], "hv_afe"), (path, bench["name"])


def test_library_is_the_leaves_of_the_deck_builder_and_their_parent():
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    from probes import ANALOG_CELLS
    assert list(ANALOG_CELLS) + ["hv_afe"] == read("signoff/hunvelt.toml")["library"]["cells"]


def test_every_block_is_simulated_from_its_layout():
    project = read("signoff/hunvelt.toml")
    keyed = {cell["name"]: cell.get("layout") for cell in project["cell"]}
    for name in project["library"]["cells"]:
        assert keyed.get(name) == f"build/layout/{name}.gds", name
