#!/usr/bin/env python3
"""The model's calibration against the whole circuit's, with input offsets planted across the DAC range."""
import sys

from deck import BenchError, Corner
from held import sensitivity
from measure import signed_steps, steps_text
from probes import InputOffset, netlist_text
from searches import calibrate, power_up
import model as bench

hm = bench.hm

# near either end of the range, and between codes elsewhere
OFFSETS_C = (-8.0, -7.5, -6.3, -4.7, -3.1, -1.4, 0.6, 2.2, 3.9, 5.4, 7.5, 8.0)
RAMP = 1e-6
TABLE = "model_check.txt"


def circuit(corner, netlist, celsius, index):
    """Code, residual and gain of the whole circuit calibrated with this offset planted."""
    offset = InputOffset(netlist, celsius)
    run, codes = calibrate(corner, RAMP, f"check_calibrate_{index}", power_up(), offset=offset)
    sens, _ = sensitivity(corner, codes["se"], name=f"check_sens_{index}", offset=offset)
    return {"code": codes["se"], "residual_c": 1000 * run["se_residual_v"] / sens, "gain": sens}


def parting_mv(model, input_c, code, model_code):
    """The model's output at the first trial where its search leaves the circuit's, from its trip point."""
    if code == model_code:
        return None
    sign, magnitude, _ = code
    if sign != model_code[0]:
        trial = (0, 0, 0)
    else:
        bit = 1 << ((magnitude ^ model_code[1]).bit_length() - 1)
        trial = (sign, (magnitude & ~(2 * bit - 1)) | bit, 0)
    return float(model.output_mv(trial, offset_c=input_c)) - model.comp_offset_mv


def predicted(model, input_c, circuit_code):
    """The same from the model for an input offset in heated C, with its residual at the circuit's code."""
    code = tuple(int(part) for part in model.calibrate(input_c))
    return {"code": code, "residual_c": float(model.residual_c(input_c)),
            "gain": float(model.step_mv(code, 1.0, input_c)),
            "at_circuit_c": float(model.output_mv(circuit_code, offset_c=input_c)) / model.gain,
            "parting_mv": parting_mv(model, input_c, circuit_code, code)}


def compare(rows):
    """Summary of (circuit, model) pairs as circuit() and predicted() give them."""
    if not rows:
        raise BenchError("no planted offset was compared")
    apart = [abs(signed_steps(*mine["code"]) - signed_steps(*theirs["code"])) for mine, theirs in rows]
    parting = [abs(theirs["parting_mv"]) for _, theirs in rows if theirs["parting_mv"] is not None]
    return {
        "codes_equal": sum(1 for steps in apart if steps == 0),
        "codes_apart_worst_steps": max(apart),
        "parting_worst_mv": max(parting, default=0.0),
        "residual_difference_worst_c": max(abs(theirs["residual_c"] - mine["residual_c"]) for mine, theirs in rows),
        "same_code_difference_worst_c": max(abs(theirs["at_circuit_c"] - mine["residual_c"]) for mine, theirs in rows),
        "gain_error_worst_pct": max(100 * abs(theirs["gain"] / mine["gain"] - 1) for mine, theirs in rows),
    }


def line(celsius, input_c, mine, theirs):
    text = (f"planted {celsius:+5.2f} C (model input {input_c:+6.3f} C): "
            f"circuit {steps_text(mine['code']):>5} steps, residual {mine['residual_c']:+.4f} C, "
            f"gain {mine['gain']:.2f} mV/C; model {steps_text(theirs['code']):>5} steps, "
            f"residual {theirs['residual_c']:+.4f} C, gain {theirs['gain']:.2f} mV/C; "
            f"residual difference {theirs['residual_c'] - mine['residual_c']:+.4f} C")
    if theirs["parting_mv"] is None:
        return text + ", same code"
    return (text + f", CODES DIFFER: the model leaves {theirs['at_circuit_c']:+.4f} C at the circuit's code, "
            f"and its output was {theirs['parting_mv']:+.2f} mV from the trip point where they parted")


def summary_line(summary, count, scale):
    text = (f"summary: codes equal at {summary['codes_equal']} of {count} offsets, residuals at most "
            f"{summary['residual_difference_worst_c']:.4f} C apart "
            f"({summary['same_code_difference_worst_c']:.4f} C at the circuit's own code), gains at most "
            f"{summary['gain_error_worst_pct']:.3g} % apart, one planted C is {scale:.4f} heated C")
    if summary["codes_equal"] < count:
        text += (f"; where the codes differ (at most {summary['codes_apart_worst_steps']:g} steps), the model's "
                 f"output was at most {summary['parting_worst_mv']:.2f} mV from its trip point")
    return text


def main():
    corner = Corner()
    netlist = netlist_text(corner)
    model, extra = bench.fit(corner, netlist)
    scale = extra["plant_c_per_c"]

    rows = []
    lines = []
    for index, celsius in enumerate(OFFSETS_C):
        input_c = model.offset_c + scale * celsius
        mine = circuit(corner, netlist, celsius, index)
        theirs = predicted(model, input_c, mine["code"])
        rows.append((mine, theirs))
        lines.append(line(celsius, input_c, mine, theirs))
        print(lines[-1], flush=True)

    summary = compare(rows)
    lines.append(summary_line(summary, len(rows), scale))
    (corner.dir / TABLE).write_text("\n".join(lines) + "\n")
    for name, value in {"offsets": len(rows), "plant_c_per_c": scale, **summary}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, hm.ModelError) as error:
        print(f"model check failed: {error}", file=sys.stderr)
        sys.exit(1)
