#!/usr/bin/env python3
"""Records of the model too long for CI: transfer over +-8 C, residual over a dense offset sweep, noise spectrum."""
import argparse
import pathlib
import sys

import numpy as np

import hunvelt_model as hm

TRANSFER_SPAN_C = 8.0
LINEARITY_SPAN_C = 3.0
OFFSET_SPAN_C = 8.5
OFFSETS = 2001

# the specification's limits that these records can miss
RESIDUAL_LIMIT_C = 0.3
SPEC_RANGE_C = 8.0
LINEARITY_LIMIT_PCT = 3.0
NOISE_LIMIT_C = 0.02


def write_csv(path, header, columns, origin):
    table = np.column_stack(columns)
    np.savetxt(path, table, delimiter=",", header=f"{origin}\n{header}", comments="# ", fmt="%.9g")


def transfer(model, code, origin, folder):
    delta_t = np.round(np.linspace(-TRANSFER_SPAN_C, TRANSFER_SPAN_C, 1601), 6)
    output = model.heated_mv(code, delta_t)
    slope, intercept = np.polyfit(delta_t, output, 1)
    deviation = output - (slope * delta_t + intercept)
    write_csv(folder / "transfer.csv", "delta_t_c,output_mv,line_mv,deviation_mv",
              [delta_t, output, slope * delta_t + intercept, deviation], origin)
    inner = np.abs(delta_t) <= LINEARITY_SPAN_C
    return {"slope": slope,
            "linearity_8": hm.line_deviation_pct(delta_t, output),
            "linearity_3": hm.line_deviation_pct(delta_t[inner], output[inner])}


def residuals(model, origin, folder):
    offsets = np.linspace(-OFFSET_SPAN_C, OFFSET_SPAN_C, OFFSETS)
    code = model.calibrate(offsets)
    residual = model.residual_c(offsets)
    write_csv(folder / "residual.csv", "offset_c,sign,magnitude,half,correction_steps,residual_c",
              [offsets, *code, model.steps(code), residual], origin)
    inside = np.abs(offsets) <= SPEC_RANGE_C + 1e-9
    worst = int(np.argmax(np.abs(residual)))
    worst_inside = int(np.flatnonzero(inside)[np.argmax(np.abs(residual[inside]))])
    over = np.abs(residual) > RESIDUAL_LIMIT_C
    return {"worst": abs(residual[worst]), "worst_at": offsets[worst],
            "worst_inside": abs(residual[worst_inside]), "worst_inside_at": offsets[worst_inside],
            "over": int(np.sum(over)), "over_inside": int(np.sum(over & inside))}


def spectrum(model, origin, folder):
    p = model.parameters
    frequency, psd = p["noise_frequency_hz"], p["noise_psd_v2_per_hz"]
    low, high = hm.NOISE_BAND_HZ
    cumulative = [0.0] + [1000 * np.sqrt(hm.integrated_power(frequency, psd, low, f)) / model.gain
                          for f in frequency[1:]]
    write_csv(folder / "noise_spectrum.csv",
              "frequency_hz,output_v2_per_hz,input_c_per_rthz,cumulative_c_rms",
              [frequency, psd, 1000 * np.sqrt(psd) / model.gain, cumulative], origin)
    return {"c_rms": model.noise_c_rms(), "uv_rms": 1e6 * model.noise_v_rms()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="model_parameters.json from a run of the model bench")
    parser.add_argument("folder", help="where the records go")
    parser.add_argument("--tree", help="file whose first line is the commit, then the changed files")
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    parameters = hm.load_parameters(args.parameters)
    model = hm.SensorModel(parameters)
    corner = parameters.get("corner", "?")
    origin = (f"model, corner {corner}, parameters from {parameters.get('source', 'block runs')} "
              f"in {args.parameters}")
    code = model.calibrate()
    steps = float(model.steps(code))
    tree = "not recorded"
    if args.tree:
        try:
            commit, *changes = pathlib.Path(args.tree).read_text().splitlines()
        except (OSError, ValueError):
            raise hm.ModelError(f"cannot read the tree state {args.tree}") from None
        tree = commit + (f" with {len(changes)} changed files" if changes else ", clean")

    line = transfer(model, code, origin, folder)
    sweep = residuals(model, origin, folder)
    noise = spectrum(model, origin, folder)

    misses = []
    if sweep["over_inside"]:
        misses.append(f"{sweep['over_inside']} offsets within +-{SPEC_RANGE_C:g} C leave more than "
                      f"{RESIDUAL_LIMIT_C} C of residual")
    if corner == "tt" and noise["c_rms"] > NOISE_LIMIT_C:
        misses.append(f"noise {noise['c_rms']:.4g} C rms is over {NOISE_LIMIT_C} C rms")
    stretch = line["linearity_3"] <= LINEARITY_LIMIT_PCT

    lines = [
        f"Hunvelt model records, corner {corner} ({parameters.get('temp_c', '?')} C)",
        f"parameters: {args.parameters}, {parameters.get('source', 'source not recorded')}, tree {tree}",
        f"calibrated code: {steps:+.1f} steps, residual at the corner's own offset "
        f"({model.offset_c:+.4f} C): {float(model.residual_c()):+.4f} C",
        f"transfer over +-{TRANSFER_SPAN_C:g} C at that code: {line['slope']:.4g} mV/C best fit, "
        f"worst deviation {line['linearity_8']:.4g} % of the swing "
        f"(+-{LINEARITY_SPAN_C:g} C: {line['linearity_3']:.4g} %, stretch limit {LINEARITY_LIMIT_PCT:g} %, "
        f"{'met' if stretch else 'missed'})",
        f"residual over {OFFSETS} offsets from {-OFFSET_SPAN_C:g} to +{OFFSET_SPAN_C:g} C: worst "
        f"{sweep['worst']:.4f} C at {sweep['worst_at']:+.3f} C, within +-{SPEC_RANGE_C:g} C worst "
        f"{sweep['worst_inside']:.4f} C at {sweep['worst_inside_at']:+.3f} C",
        f"offsets leaving more than {RESIDUAL_LIMIT_C} C: {sweep['over']} of {OFFSETS} "
        f"({sweep['over_inside']} within +-{SPEC_RANGE_C:g} C)",
        f"noise from {hm.NOISE_BAND_HZ[0]:g} Hz to {hm.NOISE_BAND_HZ[1]:g} Hz: {noise['c_rms']:.4g} C rms "
        f"({noise['uv_rms']:.4g} uV rms at the core output)",
        f"DAC step {model.dac_step_c:.4f} C, half unit {np.min(model.half_steps()):.3f} to "
        f"{np.max(model.half_steps()):.3f} steps, comparator offset {model.comp_offset_mv:+.4f} mV",
        "result: " + ("; ".join(misses) if misses else "every record within the specification's limits"),
    ]
    text = "\n".join(lines) + "\n"
    (folder / "summary.txt").write_text(text)
    print(text, end="")
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except hm.ModelError as error:
        print(f"model records failed: {error}", file=sys.stderr)
        sys.exit(1)
