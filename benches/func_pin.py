#!/usr/bin/env python3
"""2 C step read at the output pin in a transient, 2 us after the output switch closes, with the SAR held at the null code."""
import pathlib
import re
import sys

from circuits import AFE_OF_HUNVELT, CODE_PINS, pin_prints, read_code
from deck import BenchError, Corner, run_deck
from held import CORE, HEATED, held_cells, held_circuit, held_levels
from measure import sar_code, steps_text
from probes import check_heating, core_node, netlist_text, transducer_heater
from searches import core_expression

STEP_C = 2.0
ENABLE = 0.5e-6
READ_AFTER = 2e-6

# The pin starts discharged, as at power-up, where it has floated behind the open switch
# since the supplies came up. Both runs start there, so the step holds the switch's settling.
PIN_START = 0.0

# done and connect rise together at the end of a power-up search
ENABLES = ("sar_done", "sar_connect")


def converged(corner, name):
    log = (corner.dir / f"{name}.log").read_text()
    if re.search(r"transient op|no convergence|gmin stepping failed|source stepping failed", log, re.I):
        raise BenchError(f"{name}: an operating point did not converge on its own (see {name}.log)")


def search_lines(corner):
    """.control lines that run the single-ended search on held codes, as the SAR would, and leave
    the code with its half step applied. Each trial prints its magnitude and the comparator's input."""
    core = core_expression(False, AFE_OF_HUNVELT)
    high = corner.vdig
    lines = ["let sign = 0", "let magnitude = 0", "op", f"let input_0 = {core}",
             "if input_0 > 0", "let sign = 1", "end", f"let sign_level = sign * {high}",
             "alter v.xdut.vheld_sar_code5 dc = $&sign_level",
             'echo "trial_0 = 0"', 'echo "input_0 = $&input_0"']
    for index, bit in enumerate((4, 3, 2, 1, 0), 1):
        lines += [f"alter v.xdut.vheld_sar_code{bit} dc = {high}", "op", f"let input_{index} = {core}",
                  f"let trial_{index} = magnitude + {1 << bit}",
                  f'echo "trial_{index} = $&trial_{index}"', f'echo "input_{index} = $&input_{index}"',
                  "let decision = 0", f"if input_{index} > 0", "let decision = 1", "end",
                  "if decision = sign", f"let magnitude = trial_{index}", "else",
                  f"alter v.xdut.vheld_sar_code{bit} dc = 0", "end"]
    lines += ['echo "searched_sign = $&sign"', 'echo "searched_magnitude = $&magnitude"',
              f"alter v.xdut.vheld_sar_half dc = {high}"]
    return lines, [f"{kind}_{index}" for index in range(6) for kind in ("trial", "input")] + \
        ["searched_sign", "searched_magnitude"]


def searched_code(figures, name):
    """The search's code, checked against the same search run here on its printed inputs."""
    trials = iter(range(6))

    def decide(sign, magnitude):
        index = next(trials)
        if figures[f"trial_{index}"] != magnitude:
            raise BenchError(f"{name}: trial {index} was magnitude {figures[f'trial_{index}']:g}, not {magnitude}")
        return int(figures[f"input_{index}"] > 0)

    sign, magnitude = sar_code(decide)
    if (figures["searched_sign"], figures["searched_magnitude"]) != (sign, magnitude):
        raise BenchError(f"{name}: the deck's search ended at {figures['searched_sign']:g}, "
                            f"{figures['searched_magnitude']:g}, not {sign}, {magnitude}")
    return sign, magnitude, 1


def switched_cells(corner):
    """The held circuit with done and connect rising at ENABLE instead of held."""
    cells = held_cells(corner)
    held = pathlib.Path(cells[-1])
    text = held.read_text()
    rise = f"pwl(0 0 {ENABLE:.9g} 0 {ENABLE + 1e-9:.9g} {corner.vdig})"
    for net in ENABLES:
        line = f"vheld_{net} {net} vss 0"
        if held.name != "hunvelt_held.spice" or text.count(line) != 1:
            raise BenchError(f"no single {line!r} in {held}")
        text = text.replace(line, f"vheld_{net} {net} vss {rise}")
    copy = corner.dir / "hunvelt_switched.spice"
    copy.write_text(text)
    return cells[:-1] + [str(copy)]


def pin_step(corner):
    """The search, then vout and the heated emitter at the read, without heating and with xqa
    STEP_C hotter, in one session. Returns the code and the figures."""
    name = "func_pin_step"
    netlist = netlist_text(corner)
    heater = transducer_heater(netlist, CORE, HEATED[0])
    emitter = f"v({core_node(netlist, CORE, HEATED[0])})"
    read = ENABLE + READ_AFTER
    levels = held_levels((0, 0, 0), False, corner.vdig)
    lines = [f".ic v(vout)={PIN_START}", ".control", "set num_threads=1"]
    lines += [f"alter v.xdut.vheld_{net} dc = {level}" for net, level in levels.items() if net not in ENABLES]
    search, expect = search_lines(corner)
    lines += search
    lines += [f"save v(vout) {emitter} " + " ".join(f"v({pin})" for pin in CODE_PINS)]
    for state, dtemp in (("base", 0.0), ("heated", STEP_C)):
        lines += [f"alter {heater} = {dtemp}", f"tran 5n {read + 0.1e-6:.9g}",
                  f"meas tran {state}_start find v(vout) at={ENABLE:.9g}",
                  f"meas tran {state}_v find v(vout) at={read:.9g}",
                  f"meas tran {state}_emitter find {emitter} at={read:.9g}"]
        lines += [f'echo "{state}_{figure} = $&{state}_{figure}"' for figure in ("start", "v", "emitter")]
        expect += [f"{state}_{figure}" for figure in ("start", "v", "emitter")]
        lines += pin_prints(read, f"_{state}")
        expect += [pin + f"_{state}" for pin in CODE_PINS]
    body = held_circuit(corner) + "\n" + "\n".join(lines + [".endc"])
    figures = run_deck(corner, name, body, expect, cells=switched_cells(corner))
    converged(corner, name)
    code = searched_code(figures, name)
    for state in ("base", "heated"):
        applied = read_code(figures, corner.vdig, f"_{state}")
        if applied != code + (1,):
            raise BenchError(f"{name}: the pins read {applied}, not {code} with done, in the {state} run")
        if abs(figures[f"{state}_start"] - PIN_START) > 0.05:
            raise BenchError(f"{name}: the pin was at {figures[f'{state}_start']:.4g} V when the switch closed")
    check_heating(1000 * (figures["heated_emitter"] - figures["base_emitter"]), STEP_C)
    return code, figures


def main():
    corner = Corner()
    code, figures = pin_step(corner)
    step = 1000 * (figures["heated_v"] - figures["base_v"]) / STEP_C
    print(f"null_steps = {steps_text(code)}")
    print(f"pin_base_mv = {1000 * figures['base_v']:.5g}")
    print(f"pin_heated_mv = {1000 * figures['heated_v']:.5g}")
    print(f"step_mv_per_c = {step:.5g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"func bench failed: {error}", file=sys.stderr)
        sys.exit(1)
