"""The circuit at held codes, with its sensitivities, planted offsets and carry residuals."""
import re

from circuits import (AFE_OF_HUNVELT, CODE_PINS, CORE_OF_HUNVELT, OUTPUT_LOAD, STD_CELLS, afe_circuit,
                      hunvelt_instance, read_code)
from deck import CELLS, BenchError, run_deck, run_here
from measure import logic_level, steps_text
from probes import InputOffset, afe_cells, check_heating, core_node, netlist_text, transducer_heater
from searches import calibrate, core_expression, output_expression, power_up


# emitter of the transducer that each pair heats, xqa or xqc
HEATED = {0: "ea", 1: "ec"}


def sensitivity(corner, code, temp=None, name="sens", step=1.0, offset=None, fd=False, pair=0):
    """Output step for heating the pair's first transducer at a code held from pins, mV/C, from two operating points.

    The output is vout, or vout - voutn with fd. Returns the sensitivity and the output
    before heating.
    """
    sign, magnitude, half = code
    emitter = HEATED[pair]
    netlist = netlist_text(corner)
    heater_path = transducer_heater(netlist, "xafe.xcore", emitter)
    node = core_node(netlist, "xafe.xcore", emitter)
    setup = "\n".join(["set num_threads=1"] + (offset.lines("xafe.xcore") if offset else []))
    output = "v(vout) - v(voutn)" if fd else "v(vout)"
    body = afe_circuit(corner, sign, magnitude, half, 1, fd=int(fd), pair=pair)
    body += f"""
.control
{setup}
op
let v0 = {output}
let e0 = v({node})
echo "vout_base = $&v0"
echo "ea_base = $&e0"
alter {heater_path} = {step}
op
let v1 = {output}
let e1 = v({node})
echo "vout_heated = $&v1"
echo "ea_heated = $&e1"
.endc"""
    expect = ["vout_base", "vout_heated", "ea_base", "ea_heated"]
    figures = run_here(corner, temp, name, body, expect + (offset.expect("xafe.xcore") if offset else []),
                       cells=afe_cells(corner))
    if offset:
        offset.check(figures, name)
    check_heating(1000 * (figures["ea_heated"] - figures["ea_base"]), step)
    sens = 1000 * (figures["vout_heated"] - figures["vout_base"]) / step
    if sens <= 0:
        raise BenchError(f"sensitivity {sens} mV/C has the wrong sign")
    return sens, figures["vout_base"]


HOLD_AGREEMENT_MV = 2.0
CORE = CORE_OF_HUNVELT
SAR_OUTPUTS = ("sar_code5", "sar_code4", "sar_code3", "sar_code2", "sar_code1", "sar_code0",
               "sar_half", "sar_strobe", "sar_done", "sar_fd_sel", "sar_pair_sel", "sar_ena_sel", "sar_connect")


def held_cells(corner):
    """hunvelt with the SAR and its bridges taken out and a source on each of its outputs.

    Every element but the XSPICE ones stays in its place, so a mismatch sample draws the
    devices that it calibrated, and with no co-simulator a session may run one operating
    point after another. The sources are vheld_<net>, set by alter.
    """
    statements = []
    dropped = False
    for line in (CELLS / "hunvelt.spice").read_text().splitlines():
        word = line.strip().lower()
        if word.startswith("+") and dropped:
            continue
        dropped = bool(re.match(r"a\w*\s", word)) or word.startswith(".model hv_sar")
        if not dropped:
            statements.append(line)
    text = "\n".join(statements) + "\n"
    anchor = "* drivers into hv_afe"
    if text.count(anchor) != 1 or "d_cosim" in text or re.search(r"^a\w*\s", text, re.M | re.I):
        raise BenchError("hunvelt.spice no longer has the SAR where the held deck expects it")
    sources = "\n".join(f"vheld_{net} {net} vss 0" for net in SAR_OUTPUTS)
    text = text.replace(anchor, f"* the SAR's outputs held\n{sources}\n\n{anchor}")
    copy = corner.dir / "hunvelt_held.spice"
    copy.write_text(text)
    return afe_cells(corner) + [str(STD_CELLS), str(copy)]


def held_circuit(corner, load=OUTPUT_LOAD):
    """hunvelt's pins at DC: supplies final, reset released, clock low and no request."""
    pins = {"clk": 0, "rst_n": 1, "cal_req": 0, "trim_load": 0, "trim_half": 0, "fd": 0, "pair": 0, "ena": 1}
    pins.update({f"trim_code{bit}": 0 for bit in range(6)})
    lines = [f"vsupply vdda 0 {corner.vdd}", f"vlogic vdig 0 {corner.vdig}",
             f"vmid_source vmid_s 0 {corner.vdd / 2}", "rmid vmid_s vmid 1k"]
    lines += [f"v{pin} {pin} 0 {corner.vdig * level}" for pin, level in pins.items()]
    return "\n".join(lines + hunvelt_instance(load))


def held_levels(code, fd, supply, pair=0):
    """The SAR's outputs as they stand once a search has ended at this code."""
    sign, magnitude, half = code
    bits = {"sar_code5": sign, "sar_half": half, "sar_strobe": 0, "sar_done": 1, "sar_fd_sel": int(fd),
            "sar_pair_sel": pair, "sar_ena_sel": 1, "sar_connect": 1}
    bits.update({f"sar_code{bit}": (magnitude >> bit) & 1 for bit in range(5)})
    return {net: supply * bits[net] for net in SAR_OUTPUTS}


def held_points(corner, points, name, temp=None, offset=None, heat=True):
    """The whole circuit at each held code, in operating points of one session.

    points maps a label to (code, fd, pair). Each label prints its output (vout - vmid,
    or vout - voutn with fd) as {label}_base_v, the comparator's input as {label}_core_v,
    the heated transducer's emitter, the code pins and both selects, and with heat the same
    with that transducer (xqa, or xqc on pair 1) 1 C hotter as {label}_heated_v.
    """
    netlist = netlist_text(corner)
    heaters = {pair: transducer_heater(netlist, CORE, emitter) for pair, emitter in HEATED.items()}
    lines = [".control", "set num_threads=1", *(offset.lines(CORE) if offset else [])]
    expect = offset.expect(CORE) if offset else []
    for label, (code, fd, pair) in points.items():
        lines += [f"alter v.xdut.vheld_{net} dc = {level}"
                  for net, level in held_levels(code, fd, corner.vdig, pair).items()]
        states = [("base", 0.0)] + ([("heated", 1.0)] if heat else [])
        for state, dtemp in states:
            lines += [f"alter {heaters[pair]} = {dtemp}", "op",
                      f"let {label}_{state}_v = {output_expression(fd)}",
                      f'echo "{label}_{state}_v = $&{label}_{state}_v"',
                      f"let {label}_{state}_emitter = v({core_node(netlist, CORE, HEATED[pair])})",
                      f'echo "{label}_{state}_emitter = $&{label}_{state}_emitter"']
            expect += [f"{label}_{state}_v", f"{label}_{state}_emitter"]
            if state == "base":
                lines += [f"let {label}_core_v = {core_expression(fd, AFE_OF_HUNVELT)}",
                          f'echo "{label}_core_v = $&{label}_core_v"']
                expect.append(f"{label}_core_v")
        for pin in CODE_PINS + ("xdut.fd_mode", "xdut.pair_mode"):
            figure = f"{pin.split('.')[-1]}_{label}"
            lines += [f"let {figure} = v({pin})", f'echo "{figure} = $&{figure}"']
            expect.append(figure)
        lines += [f"alter {heaters[pair]} = 0"]
    body = held_circuit(corner) + "\n" + "\n".join(lines + [".endc"])
    figures = run_here(corner, temp, name, body, expect, cells=held_cells(corner))
    log = (corner.dir / f"{name}.log").read_text()
    if re.search(r"transient op|no convergence|gmin stepping failed|source stepping failed", log, re.I):
        raise BenchError(f"{name}: an operating point did not converge on its own (see {name}.log)")
    if offset:
        offset.check(figures, name)
    for label, (code, fd, pair) in points.items():
        applied = read_code(figures, corner.vdig, f"_{label}")
        if applied != tuple(code) + (1,):
            raise BenchError(f"{name}: the pins read {applied}, not {code} with done")
        for select, want in (("fd_mode", int(fd)), ("pair_mode", pair)):
            if logic_level(figures[f"{select}_{label}"], corner.vdig) != want:
                raise BenchError(f"{name}: {select} is not {want} at {label}")
    return figures


def held_sensitivities(corner, points, name, calibrated=None, temp=None, offset=None):
    """Output step for the heated transducer 1 C hotter at each held code, in mV/C, and the held output in volts.

    Returns a dict of label to (sensitivity, output). Where calibrated gives the output
    that the calibration left at a label's code, the held output must agree with it,
    because a deck that drew other devices would convert with another sample's gain.
    """
    figures = held_points(corner, points, name, temp=temp, offset=offset)
    results = {}
    for label in points:
        check_heating(1000 * (figures[f"{label}_heated_emitter"] - figures[f"{label}_base_emitter"]), 1.0)
        sens = 1000 * (figures[f"{label}_heated_v"] - figures[f"{label}_base_v"])
        if sens <= 0:
            raise BenchError(f"{name}: sensitivity {sens:.4g} mV/C at {label} has the wrong sign")
        held_v = figures[f"{label}_base_v"]
        if calibrated and calibrated.get(label) is not None:
            apart = 1000 * abs(held_v - calibrated[label])
            if apart > HOLD_AGREEMENT_MV:
                raise BenchError(f"{name}: held output {1000 * held_v:.4g} mV at {label} is {apart:.3g} mV "
                                 f"from the calibrated {1000 * calibrated[label]:.4g} mV")
        results[label] = (sens, held_v)
    return results


def held_inputs(corner, name, cases):
    """The comparator's input at held codes, each with its own planted offset, in one session.

    cases maps a label to (code, fd, plant in C); pair 0. Every case plants afresh from the
    kit's delvto, 0 C included, and the input is returned in volts per label.
    """
    netlist = netlist_text(corner)
    lines = [".control", "set num_threads=1"]
    expect = []
    offsets = {label: InputOffset(netlist, plant) for label, (_, _, plant) in cases.items()}
    for index, (label, (code, fd, _)) in enumerate(cases.items()):
        if index == 0:
            lines += offsets[label].base_lines(CORE)
            expect += offsets[label].base_expect(CORE)
        lines += offsets[label].plant_lines(CORE, f"plant_{label}")
        expect += offsets[label].expect(CORE, f"plant_{label}", base=False)
        lines += [f"alter v.xdut.vheld_{net} dc = {level}" for net, level in held_levels(code, fd, corner.vdig).items()]
        lines += ["op", f"let {label}_v = {core_expression(fd, AFE_OF_HUNVELT)}", f'echo "{label}_v = $&{label}_v"']
        expect.append(f"{label}_v")
    body = held_circuit(corner) + "\n" + "\n".join(lines + [".endc"])
    figures = run_deck(corner, name, body, expect, cells=held_cells(corner))
    for label, offset in offsets.items():
        offset.check(figures, name, f"plant_{label}")
    return {label: figures[f"{label}_v"] for label in cases}


# the first trial's code, which moves the input by 16 steps toward negative values
FIRST_TRIAL = (1, 16, 0)
SLOPE_PLANT_C = 1.0


def carry_plants(corner, name, targets):
    """Input offsets (C) that make the input at code 0 read each target, in steps of each mode.

    The input clips well inside the DAC's range, so an offset is read as the held code
    nearest the target that leaves the input small, plus that input in steps. A first
    deck gives the step and the slope of a 1 C plant at code 0, a second reads each first
    guess at its code and a third the corrected plant. Returns {mode: {target: plant}},
    {mode: {target: steps read}} and each mode's step in volts.
    """
    modes = {"se": False, "fd": True}
    first = held_inputs(corner, f"{name}_slope",
                        {f"{mode}_{label}": (code, fd, plant) for mode, fd in modes.items()
                         for label, code, plant in (("zero", (0, 0, 0), 0.0), ("trial", FIRST_TRIAL, 0.0),
                                                    ("slope", (0, 0, 0), SLOPE_PLANT_C))})
    steps, slopes, plants = {}, {}, {}
    for mode in modes:
        zero = first[f"{mode}_zero"]
        steps[mode] = (zero - first[f"{mode}_trial"]) / 16
        slopes[mode] = (first[f"{mode}_slope"] - zero) / SLOPE_PLANT_C
        if not (steps[mode] > 0 and abs(slopes[mode]) > 0):
            raise BenchError(f"{name}: step {steps[mode]} V and slope {slopes[mode]} V/C in {mode}")
        plants[mode] = {target: (target * steps[mode] - zero) / slopes[mode] for target in targets}

    def held_code(target):
        return (int(target > 0), int(abs(target)), 0)

    def read(inputs, mode, target):
        sign, magnitude, _ = held_code(target)
        return (magnitude if sign else -magnitude) + inputs / steps[mode]

    for stage in ("guess", "check"):
        cases = {f"{mode}_{index}": (held_code(target), fd, plants[mode][target])
                 for mode, fd in modes.items() for index, target in enumerate(targets)}
        inputs = held_inputs(corner, f"{name}_{stage}", cases)
        readings = {mode: {target: read(inputs[f"{mode}_{index}"], mode, target) for index, target in enumerate(targets)}
                    for mode in modes}
        if stage == "guess":
            for mode in modes:
                for target in targets:
                    plants[mode][target] += (target - readings[mode][target]) * steps[mode] / slopes[mode]
    return plants, readings, steps


def carry_residuals(corner, ramp, targets, name="carry"):
    """Power-up searches with input offsets planted so that the input reads each target (steps)
    before trim, in both output modes. Prints each case and returns the worst residual in C."""
    plants, read, _ = carry_plants(corner, f"{name}_plants", targets)
    worst = 0.0
    for mode, fd in (("se", False), ("fd", True)):
        for target in targets:
            tag = f"{mode}_{'p' if target > 0 else 'm'}{abs(target):g}".replace(".", "p")
            offset = InputOffset(netlist_text(corner), plants[mode][target])
            run, codes = calibrate(corner, ramp, f"{name}_{tag}", power_up(mode, fd=fd), offset=offset)
            code = codes[mode]
            sens, _ = held_sensitivities(corner, {mode: (code, fd, 0)}, f"{name}_{tag}_hold",
                                         calibrated={mode: run[f"{mode}_residual_v"]}, offset=offset)[mode]
            residual = abs(1000 * run[f"{mode}_residual_v"] / sens)
            worst = max(worst, residual)
            print(f"carry_{tag}_plant_c = {plants[mode][target]:.4g}")
            print(f"carry_{tag}_untrimmed_steps = {read[mode][target]:.4g}")
            print(f"carry_{tag}_steps = {steps_text(code)}")
            print(f"carry_{tag}_c = {residual:.4g}")
    return worst
