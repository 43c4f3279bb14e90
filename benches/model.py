#!/usr/bin/env python3
"""Model bench: block runs that give the model its parameters, then the model against transistors on a 2 C step."""
import json
import math
import sys

import numpy as np

import hvbench as hb
import gain
import noise

sys.path.insert(0, str(hb.ROOT / "model"))
import hunvelt_model as hm  # noqa: E402

HEATING_C = (1, 3, 5, 8)
AMBIENT_C = 5.0
STEP_C = 2.0

# comparator: one strobe a trial, the input from the core's output resistance
TRIP_LIMIT_V = 8e-3
TRIP_TRIALS = 10
STROBE_AT = 0.5e-6
DECISION_AT = 0.9e-6
CORE_OUTPUT_OHM = "300k"

NOISE_CHECK = (0.98, 1.02)
PARAMETERS = "model_parameters.json"


# Every operating point of this circuit ends in gmin stepping, so the plain Newton attempt
# before it is skipped. The solutions are the same to the last printed digit.
DC_START = ".control\nset num_threads=1\noption noopiter"


def dc_deck(corner, heaters):
    """Output at every code with the half unit off and on, heating at code 0, then the ambient pair."""
    lines = [gain.CIRCUIT.format(vdd=corner.vdd, vmid=corner.vdd / 2), DC_START]
    for sign in (0, 1):
        for magnitude in range(hm.MAGNITUDES):
            for half, label in ((0, "level"), (1, "half")):
                lines += [gain.set_code(sign, magnitude, half, corner.vdd), "op", "let vv = v(vo) - v(vmid)",
                          f'echo "{label}_{sign}_{magnitude} = $&vv"']

    lines += [gain.set_code(0, 0, 0, corner.vdd), "op", "let vv = v(vo) - v(vmid)",
              'echo "heat_base = $&vv"', "let ee = v(xcore.ea)", 'echo "ea_base = $&ee"',
              "let ee = v(xcore.eb)", 'echo "eb_base = $&ee"']
    for side, path in heaters.items():
        for rise in HEATING_C:
            lines += [f"alter {path} = {rise}", "op", "let vv = v(vo) - v(vmid)",
                      f'echo "heat_{side}_{rise} = $&vv"', f"let ee = v(xcore.e{side})",
                      f'echo "e{side}_{rise} = $&ee"']
        lines += [f"alter {path} = 0"]

    # the whole circuit a few degrees either side of the corner, both transducers alike
    for label, shift in (("cool", -AMBIENT_C), ("warm", AMBIENT_C)):
        lines += [f"option temp = {corner.temp + shift}", "op", "let vv = v(vo) - v(vmid)",
                  f'echo "ambient_{label} = $&vv"']
    return "\n".join(lines + [".endc"])


def dc_expect():
    names = [f"{label}_{s}_{m}" for label in ("level", "half") for s in (0, 1) for m in range(hm.MAGNITUDES)]
    names += ["heat_base", "ea_base", "eb_base", "ambient_cool", "ambient_warm"]
    for side in ("a", "b"):
        names += [f"heat_{side}_{rise}" for rise in HEATING_C] + [f"e{side}_{rise}" for rise in HEATING_C]
    return names


def check_temperatures(corner, name, count):
    """Every analysis ran at the corner's temperature, except the last two at either side of it."""
    temps = hb.analysis_temperatures((corner.dir / f"{name}.log").read_text())
    want = [corner.temp] * count + [corner.temp - AMBIENT_C, corner.temp + AMBIENT_C]
    if len(temps) != len(want) or any(abs(t - w) > 1e-6 for t, w in zip(temps, want)):
        raise hb.BenchError(f"{name}: analyses ran at {sorted(set(temps))} C, not as planned")


def comp_deck(corner):
    lines = [
        f"vsupply vdda 0 {corner.vdd}", f"vlogic vdig 0 {corner.vdig}",
        f"vmid_source vmid_s 0 {corner.vdd / 2}", "rmid vmid_s vmid 1k",
        "vdiff inp_s vmid_s dc 0", f"rsource inp_s inp {CORE_OUTPUT_OHM}", "cw_inp inp 0 20f",
        "xbias vdda 0 vbp vbn vbd hv_bias",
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
        raise hb.BenchError(f"{len(trials)} comparator trials, need the two bounds and a bisection")
    (first, below), (second, above) = trials[:2]
    if not (math.isclose(first, low, abs_tol=1e-9) and math.isclose(second, high, abs_tol=1e-9)):
        raise hb.BenchError(f"bounds tried at {first} and {second} V, not {low} and {high} V")
    if (below, above) != (0, 1):
        raise hb.BenchError(f"decisions {below} and {above} at the bounds: the trip point is outside "
                            f"{low * 1000:.3g} to {high * 1000:.3g} mV")
    for volts, decision in trials[2:]:
        if not math.isclose(volts, (low + high) / 2, rel_tol=1e-6, abs_tol=1e-12):
            raise hb.BenchError(f"trial at {volts} V is not the middle of {low} to {high} V")
        if decision:
            high = volts
        else:
            low = volts
    return (low + high) / 2


def step_deck(corner, code, heaters):
    lines = [gain.CIRCUIT.format(vdd=corner.vdd, vmid=corner.vdd / 2), DC_START,
             gain.set_code(*code, corner.vdd), "op", "let vv = v(vo) - v(vmid)", 'echo "step_base = $&vv"',
             "let ee = v(xcore.ea)", 'echo "ea_base = $&ee"', "let ee = v(xcore.eb)", 'echo "eb_base = $&ee"']
    for side, path in heaters.items():
        lines += [f"alter {path} = {STEP_C}", "op", "let vv = v(vo) - v(vmid)",
                  f'echo "step_{side} = $&vv"', f"let ee = v(xcore.e{side})", f'echo "e{side}_heated = $&ee"',
                  f"alter {path} = 0"]
    return "\n".join(lines + [".endc"])


def noise_deck(corner, code):
    body = hb.afe_circuit(corner, *code, 1)
    body += """
.control
set num_threads=1
set sqrnoise
op
noise v(xafe.vo) vmid_source dec 20 1 10k 1
setplot noise1
wrdata model_noise_spectrum.txt onoise_spectrum
setplot noise2
let nn = sqrt(onoise_total)
echo "onoise_v = $&nn"
print all
.endc"""
    return body


def read_spectrum(path):
    """Frequency and power density columns that wrdata wrote."""
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        table = [(float(row[0]), float(row[1])) for row in rows]
    except (OSError, ValueError, IndexError) as error:
        raise hb.BenchError(f"cannot read the noise spectrum {path}: {error}") from None
    if len(table) < 2:
        raise hb.BenchError(f"{path} holds {len(table)} points")
    return [f for f, _ in table], [s for _, s in table]


def step_error_pct(model_mv, transistor_mv):
    """Worst relative error of the model's steps against the transistors'."""
    if len(model_mv) != len(transistor_mv) or not model_mv:
        raise hb.BenchError("model and transistor steps do not pair up")
    errors = []
    for predicted, measured in zip(model_mv, transistor_mv):
        if not (math.isfinite(predicted) and math.isfinite(measured)) or measured == 0:
            raise hb.BenchError(f"step of {measured} mV against a model of {predicted} mV")
        errors.append(100 * abs(predicted - measured) / abs(measured))
    return max(errors)


def block_runs(corner, heaters):
    """Every parameter of the model, from this corner's own runs."""
    expect = dc_expect()
    dc = hb.run_deck(corner, "model_dc", dc_deck(corner, heaters), expect, cells=())
    check_temperatures(corner, "model_dc", 4 * hm.MAGNITUDES + 1 + 2 * len(HEATING_C))

    moves = {side: [1000 * (dc[f"e{side}_{rise}"] - dc[f"e{side}_base"]) for rise in HEATING_C]
             for side in heaters}
    for side in heaters:
        for rise, move in zip(HEATING_C, moves[side]):
            hb.check_heating(move, rise)
    slope, curvature = hm.fit_transducer(HEATING_C * 2, moves["a"] + moves["b"])

    points = [(0, 0, 1000 * dc["heat_base"])]
    points += [(rise, 0, 1000 * dc[f"heat_a_{rise}"]) for rise in HEATING_C]
    points += [(0, rise, 1000 * dc[f"heat_b_{rise}"]) for rise in HEATING_C]
    law = hm.fit_law(points, curvature)

    trials = comp_trials(corner)
    comp_offset_v = trip_point(trials, -TRIP_LIMIT_V, TRIP_LIMIT_V)

    parameters = {
        "gain_a_mv_per_c": law["gain_a_mv_per_c"], "gain_b_mv_per_c": law["gain_b_mv_per_c"],
        "curvature_per_c": curvature, "law_scale_c": law["law_scale_c"],
        "ambient_mv_per_c": 1000 * (dc["ambient_warm"] - dc["ambient_cool"]) / (2 * AMBIENT_C),
        "comp_offset_mv": 1000 * comp_offset_v,
        "levels_mv": [[1000 * dc[f"level_{s}_{m}"] for m in range(hm.MAGNITUDES)] for s in (0, 1)],
        "half_mv": [[1000 * (dc[f"half_{s}_{m}"] - dc[f"level_{s}_{m}"]) for m in range(hm.MAGNITUDES)]
                    for s in (0, 1)],
    }
    extra = {"veb_slope_mv_per_c": slope, "law_fit_rms_mv": law["law_fit_rms_mv"]}
    return parameters, extra


def comp_trials(corner):
    count = TRIP_TRIALS + 2
    expect = [f"{kind}_{k}" for k in range(count) for kind in ("trial", "decision")]
    figures = hb.run_deck(corner, "model_comp", comp_deck(corner), expect, cells=())
    return [(figures[f"trial_{k}"], hb.logic_level(figures[f"decision_{k}"], corner.vdd)) for k in range(count)]


def noise_run(corner, code=noise.MID_CODE):
    ratio = noise.resistor_check(corner)
    if not 0.8 < ratio < 1.25:
        raise hb.BenchError(f"res_high_po makes {ratio:.2f} of its 4kTR noise in .noise")
    figures = hb.run_deck(corner, "model_noise", noise_deck(corner, code), ["onoise_v"])
    devices, total = noise.device_noise((corner.dir / "model_noise.log").read_text())
    negative_pct, worst = noise.negative_share(devices, total)
    if negative_pct > noise.NEGATIVE_LIMIT_PCT:
        raise hb.BenchError(f"negative device noise takes {negative_pct:.3g} % of the total: {', '.join(worst[:4])}")
    frequency, psd = read_spectrum(corner.dir / "model_noise_spectrum.txt")
    return frequency, psd, figures["onoise_v"], negative_pct


def main():
    corner = hb.Corner()
    netlist = hb.netlist_text(corner)
    heaters = {side: hb.transducer_heater(netlist, "xcore", f"e{side}") for side in ("a", "b")}
    drawn = heaters["a"] != hb.heater("xcore.xqa")

    parameters, extra = block_runs(corner, heaters)
    frequency, psd, onoise_v, negative_pct = noise_run(corner)
    parameters.update(noise_frequency_hz=frequency, noise_psd_v2_per_hz=psd,
                      corner=corner.name, temp_c=corner.temp, run=str(corner.dir),
                      source="block runs on the " + ("extracted hv_core" if drawn else "hv_core schematic"))
    (corner.dir / PARAMETERS).write_text(json.dumps(parameters, indent=1) + "\n")
    model = hm.SensorModel(parameters)

    noise_ratio = model.noise_v_rms() / onoise_v
    if not NOISE_CHECK[0] < noise_ratio < NOISE_CHECK[1]:
        raise hb.BenchError(f"the model's noise integral is {noise_ratio:.4f} of ngspice's own")

    # the model finds its own code, then the transistors take the same steps at it
    code = tuple(int(part) for part in model.calibrate())
    step = hb.run_deck(corner, "model_step", step_deck(corner, code, heaters),
                       ["step_base", "step_a", "step_b", "ea_base", "eb_base", "ea_heated", "eb_heated"],
                       cells=())
    for side in ("a", "b"):
        hb.check_heating(1000 * (step[f"e{side}_heated"] - step[f"e{side}_base"]), STEP_C)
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
        "noise_negative_pct": negative_pct,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (hb.BenchError, hm.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
