import importlib.util
import json
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import hunvelt_model as hm  # noqa: E402
from deck import BenchError, Corner  # noqa: E402
from measure import sar_code  # noqa: E402
from probes import InputOffset, gate_devices  # noqa: E402

CASES = HERE / "cases"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


bench = load_bench()
import model_check  # noqa: E402


def synthetic(gain=80.0, offset=1.0, step=0.3, half=0.5, comp_offset_mv=0.0, scale=1e6, curvature=0.0,
              slip=0.03):
    """A sensor with an ideal DAC, in the form the model bench writes.

    Each magnitude is held by a planted offset that misses its null by slip of the
    correction, as the bench's first guess at the step does.
    """
    correction = -step * np.arange(hm.MAGNITUDES) * np.array([[1], [-1]])
    hold = (1 - slip) * correction - offset
    levels = gain * (scale * np.tanh((offset + hold) / scale) - correction)
    return {
        "gain_a_mv_per_c": gain, "gain_b_mv_per_c": gain, "curvature_per_c": curvature,
        "law_scale_c": scale, "ambient_mv_per_c": 0.0, "comp_offset_mv": comp_offset_mv,
        "levels_mv": levels.tolist(), "hold_c": hold.tolist(),
        "half_mv": [[gain * step * half] * 32, [-gain * step * half] * 32],
        "noise_frequency_hz": [1.0, 10.0, 100.0, 1e3, 1e4],
        "noise_psd_v2_per_hz": [1e-12] * 5,
    }


# calibration

@pytest.mark.parametrize("offset, code, residual", [(1.0, (1, 3, 1), -0.05), (-1.0, (0, 3, 1), 0.05)])
def test_known_code_and_residual_of_either_sign(offset, code, residual):
    model = hm.SensorModel(synthetic(offset=offset))
    assert tuple(int(part) for part in model.calibrate()) == code
    assert model.residual_c() == pytest.approx(residual, abs=1e-9)
    assert model.output_mv(code) == pytest.approx(80 * residual, abs=1e-6)


def test_offset_comes_back_from_the_code_zero_output():
    assert hm.SensorModel(synthetic(offset=0.7, scale=20.0)).offset_c == pytest.approx(0.7)


def test_held_levels_give_the_correction_they_null():
    model = hm.SensorModel(synthetic(offset=0.7, scale=20.0, slip=0.05))
    for magnitude in (0, 1, 17, 31):
        assert model.correction_c((0, magnitude, 0)) == pytest.approx(-0.3 * magnitude)
        assert model.correction_c((1, magnitude, 1)) == pytest.approx(0.3 * (magnitude + 0.5))
    assert model.dac_step_c == pytest.approx(0.3)


def test_code_nulls_the_offset_it_was_held_at():
    model = hm.SensorModel(synthetic(offset=0.7, scale=20.0))
    # code -24 corrects 7.2 C at the pair, so an input of 20 atanh(7.2 / 20) leaves nothing
    input_c = 20.0 * math.atanh(7.2 / 20.0)
    assert model.output_mv((1, 24, 0), offset_c=input_c) == pytest.approx(0.0, abs=1e-9)
    assert tuple(int(part) for part in model.calibrate(input_c)) == (1, 23, 1)
    assert float(model.residual_c(input_c)) == pytest.approx(0.15, abs=1e-9)


@pytest.mark.parametrize("offset, comp_offset_mv, code, residual", [(0.95, 0.0, (1, 3, 1), -0.1),
                                                                    (0.95, 8.0, (1, 2, 1), 0.2),
                                                                    (0.85, 0.0, (1, 2, 1), 0.1),
                                                                    (0.85, -8.0, (1, 3, 1), -0.2)])
def test_comparator_offset_moves_decisions(offset, comp_offset_mv, code, residual):
    model = hm.SensorModel(synthetic(offset=offset, comp_offset_mv=comp_offset_mv))
    assert tuple(int(part) for part in model.calibrate()) == code
    assert model.residual_c() == pytest.approx(residual, abs=1e-9)


def test_comparator_offset_picks_the_sign_near_zero():
    assert int(hm.SensorModel(synthetic(offset=0.05, comp_offset_mv=8.0)).calibrate()[0]) == 0
    assert int(hm.SensorModel(synthetic(offset=-0.05, comp_offset_mv=-8.0)).calibrate()[0]) == 1


@pytest.mark.parametrize("offset", [3.6 * 0.3, -0.2 * 0.3, -17.3 * 0.3, 31.9 * 0.3, -5.5 * 0.3 - 1e-6])
def test_search_matches_the_sar_of_the_benches(offset):
    model = hm.SensorModel(synthetic(offset=offset))
    sign, magnitude, half = model.calibrate()
    expected = sar_code(lambda s, m: int(model.decide(np.array(s), np.array(m)) == 1))
    assert (int(sign), int(magnitude), int(half)) == expected + (1,)


def test_sweep_calibrates_every_offset_alike():
    model = hm.SensorModel(synthetic(offset=0.0))
    offsets = np.array([-4.12, -0.31, 0.31, 2.07, 8.0])
    sweep = model.residual_c(offsets)
    alone = [float(model.residual_c(np.array(offset))) for offset in offsets]
    assert sweep == pytest.approx(alone, abs=1e-12)


# half step

def test_half_step_bounds_the_residual_by_half_a_step():
    offsets, residuals = hm.SensorModel(synthetic()).residual_sweep(8.0, 1601)
    assert np.max(np.abs(residuals)) == pytest.approx(0.15, abs=0.006)


def test_full_size_half_unit_doubles_the_worst_residual():
    offsets, residuals = hm.SensorModel(synthetic(half=1.0)).residual_sweep(8.0, 1601)
    assert np.max(np.abs(residuals)) == pytest.approx(0.3, abs=0.006)


def test_half_unit_in_steps():
    model = hm.SensorModel(synthetic(half=0.5))
    assert model.dac_step_c == pytest.approx(0.3)
    assert model.half_steps() == pytest.approx(np.full((2, 32), 0.5))
    assert float(model.steps((1, 3, 1))) == -3.5
    assert float(model.steps((0, 0, 1))) == 0.5


def test_dnl_of_one_long_step():
    parameters = synthetic(offset=0.0)
    parameters["levels_mv"][0] = [level + (12.0 if m >= 16 else 0.0)
                                   for m, level in enumerate(parameters["levels_mv"][0])]
    dnl = hm.SensorModel(parameters).dnl_steps()
    step = (80 * 0.3 * 31 + 12 + 80 * 0.3 * 31) / 2 / 31
    assert dnl[0, 15] == pytest.approx((24 + 12) / step - 1)
    assert dnl[1, 15] == pytest.approx(24 / step - 1)


# law, linearity and steps

def test_one_sided_curvature_gives_known_linearity():
    model = hm.SensorModel(synthetic(offset=0.0, curvature=0.01))
    # y = t + beta t|t| over -3..3: deviation 2.25 beta at the ends, swing 6 + 18 beta
    assert model.linearity_pct((0, 0, 0)) == pytest.approx(100 * 2.25 * 0.01 / 6.18, rel=0.02)


def test_straight_law_is_linear():
    assert hm.SensorModel(synthetic(offset=0.0)).linearity_pct((0, 0, 0)) < 1e-6


def test_pair_compression_of_a_known_scale():
    model = hm.SensorModel(synthetic(offset=0.0, scale=10.0))
    assert model.step_mv((0, 0, 0), 2.0) == pytest.approx(80 * 10 * math.tanh(0.2))
    assert model.step_mv((0, 0, 0), -2.0) == pytest.approx(-80 * 10 * math.tanh(0.2))


def test_line_deviation_known_answer():
    assert hm.line_deviation_pct([-1, 0, 1], [0, 1, 0]) == pytest.approx(100 * 2 / 3)
    assert hm.line_deviation_pct([0, 1, 2, 3], [0, 2, 4, 6]) == pytest.approx(0, abs=1e-9)


def test_transducer_fit_returns_slope_and_curvature():
    rises = np.array([1, 3, 5, 8, 1, 3, 5, 8])
    slope, curvature = hm.fit_transducer(rises, -1.78 * (rises + 4e-4 * rises ** 2))
    assert slope == pytest.approx(-1.78)
    assert curvature == pytest.approx(4e-4)


def test_transducer_fit_refuses_a_rising_emitter():
    with pytest.raises(hm.ModelError):
        hm.fit_transducer([1, 3, 5], [1.78, 5.34, 8.9])


def law_points(gain_a, gain_b, scale, curvature, offset):
    points = [(0, 0)] + [(rise, 0) for rise in (1, 3, 5, 8)] + [(0, rise) for rise in (1, 3, 5, 8)]
    gain = (gain_a + gain_b) / 2
    rows = []
    for rise_a, rise_b in points:
        x = (gain_a * (rise_a + curvature * rise_a ** 2) - gain_b * (rise_b + curvature * rise_b ** 2)) / gain
        rows.append((rise_a, rise_b, gain * scale * math.tanh((x + offset) / scale)))
    return rows


def test_law_fit_recovers_gains_and_scale():
    law = hm.fit_law(law_points(82.0, 81.0, 60.0, 4e-4, 0.2), 4e-4)
    assert law["gain_a_mv_per_c"] == pytest.approx(82.0, rel=1e-4)
    assert law["gain_b_mv_per_c"] == pytest.approx(81.0, rel=1e-4)
    assert law["law_scale_c"] == pytest.approx(60.0, rel=0.02)


def test_law_fit_needs_the_unheated_point():
    with pytest.raises(hm.ModelError):
        hm.fit_law(law_points(82.0, 81.0, 60.0, 4e-4, 0.2)[1:], 4e-4)


def test_step_error_picks_the_worst_in_either_order():
    assert bench.step_error_pct([101.0, -97.0], [100.0, -100.0]) == pytest.approx(3.0)
    assert bench.step_error_pct([97.0, -101.0], [100.0, -100.0]) == pytest.approx(3.0)


def test_step_error_refuses_a_missing_step():
    with pytest.raises(BenchError):
        bench.step_error_pct([100.0], [])
    with pytest.raises(BenchError):
        bench.step_error_pct([100.0, 50.0], [100.0, float("nan")])


# comparator trip point

def bisection(trip, low=-8e-3, high=8e-3, count=10):
    trials = [(low, 0), (high, 1)]
    for _ in range(count):
        middle = (low + high) / 2
        decision = int(middle > trip)
        trials.append((middle, decision))
        low, high = (low, middle) if decision else (middle, high)
    return trials


@pytest.mark.parametrize("trip", [1.3e-3, -2.7e-3])
def test_trip_point_of_either_sign(trip):
    assert bench.trip_point(bisection(trip), -8e-3, 8e-3) == pytest.approx(trip, abs=16e-3 / 2 ** 10)


def test_trip_point_outside_the_bounds_fails():
    trials = bisection(9e-3)
    trials[1] = (8e-3, 0)
    with pytest.raises(BenchError):
        bench.trip_point(trials, -8e-3, 8e-3)


def test_trip_point_refuses_a_trial_out_of_sequence():
    trials = bisection(1e-3)
    trials[4] = (trials[4][0] + 1e-4, trials[4][1])
    with pytest.raises(BenchError):
        bench.trip_point(trials, -8e-3, 8e-3)


# noise

def test_white_and_flicker_integrals():
    frequency = np.logspace(0, 4, 81)
    assert hm.integrated_power(frequency, np.full(81, 1e-12), 1, 1e4) == pytest.approx(1e-12 * 9999)
    assert hm.integrated_power(frequency, 1e-10 / frequency, 1, 1e4) == pytest.approx(1e-10 * math.log(1e4))


def test_noise_referred_to_the_input():
    parameters = synthetic()
    parameters["noise_psd_v2_per_hz"] = [4e-12] * 5
    model = hm.SensorModel(parameters)
    assert model.noise_c_rms() == pytest.approx(1000 * math.sqrt(4e-12 * 9999) / 80)


def test_spectrum_that_misses_the_band_fails():
    parameters = synthetic()
    parameters["noise_frequency_hz"] = [10.0, 100.0, 1e3, 1e4, 1e5]
    with pytest.raises(hm.ModelError):
        hm.SensorModel(parameters)


# missing and garbled parameters

@pytest.mark.parametrize("name", hm.SCALARS + hm.TABLES)
def test_missing_parameter_fails(name):
    parameters = synthetic()
    del parameters[name]
    with pytest.raises(hm.ModelError):
        hm.SensorModel(parameters)


@pytest.mark.parametrize("name, value", [
    ("gain_a_mv_per_c", "82.6.1"), ("gain_b_mv_per_c", float("nan")), ("gain_a_mv_per_c", -80.0),
    ("law_scale_c", 0.0), ("comp_offset_mv", None), ("levels_mv", [[0.0] * 32]),
    ("half_mv", [[12.0] * 31, [-12.0] * 31]), ("half_mv", [[12.0] * 32, [12.0] * 32]),
    ("noise_psd_v2_per_hz", [1e-12, -1e-12, 1e-12, 1e-12, 1e-12]), ("gain_of_the_day", 1.0),
    ("hold_c", [[0.0] * 32]), ("hold_c", [[0.0] * 31 + [float("nan")], [0.0] * 32]), ("hold_c", "-0.3")])
def test_garbled_parameter_fails(name, value):
    parameters = synthetic()
    parameters[name] = value
    with pytest.raises(hm.ModelError):
        hm.SensorModel(parameters)


def test_swapped_signs_fail():
    parameters = synthetic()
    parameters["levels_mv"] = parameters["levels_mv"][::-1]
    parameters["hold_c"] = parameters["hold_c"][::-1]
    with pytest.raises(hm.ModelError):
        hm.SensorModel(parameters)


def test_garbled_file_fails():
    with pytest.raises(hm.ModelError):
        hm.load_parameters(CASES / "model_parameters_garbled.json")
    with pytest.raises(hm.ModelError):
        hm.load_parameters(CASES / "no_such_parameters.json")


# records

def test_records_from_a_parameter_file(tmp_path):
    parameters = synthetic(offset=1.0)
    parameters.update(corner="tt", temp_c=27.0, source="a synthetic test sensor")
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    run = subprocess.run([sys.executable, str(ROOT / "model/records.py"), str(path), str(tmp_path / "records")],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "calibrated code: -3.5 steps" in run.stdout
    residual = np.loadtxt(tmp_path / "records/residual.csv", delimiter=",")
    assert residual.shape == (2001, 6)
    assert np.max(np.abs(residual[:, 5])) == pytest.approx(0.15, abs=0.006)
    transfer = np.loadtxt(tmp_path / "records/transfer.csv", delimiter=",")
    assert transfer[-1, 1] - transfer[0, 1] == pytest.approx(80 * 16)


def test_records_report_a_missed_residual(tmp_path):
    parameters = synthetic(offset=1.0, step=0.7)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    run = subprocess.run([sys.executable, str(ROOT / "model/records.py"), str(path), str(tmp_path / "records")],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "leave more than 0.3 C of residual" in run.stdout


def test_records_refuse_a_garbled_file(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "model/records.py"),
                          str(CASES / "model_parameters_garbled.json"), str(tmp_path / "records")],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "not JSON" in run.stderr


# holds and planted offsets

NETLIST = (CASES / "hv_core_extracted.spice").read_text()


def test_hold_of_each_code():
    holds = bench.hold_plants(NETLIST, 0.2, 0.3, 1.02)
    assert len(holds) == 2 * hm.MAGNITUDES
    assert holds[0, 0].celsius == pytest.approx(-0.2 / 1.02)
    assert holds[0, 10].celsius == pytest.approx(-3.2 / 1.02)
    assert holds[1, 10].celsius == pytest.approx(2.8 / 1.02)
    assert holds[1, 31].volts == pytest.approx(1.78e-3 * (0.3 * 31 - 0.2) / 1.02)


def test_plant_scale_from_the_law():
    gain, scale, offset = 82.6, 65.0, 0.2
    up, down = (gain * scale * math.tanh((offset + 1.02 * planted) / scale) for planted in (2.0, -2.0))
    assert bench.plant_scale(up, down, gain, scale) == pytest.approx(1.02)


def test_plant_that_did_nothing_fails():
    with pytest.raises(BenchError):
        bench.plant_scale(16.5, 16.5, 82.6, 65.0)


def plants_and_readback():
    plants = {"plant_up": InputOffset(NETLIST, 2.0), "plant_off": InputOffset(NETLIST, 0.0)}
    figures = {f"delvto_base_{index}": 0.001 * index for index in range(4)}
    figures.update({f"{label}_{index}": 0.001 * index + offset.volts
                    for label, offset in plants.items() for index in range(4)})
    return plants, figures


def test_planted_offsets_read_back():
    plants, figures = plants_and_readback()
    assert len(bench.plant_expect(plants)) == 3 * 4
    bench.check_plants(figures, plants, "deck")


@pytest.mark.parametrize("damage", ["missing", "moved", "no base"])
def test_planted_offset_that_missed_fails(damage):
    plants, figures = plants_and_readback()
    if damage == "missing":
        del figures["plant_up_3"]
    elif damage == "moved":
        figures["plant_up_1"] = 0.0
    else:
        del figures["delvto_base_2"]
    with pytest.raises(BenchError):
        bench.check_plants(figures, plants, "deck")


def test_levels_deck_holds_each_magnitude_before_its_two_codes(tmp_path):
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice", "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_VDD": "3.3", "SIGNOFF_VDIG": "1.8", "SIGNOFF_TEMP": "27"}
    devices = gate_devices(NETLIST, "xcore", "ina", "delvto")
    deck = bench.levels_deck(Corner(env), bench.hold_plants(NETLIST, 0.2, 0.3, 1.0))
    lines = deck.splitlines()
    assert lines.count("op") == 4 * hm.MAGNITUDES
    assert sum(line.startswith("alter @m.xcore.") for line in lines) == 2 * hm.MAGNITUDES * len(devices)
    assert sum(line.startswith("let delvto_base_") for line in lines) == len(devices)
    held = lines.index('echo "hold_1_7_0 = $&hold_1_7_0"')
    assert lines.index('echo "level_1_7 = $&vv"') > held
    assert lines.index('echo "half_1_7 = $&vv"') > held


# model against the whole circuit

def pair(code, residual, gain, model_code, model_residual, model_gain, at_circuit, parting):
    return ({"code": code, "residual_c": residual, "gain": gain},
            {"code": model_code, "residual_c": model_residual, "gain": model_gain, "at_circuit_c": at_circuit,
             "parting_mv": parting})


def test_comparison_of_codes_residuals_and_gains():
    rows = [pair((1, 24, 1), 0.05, 86.0, (1, 24, 1), 0.04, 86.43, 0.04, None),
            pair((0, 3, 1), -0.10, 82.0, (0, 2, 1), 0.20, 82.0, -0.12, -0.4)]
    summary = model_check.compare(rows)
    assert summary["codes_equal"] == 1
    assert summary["codes_apart_worst_steps"] == 1
    assert summary["parting_worst_mv"] == pytest.approx(0.4)
    assert summary["residual_difference_worst_c"] == pytest.approx(0.3)
    assert summary["same_code_difference_worst_c"] == pytest.approx(0.02)
    assert summary["gain_error_worst_pct"] == pytest.approx(0.5)
    assert "at most 0.40 mV from its trip point" in model_check.summary_line(summary, 2, 1.02)


def test_model_at_the_circuit_code_and_where_they_parted():
    model = hm.SensorModel(synthetic(offset=0.0))
    theirs = model_check.predicted(model, np.array(1.0), (1, 4, 1))
    assert theirs["code"] == (1, 3, 1)
    assert theirs["residual_c"] == pytest.approx(-0.05)
    assert theirs["gain"] == pytest.approx(80.0)
    assert theirs["at_circuit_c"] == pytest.approx(1.0 - 4.5 * 0.3)
    # the searches part at magnitude 4 (half off), where the model's output is 80 * (1 - 1.2) mV
    assert theirs["parting_mv"] == pytest.approx(-16.0)
    assert model_check.predicted(model, np.array(1.0), (1, 3, 1))["parting_mv"] is None


def test_searches_that_part_at_the_sign():
    model = hm.SensorModel(synthetic(offset=0.0, comp_offset_mv=2.0))
    assert model_check.parting_mv(model, np.array(0.01), (1, 0, 1), (0, 0, 1)) == pytest.approx(80 * 0.01 - 2.0)


def test_comparison_of_nothing_or_a_garbled_code_fails():
    with pytest.raises(BenchError):
        model_check.compare([])
    with pytest.raises(BenchError):
        model_check.compare([pair((0, 32, 1), 0.0, 82.0, (0, 31, 1), 0.0, 82.0, 0.0, 0.1)])
