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
