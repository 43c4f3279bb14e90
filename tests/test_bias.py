import sys
import pathlib
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bias  # noqa: E402
from deck import BenchError  # noqa: E402

INNER = "msky130_fd_pr__nfet_g5v0d10v5[id]"

# as Magic writes it: renumbered, one device split in two fingers, some listed source first
EXTRACTED = """* hv_bias, extracted by Magic
.subckt hv_bias vdda vss vbp vbn vbd ena_sel
X0 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.4 as=0.7 ps=5.4 w=2.5 l=8
X1 vss vbn vbn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.4 as=0.7 ps=5.4 w=2.5 l=8
X2 rdtop follow vbd vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X3 vbd vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=12.8
X4 inject startup pgate vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X7 vss ena_sel inject vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X5 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=8
X6 pgate vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=8
C0 vbd vdda 0.7p
.ends hv_bias
"""


def path(name):
    return f"@m.xbias.{name}.{INNER}"


def test_schematic_probes_are_the_named_devices():
    expressions, saves = bias.probe_expressions((ROOT / "cells/hv_bias.spice").read_text())
    assert expressions == {"ib": path("xndiode"),
                           "idac": f"{path('xnfollowb')} +{path('xnptat')}",
                           "istart": path("xstartinject")}
    assert len(saves) == 4


# ngspice's [id] already follows the channel current, so a device listed source first adds in as it is
def test_extracted_probes_sum_fingers_and_swapped_ones():
    expressions, saves = bias.probe_expressions(EXTRACTED)
    assert expressions["ib"] == f"{path('x0')} +{path('x1')}"
    assert expressions["idac"] == f"{path('x2')} +{path('x3')}"
    assert expressions["istart"] == path("x4")
    assert not {path("x5"), path("x6"), path("x7")} & set(saves)


def test_missing_device_fails():
    with pytest.raises(BenchError, match="gate startup"):
        bias.probe_expressions(EXTRACTED.replace("X4 inject startup", "X4 inject vbn"))


def test_garbled_netlist_fails():
    with pytest.raises(BenchError):
        bias.probe_expressions(EXTRACTED.replace(".ends hv_bias", ""))
    with pytest.raises(BenchError):
        bias.probe_expressions(EXTRACTED.replace("X3 vbd vbn vss vss", "X3 vbd vbn vss"))


def ramp_up(times, final, at):
    return [final * min(1.0, t / at) for t in times]


def test_settle_time_known_answer():
    times = [i * 0.1e-6 for i in range(301)]
    currents = {"ib": ramp_up(times, 5e-6, 1.5e-6), "idac": ramp_up(times, 1.1e-6, 1.0e-6),
                "icopy": ramp_up(times, 1.5e-6, 2.5e-6)}
    # icopy stays 1 % short until 2.475 us, so its last sample outside is at 2.4 us
    assert bias.settle_time(times, currents, 1e-6) == pytest.approx(1.4)


def test_settle_time_reads_zero_current_and_late_moves_as_not_settled():
    times = [i * 0.1e-6 for i in range(301)]
    flat = [5e-6] * len(times)
    assert bias.settle_time(times, {"ib": [0.0] * len(times), "idac": flat, "icopy": flat},
                            1e-6) == bias.NOT_SETTLED_US
    late = flat[:-20] + [4e-6] * 20
    assert bias.settle_time(times, {"ib": late, "idac": flat, "icopy": flat},
                            1e-6) == bias.NOT_SETTLED_US


def test_settle_time_refuses_ragged_columns():
    with pytest.raises(BenchError):
        bias.settle_time([0.0, 1e-6], {"ib": [5e-6]}, 1e-6)


@pytest.mark.parametrize("text, seconds", [("1u", 1e-6), ("100u", 1e-4), ("2e-6", 2e-6), ("0.5us", 5e-7)])
def test_ramp_parses_spice_times(text, seconds):
    assert bias.ramp_seconds({"SIGNOFF_RAMP": text}) == pytest.approx(seconds)


@pytest.mark.parametrize("text", ["", "1x", "-1u", "0", "u"])
def test_garbled_ramp_fails(text):
    with pytest.raises(BenchError):
        bias.ramp_seconds({"SIGNOFF_RAMP": text})


def test_ramp_defaults_to_the_fast_one():
    assert bias.ramp_seconds({}) == bias.DEFAULT_RAMP


def test_read_columns(tmp_path):
    data = tmp_path / "currents.txt"
    data.write_text("time ib idac icopy\n0 0 0 0\n1e-6 5e-6 1e-6 1.5e-6\n")
    columns = bias.read_columns(data, ["ib", "idac", "icopy"])
    assert columns["time"] == [0.0, 1e-6]
    assert columns["icopy"] == [0.0, 1.5e-6]


@pytest.mark.parametrize("text", ["time ib idac\n0 0 0\n", "time ib idac icopy\n0 0 0\n",
                                  "time ib idac icopy\n0 0 nan? 0\n", "ib idac icopy\n0 0 0\n"])
def test_read_columns_refuses_garbled_data(tmp_path, text):
    data = tmp_path / "currents.txt"
    data.write_text(text)
    with pytest.raises(BenchError):
        bias.read_columns(data, ["ib", "idac", "icopy"])


def test_read_columns_refuses_missing_file(tmp_path):
    with pytest.raises(BenchError):
        bias.read_columns(tmp_path / "none.txt", ["ib"])


def test_start_up_deck_keeps_ena_sel_high():
    corner = types.SimpleNamespace(vdd=3.3)
    text = bias.deck(corner, 1e-6, {"ib": "a", "idac": "b", "istart": "c"}, [])
    assert "xbias vdda_bias 0 vbp vbn vbd vdda_bias hv_bias" in text
    assert "vena" not in text


def test_sleep_deck_sleeps_then_wakes():
    corner = types.SimpleNamespace(vdd=3.3)
    text = bias.sleep_deck(corner, {"ib": "a", "idac": "b", "istart": "c"}, [])
    assert "xbias vdda_bias 0 vbp vbn vbd ena_sel hv_bias" in text
    assert "vena ena_sel 0 pwl(0 0 1e-06 3.3 1.5e-05 3.3 1.501e-05 0 3.5e-05 0 3.501e-05 3.3)" in text
    assert ".tran 10n 6.5e-05 0 20n" in text
    assert bias.wake_time() == pytest.approx(35e-6)


def test_window_average_known_answer():
    times = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    values = [0.0, 2.0, 2.0, 4.0, 4.0]
    assert bias.window_average(times, values, 1e-6, 3e-6) == pytest.approx(2.5)
    assert bias.window_average(times, values, 2e-6, 4e-6) == pytest.approx(3.5)


def test_window_average_refuses_an_empty_window():
    with pytest.raises(BenchError):
        bias.window_average([0.0, 1e-6], [1.0, 1.0], 2e-6, 3e-6)


def wake_columns(times, wake, sleep_current):
    columns = {"time": times}
    for name, final in (("ib", 5e-6), ("idac", 1.1e-6), ("icopy", 1.5e-6)):
        # zero in sleep, then a linear rise over 2 us from the wake
        columns[name] = [0.0 if t < wake else final * min(1.0, (t - wake) / 2e-6) for t in times]
    columns["ivdda"] = [sleep_current if t < wake else 17e-6 for t in times]
    return columns


def test_sleep_figures_known_answer():
    times = [i * 0.1e-6 for i in range(651)]
    wake = bias.wake_time()
    sleep, earlier, settle = bias.sleep_figures(wake_columns(times, wake, 40e-9), wake)
    assert sleep == pytest.approx(40e-9)
    assert earlier == pytest.approx(40e-9)
    # every current is within 0.5 % from 1.99 us after the wake, so the last sample outside is at 1.9 us
    assert settle == pytest.approx(1.9)


def test_sleep_figures_read_a_wake_that_never_comes_as_not_settled():
    times = [i * 0.1e-6 for i in range(651)]
    wake = bias.wake_time()
    columns = wake_columns(times, wake, 40e-9)
    for name in ("ib", "idac", "icopy"):
        columns[name] = [0.0] * len(times)
    assert bias.sleep_figures(columns, wake)[2] == bias.NOT_SETTLED_US
