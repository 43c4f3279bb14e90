"""+1 C on one transducer moves its own VEB by the kit slope and leaves the other alone."""
import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
HEATER = "@q.xcore.{}.qsky130_fd_pr__pnp_05v5_w3p40l3p40[dtemp]"

DECK = f"""transducer heating
.lib {KIT} tt
.option scale=1e-6
.include {ROOT}/cells/hv_bias.spice
.include {ROOT}/cells/hv_core.spice
vsupply vdda 0 3.3
xbias vdda 0 vbp vbn vbd vdda hv_bias
xcore vdda 0 vbp vbd 0 0 0 0 0 0 0 vo 0 von 0 vdda hv_core
.control
set num_threads=1
op
let a0 = v(xcore.ea)
let b0 = v(xcore.eb)
echo "ea_base = $&a0"
echo "eb_base = $&b0"
alter {HEATER.format("xqa")} = 1
op
let a1 = v(xcore.ea)
let b1 = v(xcore.eb)
echo "ea_heated = $&a1"
echo "eb_heated = $&b1"
alter {HEATER.format("xqa")} = 0
alter {HEATER.format("xqc")} = 1
op
let a2 = v(xcore.ea)
let c0 = v(xcore.ec)
echo "ea_back = $&a2"
echo "ec_heated = $&c0"
.endc
.end
"""


@pytest.fixture(scope="module")
def volts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("transducer")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in ("ea_base", "eb_base", "ea_heated", "eb_heated", "ea_back", "ec_heated"):
            figures[name] = float(value)
    assert len(figures) == 6, run.stdout
    return figures


def test_heated_transducer_follows_kit_slope(volts):
    moved = 1000 * (volts["ea_heated"] - volts["ea_base"])
    assert moved == pytest.approx(-1.78, rel=0.10)


def test_other_transducer_stays(volts):
    assert abs(1000 * (volts["eb_heated"] - volts["eb_base"])) < 0.05


def test_second_pair_heats_on_its_own(volts):
    # xqc sits at the same bias as xqa, so heating it leaves ea where it was before
    assert 1000 * (volts["ec_heated"] - volts["ea_back"]) == pytest.approx(-1.78, rel=0.10)
    assert abs(1000 * (volts["ea_back"] - volts["ea_base"])) < 0.05
