#!/usr/bin/env python3
"""Model bench: block runs that give the model its parameters, then the model against transistors on a 2 C step."""
import json
import math
import sys

import numpy as np

from deck import ROOT, BenchError, Corner, analysis_temperatures, run_deck
from measure import logic_level
from probes import InputOffset, check_heating, extraction_text, netlist_text, transducer_heater, wire_loads
import gain
import noise

sys.path.insert(0, str(ROOT / "model"))
import hunvelt_model as hm  # noqa: E402

HEATING_C = (1, 3, 5, 8)
AMBIENT_C = 5.0
STEP_C = 2.0
PLANT_C = 2.0

# comparator: one strobe a trial, the input from the core's output resistance
TRIP_LIMIT_V = 8e-3
TRIP_TRIALS = 10
STROBE_AT = 0.5e-6
DECISION_AT = 0.9e-6
CORE_OUTPUT_OHM = "300k"

NOISE_CHECK = (0.98, 1.02)
PARAMETERS = "model_parameters.json"
SPECTRUM = "model_noise_spectrum.txt"


# Every operating point of this circuit ends in gmin stepping, so the plain Newton attempt
# before it is skipped. The solutions are the same to the last printed digit.
DC_START = ".control\nset num_threads=1\noption noopiter"


PREFIX = "xcore"


def plant_lines(plants):
    """The deck's one reading of the kit's delvto, and each planted offset's lines by its label.

    Every plant starts from that reading, so it replaces the one before; it reads back as LABEL_N.
    """
    first = next(iter(plants.values()))
    return first.base_lines(PREFIX), {label: offset.plant_lines(PREFIX, label) for label, offset in plants.items()}


def plant_expect(plants):
    names = next(iter(plants.values())).base_expect(PREFIX)
    for label, offset in plants.items():
        names += offset.expect(PREFIX, label, base=False)
    return names


def check_plants(figures, plants, name):
    """Each planted state must read back its shift on every finger, or the alter missed."""
    for label, offset in plants.items():
        offset.check(figures, name, label)


def output_lines(label):
    return ["op", "let vv = v(vo) - v(vmid)", f'echo "{label} = $&vv"']


def dc_deck(corner, heaters, plants):
    """Heating, a planted offset and full scale of either sign at code 0, then the ambient pair."""
    base, plant = plant_lines(plants)
    lines = [gain.circuit(corner), DC_START] + base
    lines += [gain.set_code(0, 0, 0, corner.vdd)] + output_lines("heat_base")
    lines += ["let ee = v(xcore.ea)", 'echo "ea_base = $&ee"', "let ee = v(xcore.eb)", 'echo "eb_base = $&ee"']
    for side, path in heaters.items():
        for rise in HEATING_C:
            lines += [f"alter {path} = {rise}"] + output_lines(f"heat_{side}_{rise}")
            lines += [f"let ee = v(xcore.e{side})", f'echo "e{side}_{rise} = $&ee"']
        lines += [f"alter {path} = 0"]

    # a planted input offset against heating, for the holds below and for make model-vs-circuit
    for label, offset in plants.items():
        lines += plant[label]
        if offset.celsius:
            lines += output_lines(label)

    # full scale unheld, for a first guess at the step
    for sign in (0, 1):
        lines += [gain.set_code(sign, hm.MAGNITUDES - 1, 0, corner.vdd)] + output_lines(f"reach_{sign}")

    # the whole circuit at code 0 a few degrees either side of the corner, both transducers alike
    lines += [gain.set_code(0, 0, 0, corner.vdd)]
    for label, shift in (("cool", -AMBIENT_C), ("warm", AMBIENT_C)):
        lines += [f"option temp = {corner.temp + shift}"] + output_lines(f"ambient_{label}")
    return "\n".join(lines + [".endc"])


def dc_expect(plants):
    names = ["heat_base", "ea_base", "eb_base", "reach_0", "reach_1", "ambient_cool", "ambient_warm"]
    names += [label for label, offset in plants.items() if offset.celsius]
    for side in ("a", "b"):
        names += [f"heat_{side}_{rise}" for rise in HEATING_C] + [f"e{side}_{rise}" for rise in HEATING_C]
    return names + plant_expect(plants)


def check_temperatures(corner, name, count, ambient=True):
    """Every analysis ran at the corner's temperature, except the ambient pair at either side of it."""
    temps = analysis_temperatures((corner.dir / f"{name}.log").read_text())
    want = [corner.temp] * count + ([corner.temp - AMBIENT_C, corner.temp + AMBIENT_C] if ambient else [])
    if len(temps) != len(want) or any(abs(t - w) > 1e-6 for t, w in zip(temps, want)):
        raise BenchError(f"{name}: analyses ran at {sorted(set(temps))} C, not as planned")


def hold_plants(netlist, offset_c, step_c, plant_c_per_c):
    """The planted offset that holds each magnitude of either sign near mid, as (sign, magnitude) to InputOffset.

    Code +m raises the output by about m steps, so the input is lowered by as much,
    and by the die's own offset as well.
    """
    plants = {}
    for sign in (0, 1):
        for magnitude in range(hm.MAGNITUDES):
            steps = -magnitude if sign else magnitude
            plants[sign, magnitude] = InputOffset(netlist, -(offset_c + steps * step_c) / plant_c_per_c)
    return plants


def hold_labels(holds):
    return {f"hold_{sign}_{magnitude}": offset for (sign, magnitude), offset in holds.items()}


def levels_deck(corner, holds):
    """Output at every code with the half unit off and on, each magnitude under its own hold."""
    base, plant = plant_lines(hold_labels(holds))
    lines = [gain.circuit(corner), DC_START] + base
    for sign, magnitude in holds:
        lines += plant[f"hold_{sign}_{magnitude}"]
        for half, label in ((0, "level"), (1, "half")):
            lines += [gain.set_code(sign, magnitude, half, corner.vdd)] + output_lines(f"{label}_{sign}_{magnitude}")
    return "\n".join(lines + [".endc"])


def held_levels(corner, holds):
    """Output at every code under its hold, and the half unit's move, both in mV."""
    plants = hold_labels(holds)
    expect = [f"{label}_{s}_{m}" for label in ("level", "half") for s, m in holds] + plant_expect(plants)
    figures = run_deck(corner, "model_levels", levels_deck(corner, holds), expect, cells=())
    check_temperatures(corner, "model_levels", 2 * len(holds), ambient=False)
    check_plants(figures, plants, "model_levels")
    levels = [[1000 * figures[f"level_{s}_{m}"] for m in range(hm.MAGNITUDES)] for s in (0, 1)]
    half = [[1000 * (figures[f"half_{s}_{m}"] - figures[f"level_{s}_{m}"]) for m in range(hm.MAGNITUDES)]
            for s in (0, 1)]
    return levels, half


def comp_deck(corner):
    lines = [
        f"vsupply vdda 0 {corner.vdd}", f"vlogic vdig 0 {corner.vdig}",
        f"vmid_source vmid_s 0 {corner.vdd / 2}", "rmid vmid_s vmid 1k",
        "vdiff inp_s vmid_s dc 0", f"rsource inp_s inp {CORE_OUTPUT_OHM}", f"cw_inp inp 0 {wire_loads()['vo']}",
        "xbias vdda 0 vbp vbn vbd vdda hv_bias",
        f"vclock clk 0 pulse(0 {corner.vdig} {STROBE_AT} 1n 1n {STROBE_AT} {4 * STROBE_AT})",
        "rclock clk clk_in 1k",
        "xshift vdig vdda 0 clk_in strobe hv_lsup",
        "xcomp vdda 0 vbn strobe inp vmid out hv_comp",
        "xdown vdda vdig 0 out cmp hv_lsdn", "ccmp cmp 0 10f",
        ".control", "set num_threads=1", "save v(out)",
        f"let low = {-TRIP_LIMIT_V}", f"let high = {TRIP_LIMIT_V}",
        "let k = 0",
        f"while k < {TRIP_TRIALS + 2}",
        "  if k = 0", "    let trial = low", "  end",
        "  if k = 1", "    let trial = high", "  end",
        "  if k > 1", "    let trial = (low + high) / 2", "  end",
        "  alter vdiff dc = $&trial",
        f"  tran 2n {DECISION_AT + 0.05e-6}",
        f"  meas tran level find v(out) at={DECISION_AT}",
        '  echo "trial_$&k = $&trial"', '  echo "decision_$&k = $&level"',
        f"  if k > 1 & level > {corner.vdd / 2}", "    let high = trial", "  end",
        f"  if k > 1 & level < {corner.vdd / 2}", "    let low = trial", "  end",
        "  let k = k + 1",
        "end", ".endc"]
    return "\n".join(lines)


def trip_point(trials, low, high):
    """Trip point from (input difference, decision) pairs of a bisection that starts at both bounds."""
    if len(trials) < 3:
        raise BenchError(f"{len(trials)} comparator trials, need the two bounds and a bisection")
    (first, below), (second, above) = trials[:2]
    if not (math.isclose(first, low, abs_tol=1e-9) and math.isclose(second, high, abs_tol=1e-9)):
        raise BenchError(f"bounds tried at {first} and {second} V, not {low} and {high} V")
    if (below, above) != (0, 1):
        raise BenchError(f"decisions {below} and {above} at the bounds: the trip point is outside "
                         f"{low * 1000:.3g} to {high * 1000:.3g} mV")
    for volts, decision in trials[2:]:
        if not math.isclose(volts, (low + high) / 2, rel_tol=1e-6, abs_tol=1e-12):
            raise BenchError(f"trial at {volts} V is not the middle of {low} to {high} V")
        if decision:
            high = volts
        else:
            low = volts
    return (low + high) / 2


def step_deck(corner, code, heaters):
    lines = [gain.circuit(corner), DC_START,
             gain.set_code(*code, corner.vdd), "op", "let vv = v(vo) - v(vmid)", 'echo "step_base = $&vv"',
             "let ee = v(xcore.ea)", 'echo "ea_base = $&ee"', "let ee = v(xcore.eb)", 'echo "eb_base = $&ee"']
    for side, path in heaters.items():
        lines += [f"alter {path} = {STEP_C}", "op", "let vv = v(vo) - v(vmid)",
                  f'echo "step_{side} = $&vv"', f"let ee = v(xcore.e{side})", f'echo "e{side}_heated = $&ee"',
                  f"alter {path} = 0"]
    return "\n".join(lines + [".endc"])


def read_spectrum(path):
    """Frequency and power density columns that wrdata wrote."""
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        table = [(float(row[0]), float(row[1])) for row in rows]
    except (OSError, ValueError, IndexError) as error:
        raise BenchError(f"cannot read the noise spectrum {path}: {error}") from None
    if len(table) < 2:
        raise BenchError(f"{path} holds {len(table)} points")
    return [f for f, _ in table], [s for _, s in table]


def step_error_pct(model_mv, transistor_mv):
    """Worst relative error of the model's steps against the transistors'."""
    if len(model_mv) != len(transistor_mv) or not model_mv:
        raise BenchError("model and transistor steps do not pair up")
    errors = []
    for predicted, measured in zip(model_mv, transistor_mv):
        if not (math.isfinite(predicted) and math.isfinite(measured)) or measured == 0:
            raise BenchError(f"step of {measured} mV against a model of {predicted} mV")
        errors.append(100 * abs(predicted - measured) / abs(measured))
    return max(errors)


def block_runs(corner, netlist, heaters):
    """Every parameter of the model, from this corner's own runs."""
    plants = {label: InputOffset(netlist, celsius)
              for label, celsius in (("plant_up", PLANT_C), ("plant_down", -PLANT_C), ("plant_off", 0.0))}
    dc = run_deck(corner, "model_dc", dc_deck(corner, heaters, plants), dc_expect(plants), cells=())
    check_temperatures(corner, "model_dc", 1 + 2 * len(HEATING_C) + 2 + 2)
    check_plants(dc, plants, "model_dc")

    moves = {side: [1000 * (dc[f"e{side}_{rise}"] - dc[f"e{side}_base"]) for rise in HEATING_C]
             for side in heaters}
    for side in heaters:
        for rise, move in zip(HEATING_C, moves[side]):
            check_heating(move, rise)
    slope, curvature = hm.fit_transducer(HEATING_C * 2, moves["a"] + moves["b"])

    points = [(0, 0, 1000 * dc["heat_base"])]
    points += [(rise, 0, 1000 * dc[f"heat_a_{rise}"]) for rise in HEATING_C]
    points += [(0, rise, 1000 * dc[f"heat_b_{rise}"]) for rise in HEATING_C]
    law = hm.fit_law(points, curvature)
    gain_mean = (law["gain_a_mv_per_c"] + law["gain_b_mv_per_c"]) / 2
    scale = law["law_scale_c"]
    plant_c_per_c = plant_scale(1000 * dc["plant_up"], 1000 * dc["plant_down"], gain_mean, scale)

    # Each code is measured as it is used, with an input offset planted to null it. Unheld,
    # full scale puts the output 0.8 V from mid, where the output stage compresses.
    offset_c = hm.pair_input_c(1000 * dc["heat_base"], gain_mean, scale)
    step_c = 1000 * (dc["reach_0"] - dc["reach_1"]) / (2 * (hm.MAGNITUDES - 1)) / gain_mean
    holds = hold_plants(netlist, offset_c, step_c, plant_c_per_c)
    levels, half = held_levels(corner, holds)

    trials = comp_trials(corner)
    comp_offset_v = trip_point(trials, -TRIP_LIMIT_V, TRIP_LIMIT_V)

    parameters = {
        "gain_a_mv_per_c": law["gain_a_mv_per_c"], "gain_b_mv_per_c": law["gain_b_mv_per_c"],
        "curvature_per_c": curvature, "law_scale_c": scale,
        "ambient_mv_per_c": 1000 * (dc["ambient_warm"] - dc["ambient_cool"]) / (2 * AMBIENT_C),
        "comp_offset_mv": 1000 * comp_offset_v,
        "levels_mv": levels, "half_mv": half,
        "hold_c": [[plant_c_per_c * holds[s, m].celsius for m in range(hm.MAGNITUDES)] for s in (0, 1)],
    }
    extra = {"veb_slope_mv_per_c": slope, "law_fit_rms_mv": law["law_fit_rms_mv"],
             "plant_c_per_c": plant_c_per_c, "held_worst_mv": float(np.max(np.abs(levels)))}
    return parameters, extra


def plant_scale(up_mv, down_mv, gain, scale, planted_c=PLANT_C):
    """Heated C that one planted C stands for, from the outputs with +-planted_c on the input at code 0."""
    moved = hm.pair_input_c(up_mv, gain, scale) - hm.pair_input_c(down_mv, gain, scale)
    ratio = moved / (2 * planted_c)
    if not 0.5 < ratio < 2:
        raise BenchError(f"a planted offset of {planted_c:g} C moves the input by {ratio:.4g} "
                         "times as much as heating")
    return ratio


def comp_trials(corner):
    count = TRIP_TRIALS + 2
    expect = [f"{kind}_{k}" for k in range(count) for kind in ("trial", "decision")]
    figures = run_deck(corner, "model_comp", comp_deck(corner), expect, cells=())
    return [(figures[f"trial_{k}"], logic_level(figures[f"decision_{k}"], corner.vdd)) for k in range(count)]


def noise_run(corner, code=noise.MID_CODE):
    noise.check_resistor_noise(corner)
    onoise_v, devices, total = noise.afe_noise(corner, code, "model_noise", spectrum=SPECTRUM)
    negative_pct, worst = noise.negative_share(devices, total)
    if negative_pct > noise.NEGATIVE_LIMIT_PCT:
        raise BenchError(f"negative device noise takes {negative_pct:.3g} % of the total: {', '.join(worst[:4])}")
    frequency, psd = read_spectrum(corner.dir / SPECTRUM)
    return frequency, psd, onoise_v, negative_pct


def heaters_of(netlist):
    return {side: transducer_heater(netlist, "xcore", f"e{side}") for side in ("a", "b")}


def fit(corner, netlist):
    """The model of this corner from its block runs, with the parameters written beside them."""
    heaters = heaters_of(netlist)
    parameters, extra = block_runs(corner, netlist, heaters)
    frequency, psd, onoise_v, negative_pct = noise_run(corner)
    parameters.update(noise_frequency_hz=frequency, noise_psd_v2_per_hz=psd,
                      corner=corner.name, temp_c=corner.temp, run=str(corner.dir),
                      source="block runs with " + extraction_text(netlist))
    (corner.dir / PARAMETERS).write_text(json.dumps(parameters, indent=1) + "\n")
    extra.update(onoise_v=onoise_v, noise_negative_pct=negative_pct)
    return hm.SensorModel(parameters), extra


def main():
    corner = Corner()
    netlist = netlist_text(corner)
    heaters = heaters_of(netlist)
    model, extra = fit(corner, netlist)
    onoise_v = extra["onoise_v"]

    noise_ratio = model.noise_v_rms() / onoise_v
    if not NOISE_CHECK[0] < noise_ratio < NOISE_CHECK[1]:
        raise BenchError(f"the model's noise integral is {noise_ratio:.4f} of ngspice's own")

    # the model finds its own code, then the transistors take the same steps at it
    code = tuple(int(part) for part in model.calibrate())
    step = run_deck(corner, "model_step", step_deck(corner, code, heaters),
                    ["step_base", "step_a", "step_b", "ea_base", "eb_base", "ea_heated", "eb_heated"],
                    cells=())
    for side in ("a", "b"):
        check_heating(1000 * (step[f"e{side}_heated"] - step[f"e{side}_base"]), STEP_C)
    transistor = [1000 * (step["step_a"] - step["step_base"]), 1000 * (step["step_b"] - step["step_base"])]
    predicted = [float(model.step_mv(code, STEP_C)), float(model.step_mv(code, -STEP_C))]

    _, residuals = model.residual_sweep()
    figures = {
        "step_error_pct": step_error_pct(predicted, transistor),
        "linearity_pct": model.linearity_pct(code),
        "residual_worst_c": float(np.max(np.abs(residuals))),
        "residual_c": float(model.residual_c()),
        "cal_steps": float(model.steps(code)),
        "step_pos_model_mv": predicted[0], "step_pos_transistor_mv": transistor[0],
        "step_neg_model_mv": predicted[1], "step_neg_transistor_mv": transistor[1],
        "gain_a_mv_per_c": model.gain_a, "gain_b_mv_per_c": model.gain_b,
        "offset_untrimmed_c": model.offset_c,
        "ambient_mv_per_c": model.ambient, "ambient_c_per_c": model.ambient / model.gain,
        "veb_slope_mv_per_c": extra["veb_slope_mv_per_c"], "curvature_per_c": model.curvature,
        "law_scale_c": model.scale, "law_fit_rms_mv": extra["law_fit_rms_mv"],
        "dac_step_c": model.dac_step_c,
        "dnl_worst_steps": float(np.max(np.abs(model.dnl_steps()))),
        "half_steps_min": float(np.min(model.half_steps())),
        "half_steps_max": float(np.max(model.half_steps())),
        "comp_offset_mv": model.comp_offset_mv, "comp_offset_c": model.comp_offset_mv / model.gain,
        "noise_uv_rms": 1e6 * model.noise_v_rms(), "noise_c_rms": model.noise_c_rms(),
        "noise_negative_pct": extra["noise_negative_pct"], "plant_c_per_c": extra["plant_c_per_c"],
        "held_worst_mv": extra["held_worst_mv"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, hm.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
