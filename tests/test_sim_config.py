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


# benches that simulate part of the circuit on purpose; every other bench runs the whole of it
PARTIAL = {"bias": "hv_bias", "gain": ["hv_bias", "hv_core", "hv_cmpsel", "hv_comp"]}


def test_every_whole_circuit_bench_lists_the_library_cells():
    project = read("signoff/hunvelt.toml")
    cells = project["library"]["cells"]
    for path in ("signoff/hunvelt.toml", "benches/sim.toml", "benches/crossings.toml"):
        for bench in read(path)["bench"]:
            if "cell" in bench:
                assert bench["cell"] == PARTIAL.get(bench["name"], cells), (path, bench["name"])


def test_deck_builder_includes_the_library_cells():
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    from probes import ANALOG_CELLS
    assert list(ANALOG_CELLS) == read("signoff/hunvelt.toml")["library"]["cells"]
