import math
import os
import pathlib
import subprocess
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
from deck import BenchError, Corner  # noqa: E402
import noise  # noqa: E402

SUMMARY = (HERE / "cases/noise_switch_summary.txt").read_text()
SWITCH = "m.xsw.msky130_fd_pr__nfet_g5v0d10v5"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def test_devices_from_the_summary_without_their_generators():
    devices, total = noise.device_noise(SUMMARY)
    assert devices == {SWITCH: -5.06574e-14, "r1": 3.912636e-14, "r2": 3.912636e-14}
    assert total == 2.759528e-14


def test_negative_share_of_the_switch():
    devices, total = noise.device_noise(SUMMARY)
    share, worst = noise.negative_share(devices, total)
    assert share == pytest.approx(100 * 5.06574 / 2.759528)
    assert worst == [SWITCH]


def test_negative_share_lists_worst_first_in_either_order():
    first = {"a": -3e-16, "b": -1e-16, "c": 1e-13}
    second = {"c": 1e-13, "b": -1e-16, "a": -3e-16}
    for devices in (first, second):
        share, worst = noise.negative_share(devices, 0.996e-13)
        assert worst == ["a", "b"]
        assert share == pytest.approx(100 * 4e-16 / 0.996e-13)


def test_no_negative_device_is_zero():
    assert noise.negative_share({"r1": 2e-14, "r2": 1e-14}, 3e-14) == (0, [])


def test_negative_total_fails():
    with pytest.raises(BenchError):
        noise.negative_share({"r1": 1e-14, "x": -2e-14}, -1e-14)


@pytest.mark.parametrize("old, new", [
    ("onoise_total_r2 = 3.912636e-14", "onoise_total_r2 = 7.825272e-14"),
    ("onoise_total = 2.759528e-14\n", ""),
    ("onoise_total_r1 = 3.912636e-14", "onoise_total_r1 = -nan"),
    ("onoise_total_r1 = 3.912636e-14", "onoise_total_r1 = 3.91e-1.4"),
])
def test_damaged_summary_fails(old, new):
    damaged = SUMMARY.replace(old, new)
    assert damaged != SUMMARY
    with pytest.raises(BenchError):
        noise.device_noise(damaged)


def test_summary_missing_a_device_fails():
    cut = "\n".join(line for line in SUMMARY.splitlines() if not line.startswith("onoise_total_r2"))
    with pytest.raises(BenchError):
        noise.device_noise(cut)


def test_empty_summary_fails():
    with pytest.raises(BenchError):
        noise.device_noise("")


def test_ngspice_devices_add_up_to_its_total(tmp_path):
    deck = (HERE / "cases/noise_switch.sp").read_text()
    deck = deck.replace("/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice", str(KIT))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    devices, total = noise.device_noise(run.stdout)
    assert set(devices) == {SWITCH, "r1", "r2"}
    assert math.isclose(sum(devices.values()), total, rel_tol=1e-5)
    assert devices[SWITCH] < 0
    assert devices["r1"] == pytest.approx(devices["r2"])


def afe_corner(tmp_path):
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice", "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_VDD": "3.3", "SIGNOFF_VDIG": "1.8", "SIGNOFF_TEMP": "27"}
    return Corner(env)


def test_one_noise_deck_for_both_benches(tmp_path):
    corner = afe_corner(tmp_path)
    plain = noise.afe_deck(corner, noise.MID_CODE)
    written = noise.afe_deck(corner, noise.MID_CODE, "spectrum.txt")
    assert "noise v(xafe.vo) vmid_source dec 20 1 10k 1" in plain.splitlines()
    assert "wrdata" not in plain
    assert written.replace("setplot noise1\nwrdata spectrum.txt onoise_spectrum\n", "") == plain
    assert written.index("setplot noise1") < written.index("setplot noise2")
