"""Deck building, ngspice runs and the measurements shared by the command benches."""
import collections
import math
import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# kit slope of VEB at 5 uA, 27 C
VEB_SLOPE_MV = -1.78
VEB_TOLERANCE = 0.10

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
PNP = "sky130_fd_pr__pnp_05v5_w3p40l3p40"


class BenchError(RuntimeError):
    pass


class Corner:
    """The corner and sample that signoff hands a command bench."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        try:
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.dir = pathlib.Path(env["SIGNOFF_DIR"])
            self.vdd = float(env["SIGNOFF_VDD"])
            self.vdig = float(env["SIGNOFF_VDIG"])
            self.temp = float(env["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BenchError(f"not run by signoff: {missing} is not set") from None
        self.name = env.get("SIGNOFF_CORNER", "")
        # signoff sets a seed only for a mismatch sample
        self.sample = env.get("SIGNOFF_SEED") or None


def heater(instance):
    """The dtemp parameter of a transducer's BJT, as ngspice names it."""
    path = instance.lower().split(".")
    return "@q." + ".".join(path) + "." + "q" + PNP + "[dtemp]"


PFET = "sky130_fd_pr__pfet_g5v0d10v5"
PARAMETER = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*=[^=]+$")


def logical_lines(text):
    """Netlist statements with continuation lines joined and comments dropped."""
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.sub(r"(;|\s\$\s|//).*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise BenchError(f"netlist line {number}: continuation with nothing before it")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + line[1:].strip())
        else:
            statements.append((number, line))
    return statements


def element(number, line):
    """Name, nodes and model or value of one element line."""
    line = re.sub(r"\s*=\s*", "=", line)
    line = re.sub(r"\{[^{}]*\}", lambda brace: re.sub(r"\s+", "", brace.group()), line)
    tokens = line.split()
    if line.count("{") != line.count("}") or line.count("(") != line.count(")"):
        raise BenchError(f"netlist line {number}: unbalanced brackets in {line!r}")
    positional = []
    parameters = False
    for token in tokens:
        if "=" in token:
            if not PARAMETER.match(token):
                raise BenchError(f"netlist line {number}: bad parameter {token!r}")
            parameters = True
        elif parameters:
            raise BenchError(f"netlist line {number}: {token!r} after the parameters")
        else:
            positional.append(token)
    if len(positional) < 3 or not re.match(r"^[A-Za-z]", positional[0]):
        raise BenchError(f"netlist line {number}: not an element: {line!r}")
    return positional[0].lower(), [node.lower() for node in positional[1:-1]], positional[-1].lower()


def subckt_elements(text, subckt="hv_core"):
    """Every element of one subckt as (name, nodes, model), failing on a garbled line."""
    elements = result = None
    found = 0
    for number, line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise BenchError(f"netlist line {number}: .subckt with no name")
            if elements is not None:
                raise BenchError(f"netlist line {number}: .subckt inside {subckt}")
            if words[1] == subckt:
                found += 1
                elements = []
        elif words[0] == ".ends" and elements is not None:
            if len(words) > 1 and words[1] != subckt:
                raise BenchError(f"netlist line {number}: {subckt} closed by {line!r}")
            result = elements
            elements = None
        elif elements is not None and not line.startswith("."):
            elements.append(element(number, line))
    if elements is not None:
        raise BenchError(f"{subckt} has no .ends")
    if found != 1:
        raise BenchError(f"{found} definitions of .subckt {subckt} in the netlist")
    return result


def find_instances(text, model, terminal, net, subckt="hv_core"):
    """Instances in the subckt of this model (or subcircuit) whose terminal-th node is net."""
    matches = []
    for name, nodes, device in subckt_elements(text, subckt):
        if device != model.lower():
            continue
        if not name.startswith("x") or terminal >= len(nodes):
            raise BenchError(f"{name} is not a {model} instance with {terminal + 1} nodes")
        if nodes[terminal] == net.lower():
            matches.append(name)
    return matches


def transducer_heater(text, prefix, emitter):
    """heater() for the transducer whose emitter is this net, under the hv_core instance prefix."""
    found = find_instances(text, PNP, 2, emitter)
    if len(found) != 1:
        raise BenchError(f"{len(found)} transducers with emitter {emitter} in hv_core")
    return heater(f"{prefix}.{found[0]}")


def gate_devices(text, prefix, gate, parameter, model=PFET):
    """The inner MOS parameter of every device of this model whose gate is the net."""
    found = find_instances(text, model, 1, gate)
    if not found:
        raise BenchError(f"no {model} with gate {gate} in hv_core")
    return [f"@m.{prefix.lower()}.{name}.m{model.lower()}[{parameter}]" for name in found]


def read_netlist(corner):
    """signoff's netlist as it hands it over."""
    try:
        return pathlib.Path(corner.netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}") from None


def netlist_text(corner):
    """signoff's netlist, followed by the schematics of the blocks it does not hold."""
    text = read_netlist(corner)
    for path in schematic_cells(corner, text=text):
        text += "\n" + pathlib.Path(path).read_text()
    return text


def extracted_cells(text):
    """Blocks that signoff's netlist holds as extracted from their layout, by the comment above each."""
    return sorted({match.group(1).lower() for match in
                   re.finditer(r"^\*\s*(\S+), extracted by Magic\s*$", text, re.MULTILINE)})


def extraction_text(text):
    """Which blocks of a netlist are extracted, in words for a record."""
    cells = extracted_cells(text)
    if not cells:
        return "every block as schematic"
    return ", ".join(cells) + " extracted, the other blocks as schematics"


class InputOffset:
    """A test stimulus: delvto of the input device on ina moved as if xqa (or xqc) ran celsius hotter.

    A pfet's delvto adds to its gate drive like a gate lowered by the same voltage,
    and heating xqa lowers ea by the kit slope, so +1 C is +1.78 mV of delvto. The
    kit's own delvto (corner and mismatch) is read in the deck and the shift added.
    """

    def __init__(self, netlist, celsius, gate="ina"):
        if not math.isfinite(celsius):
            raise BenchError(f"planted offset {celsius} C")
        self.celsius = celsius
        self.volts = -celsius * VEB_SLOPE_MV / 1000
        self.netlist = netlist
        self.gate = gate

    def paths(self, prefix):
        return gate_devices(self.netlist, prefix, self.gate, "delvto")

    def base_lines(self, prefix):
        """.control lines that read the kit's delvto of every device once, before the first plant."""
        lines = []
        for index, path in enumerate(self.paths(prefix)):
            lines += [f"let delvto_base_{index} = {path}", f'echo "delvto_base_{index} = $&delvto_base_{index}"']
        return lines

    def plant_lines(self, prefix, label="delvto_set"):
        """.control lines that set every device to its kit delvto plus this shift, read back as label_N.

        Each plant starts from the base that base_lines read, so it replaces an earlier
        plant of the same deck instead of adding to it.
        """
        lines = []
        for index, path in enumerate(self.paths(prefix)):
            lines += [f"let {label}_want_{index} = delvto_base_{index} + {self.volts:.6e}",
                      f"alter {path} = $&{label}_want_{index}",
                      f"let {label}_{index} = {path}",
                      f'echo "{label}_{index} = $&{label}_{index}"']
        return lines

    def lines(self, prefix):
        """.control lines for a deck with this one plant, before its first analysis."""
        return self.base_lines(prefix) + self.plant_lines(prefix)

    def base_expect(self, prefix):
        return [f"delvto_base_{index}" for index in range(len(self.paths(prefix)))]

    def expect(self, prefix, label="delvto_set", base=True):
        plant = [f"{label}_{index}" for index in range(len(self.paths(prefix)))]
        return (self.base_expect(prefix) if base else []) + plant

    def check(self, figures, name, label="delvto_set"):
        """Every device must read back its own delvto plus the shift, or the alter missed."""
        count = len(self.paths("x"))
        for index in range(count):
            for figure in (f"delvto_base_{index}", f"{label}_{index}"):
                if figure not in figures:
                    raise BenchError(f"{name}: no read-back {figure} of the planted offset")
            moved = figures[f"{label}_{index}"] - figures[f"delvto_base_{index}"]
            if abs(moved - self.volts) > 1e-6:
                raise BenchError(f"{name}: {label}_{index} moved delvto by {moved:.6g} V, not {self.volts:.6g} V")
        return count


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {value!r}") from None
    return figures


# d_cosim's report of a step that ngspice retried after Icarus had moved past it
REVERSAL = re.compile(r"time reversal \((\S+)->(\S+)\) in Icarus Shim VPI")


def deck_errors(text, quiet_before=None):
    """Error lines of an ngspice log, less the time reversals that end before quiet_before (s)."""
    errors = []
    for line in text.splitlines():
        if not re.search(r"\berror\b", line, re.I) or "measure" in line:
            continue
        reversal = REVERSAL.search(line)
        if reversal and quiet_before is not None and max(map(float, reversal.groups())) < quiet_before:
            continue
        errors.append(line)
    return errors


def run_deck(corner, name, body, expect, cells=("hv_afe",), timeout=1800, quiet_before=None):
    """Write a deck on the signoff header and cells, run ngspice, return its figures."""
    deck = corner.dir / f"{name}.sp"
    includes = [f".include {corner.header}", f".include {corner.netlist}"]
    includes += [f".include {cell if '/' in cell else CELLS / (cell + '.spice')}" for cell in cells]
    deck.write_text(f"* {name}\n" + "\n".join(includes) + "\n" + body + "\n.end\n")
    (corner.dir / ".spiceinit").write_text(SPICEINIT)
    log = corner.dir / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=corner.dir,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from None
    log.write_text(done.stdout + done.stderr)
    errors = deck_errors(done.stdout + done.stderr, quiet_before)
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({done.returncode}): "
                         + "; ".join(errors[:3]))
    figures = parse_figures(done.stdout)
    missing = [key for key in expect if key not in figures]
    if missing:
        raise BenchError(f"{name}: no figure {', '.join(missing)} in {log}")
    return figures


def check_heating(delta_veb_mv, delta_temp):
    """A heated state must move VEB by the kit slope, or the alter did nothing."""
    slope = delta_veb_mv / delta_temp
    if not math.isfinite(slope) or abs(slope / VEB_SLOPE_MV - 1) > VEB_TOLERANCE:
        raise BenchError(f"heating moved VEB by {slope:.3f} mV/C, "
                         f"expected {VEB_SLOPE_MV} mV/C within 10 %")
    return slope


def asymmetry_pct(gain_a, gain_b):
    mean = (gain_a + gain_b) / 2
    if mean <= 0:
        raise BenchError(f"gains {gain_a}, {gain_b} do not share a positive sign")
    return 100 * abs(gain_a - gain_b) / mean


def worst_drift(offsets, reference_temp=27.0):
    """Largest offset change over temperature change from the reference, in C/C."""
    if reference_temp not in offsets:
        raise BenchError(f"no offset at {reference_temp} C")
    base = offsets[reference_temp]
    others = [t for t in offsets if t != reference_temp]
    if not others:
        raise BenchError("no temperature besides the reference")
    return max(abs(offsets[t] - base) / abs(t - reference_temp) for t in others)


def logic_level(volts, supply):
    """A logic pin read back as 0 or 1; anything between the rails' thirds fails."""
    if volts < supply / 3:
        return 0
    if volts > 2 * supply / 3:
        return 1
    raise BenchError(f"pin at {volts:.3f} V is neither 0 nor 1 on a {supply} V rail")


def sar_code(decide):
    """Sign-magnitude search as the SAR runs it: decide(sign, magnitude) is 1 when vout > vmid."""
    sign = decide(0, 0)
    magnitude = 0
    for bit in (16, 8, 4, 2, 1):
        trial = magnitude | bit
        if decide(sign, trial) == sign:
            magnitude = trial
    return sign, magnitude


def signed_steps(sign, magnitude, half):
    """A code's correction in DAC steps, so sign 1 with magnitude 0 and the half step is -0.5."""
    if sign not in (0, 1) or half not in (0, 1) or magnitude not in range(32):
        raise BenchError(f"no such code: sign {sign}, magnitude {magnitude}, half {half}")
    steps = magnitude + 0.5 * half
    return -steps if sign else steps


def steps_text(code):
    return f"{signed_steps(*code):+.1f}"


def code_sources(sign, magnitude, half, level):
    """DC levels for the code pins of hv_afe, as a dict of pin name to volts."""
    pins = {"sign": sign, "half": half}
    for bit in range(5):
        pins[f"mag{bit}"] = (magnitude >> bit) & 1
    return {pin: level * value for pin, value in pins.items()}


AFE_PINS = ("sign", "mag4", "mag3", "mag2", "mag1", "mag0", "half")


def afe_circuit(corner, sign, magnitude, half, done, strobe_at=None, load="10p", fd=0, pair=0):
    """hv_afe with its code, mode and pair from pins through 1 kohm, the outputs loaded as the user may load them."""
    levels = code_sources(sign, magnitude, half, corner.vdig)
    levels["connect"] = corner.vdig * done
    levels["fd_sel"] = corner.vdig * fd
    levels["connect_fd"] = corner.vdig * done * fd
    levels["pair_sel"] = corner.vdig * pair
    levels["ena_sel"] = corner.vdig
    lines = [f"vsupply vdda 0 {corner.vdd}", f"vlogic vdig 0 {corner.vdig}",
             f"vmid_source vmid_s 0 dc {corner.vdd / 2} ac 1", "rmid vmid_s vmid 1k",
             "xafe vdda vdig 0 vmid strobe sign mag4 mag3 mag2 mag1 mag0 half connect cmp vout "
             "fd_sel connect_fd voutn pair_sel ena_sel hv_afe",
             f"cload vout 0 {load}", f"cloadn voutn 0 {load}", "ccmp cmp 0 10f"]
    for pin, volts in levels.items():
        lines += [f"v{pin} {pin}_s 0 {volts}", f"r{pin} {pin}_s {pin} 1k"]
    if strobe_at is None:
        lines += ["vstrobe strobe_s 0 0"]
    else:
        rise = strobe_at * 1e6
        lines += [f"vstrobe strobe_s 0 pwl(0 0 {rise}u 0 {rise + 0.001}u {corner.vdig} "
                  f"{rise + 0.5}u {corner.vdig} {rise + 0.501}u 0)"]
    lines += ["rstrobe strobe_s strobe 1k"]
    return "\n".join(lines)


CLOCK_PERIOD = 1e-6
STD_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
OUTPUT_LOAD = "2p"
CODE_PINS = ("code5", "code4", "code3", "code2", "code1", "code0", "half", "done")


SAR_IMAGE = ROOT / "build/rtl/hv_sar.vvp"


ANALOG_CELLS = ("hv_bias", "hv_core", "hv_cmpsel", "hv_comp", "hv_lsup", "hv_lsdn", "hv_outsw")


def defined_subckts(text):
    """Names of the subcircuits that a netlist defines, lowercased."""
    return {line.split()[1].lower() for _, line in logical_lines(text)
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def schematic_cells(corner, needed=ANALOG_CELLS, text=None):
    """cells/ schematics of the blocks that signoff's netlist does not hold.

    A configuration of kind analog hands over its own drawn block alone, so a bench
    that needs the whole circuit takes the other blocks from their schematics.
    """
    have = defined_subckts(read_netlist(corner) if text is None else text)
    missing = [cell for cell in needed if cell not in have]
    for cell in missing:
        if not (CELLS / f"{cell}.spice").is_file():
            raise BenchError(f"no schematic cells/{cell}.spice for a block the netlist lacks")
    return [str(CELLS / f"{cell}.spice") for cell in missing]


def hunvelt_cells(corner):
    """hunvelt.spice with the SAR's vvp image copied into the run folder.

    ngspice lowercases the d_cosim path, so an absolute path through a folder
    with capitals would not open. The image goes beside the deck instead.
    """
    if not SAR_IMAGE.is_file():
        raise BenchError(f"{SAR_IMAGE} is missing: run make rtl")
    shutil.copyfile(SAR_IMAGE, corner.dir / "hv_sar.vvp")
    text = (CELLS / "hunvelt.spice").read_text().replace("$ROOT/build/rtl/hv_sar.vvp", "hv_sar.vvp")
    copy = corner.dir / "hunvelt_run.spice"
    copy.write_text(text)
    return schematic_cells(corner) + [str(STD_CELLS), str(CELLS / "hv_afe.spice"), str(copy)]


def pin_source(edges, ramp, level):
    """A pwl for a logic pin: the first edge's level from the start of the supply ramp, then 1 ns edges."""
    (first, start), rest = edges[0], edges[1:]
    if first != 0 or any(later <= earlier for (earlier, _), (later, _) in zip(edges, edges[1:])):
        raise BenchError(f"pin edges {edges} do not start at 0 and rise in time")
    points = [f"0 0 {ramp:.9g} {level * start:.9g}"]
    previous = start
    for time, value in rest:
        points += [f"{time:.9g} {level * previous:.9g}", f"{time + 1e-9:.9g} {level * value:.9g}"]
        previous = value
    return "pwl(" + " ".join(points) + ")"


def hunvelt_circuit(corner, ramp, trim=None, load=OUTPUT_LOAD, fd=((0, 0),), pair=((0, 0),), requests=(),
                    ena=((0, 1),)):
    """hunvelt from a supply ramp: rst_n is released when both supplies are final.

    The clock runs through the ramp and reset, rising at every half microsecond
    mark, so the first edge after a release on a whole microsecond is cycle 1. It
    must run during reset, because Icarus applies the reset on a clock edge: the
    co-simulated rst_n starts at 0 with no falling edge. trim is (sign, magnitude,
    half) from pins. fd, pair and ena are (time, level) edges in seconds, the first at 0,
    and cal_req is raised for two periods at each time in requests.
    """
    release = ramp
    vdd, vdig = corner.vdd, corner.vdig
    lines = [f"vsupply vdda 0 pwl(0 0 {ramp} {vdd})",
             f"vlogic vdig 0 pwl(0 0 {ramp} {vdig})",
             f"vmid_source vmid_s 0 pwl(0 0 {ramp} {vdd / 2})", "rmid vmid_s vmid 1k",
             f"vclock clk_s 0 pulse(0 {vdig} {CLOCK_PERIOD / 2} 1n 1n "
             f"{CLOCK_PERIOD / 2 - 1e-9} {CLOCK_PERIOD})",
             "rclock clk_s clk 1k",
             f"vreset rst_s 0 pwl(0 0 {release} 0 {release + 1e-9} {vdig})",
             "rreset rst_s rst_n 1k",
             f"vrequest req_s 0 {pulses(requests, REQUEST_WIDTH, vdig)}", "rrequest req_s cal_req 1k",
             f"vfd fd_s 0 {pin_source(list(fd), ramp, vdig)}", "rfd fd_s fd 1k",
             f"vpair pair_s 0 {pin_source(list(pair), ramp, vdig)}", "rpair pair_s pair 1k",
             f"vena ena_s 0 {pin_source(list(ena), ramp, vdig)}", "rena ena_s ena 1k"]
    pins = {"trim_load": 0, "trim_half": 0}
    pins.update({f"trim_code{bit}": 0 for bit in range(6)})
    if trim is not None:
        sign, magnitude, half = trim
        pins["trim_load"] = 1
        pins["trim_half"] = half
        pins["trim_code5"] = sign
        pins.update({f"trim_code{bit}": (magnitude >> bit) & 1 for bit in range(5)})
    for pin, level in pins.items():
        lines += [f"v{pin} {pin}_s 0 pwl(0 0 {ramp} {vdig * level})", f"r{pin} {pin}_s {pin} 1k"]
    lines += ["xdut vdda vdig 0 clk rst_n cal_req trim_load trim_code5 trim_code4 trim_code3 "
              "trim_code2 trim_code1 trim_code0 trim_half vmid vout done code5 code4 code3 "
              "code2 code1 code0 half fd voutn pair ena hunvelt",
              f"cload vout 0 {load}", f"cloadn voutn 0 {load}"]
    lines += [f"c{pin} {pin} 0 50f" for pin in CODE_PINS]
    return "\n".join(lines)


REQUEST_WIDTH = 2 * CLOCK_PERIOD


AFE_OF_HUNVELT = "xdut.xafe"
CORE_OF_HUNVELT = AFE_OF_HUNVELT + ".xcore"


def pulses(starts, width, level):
    """A source that is 0 but for a pulse of this width at each start time."""
    if not starts:
        return "0"
    points = ["0 0"]
    for start in sorted(starts):
        points += [f"{start:.9g} 0", f"{start + 1e-9:.9g} {level}", f"{start + width:.9g} {level}",
                   f"{start + width + 1e-9:.9g} 0"]
    return "pwl(" + " ".join(points) + ")"


def read_code(figures, supply, suffix=""):
    """Sign, magnitude, half and done from pin voltages printed as <pin><suffix>."""
    bits = {pin: logic_level(figures[pin + suffix], supply) for pin in CODE_PINS}
    magnitude = sum(bits[f"code{bit}"] << bit for bit in range(5))
    return bits["code5"], magnitude, bits["half"], bits["done"]


def pin_prints(time, suffix=""):
    """.control lines that print every code pin at one time."""
    lines = []
    for pin in CODE_PINS:
        lines += [f"meas tran {pin}{suffix} find v({pin}) at={time}",
                  f'echo "{pin}{suffix} = ${pin}{suffix}"'.replace(f"${pin}", f"$&{pin}")]
    return lines


def cycles_to_done(t_done, t_final, period=CLOCK_PERIOD):
    """Whole clock cycles from the supplies reaching their final value to done."""
    if not (math.isfinite(t_done) and t_done > t_final):
        raise BenchError(f"done at {t_done} s, not after the supplies were final at {t_final} s")
    return math.ceil((t_done - t_final) / period - 1e-6)


# emitter of the transducer that each pair heats, xqa or xqc
HEATED = {0: "ea", 1: "ec"}


def sensitivity(corner, code, temp=None, name="sens", step=1.0, offset=None, fd=False, pair=0):
    """Output step for heating the pair's first transducer at a code held from pins, mV/C, from two operating points.

    The output is vout, or vout - voutn with fd. Returns the sensitivity and the output
    before heating.
    """
    sign, magnitude, half = code
    emitter = HEATED[pair]
    heater_path = transducer_heater(netlist_text(corner), "xafe.xcore", emitter)
    setup = "\n".join(["set num_threads=1"] + (offset.lines("xafe.xcore") if offset else []))
    output = "v(vout) - v(voutn)" if fd else "v(vout)"
    body = afe_circuit(corner, sign, magnitude, half, 1, fd=int(fd), pair=pair)
    body += f"""
.control
{setup}
op
let v0 = {output}
let e0 = v(xafe.xcore.{emitter})
echo "vout_base = $&v0"
echo "ea_base = $&e0"
alter {heater_path} = {step}
op
let v1 = {output}
let e1 = v(xafe.xcore.{emitter})
echo "vout_heated = $&v1"
echo "ea_heated = $&e1"
.endc"""
    expect = ["vout_base", "vout_heated", "ea_base", "ea_heated"]
    figures = run_here(corner, temp, name, body, expect + (offset.expect("xafe.xcore") if offset else []))
    if offset:
        offset.check(figures, name)
    check_heating(1000 * (figures["ea_heated"] - figures["ea_base"]), step)
    sens = 1000 * (figures["vout_heated"] - figures["vout_base"]) / step
    if sens <= 0:
        raise BenchError(f"sensitivity {sens} mV/C has the wrong sign")
    return sens, figures["vout_base"]


# Whole-circuit calibration runs. A search is read by its label, which is also the suffix of
# its figures: se (single-ended, pair 0), fd (differential, pair 0), pair1 and fd_pair1. Times
# are in microseconds from the end of the supply ramp, where rst_n is released.
Search = collections.namedtuple("Search", "label fd pair strobe done read")


class Plan:
    """Pins and searches of one calibration transient.

    fd and pair are (time, level) edges, the first at time 0 with the level from the
    start of the ramp; requests are the times at which cal_req rises for two periods;
    done is every (time, level) edge that done must make, on its clock edge, and
    pair_applied the clock edge that applies a change of pair. Each search has the
    time of its sign strobe, of the done edge that ends it and of its read.
    """

    def __init__(self, searches, fd, pair, requests, done, end, pair_applied=None):
        self.searches = {search.label: search for search in searches}
        self.fd, self.pair, self.requests, self.done, self.end = fd, pair, requests, done, end
        self.pair_applied = pair_applied


TRIAL_SIZES = (16, 8, 4, 2, 1)


def long_trials(rtl=ROOT / "rtl/hv_sar.sv"):
    """The trial sizes that hv_sar gives a second cycle before their strobe, from its LONG_TRIALS."""
    try:
        text = pathlib.Path(rtl).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {rtl}: {error}") from None
    found = re.findall(r"localparam\s+logic\s+\[4:0\]\s+LONG_TRIALS\s*=\s*5'b([01]{5})\s*;", text)
    if len(found) != 1:
        raise BenchError(f"{rtl} gives LONG_TRIALS {len(found)} times, not once")
    return tuple(size for size, bit in zip(TRIAL_SIZES, found[0]) if bit == "1")


def strobe_offsets():
    """Strobe times of a search's sign and its five trials, in cycles from the sign strobe."""
    offsets, time = [0.0], 0.0
    paused = long_trials()
    for size in TRIAL_SIZES:
        time += 2.0 if size in paused else 1.0
        offsets.append(time)
    return offsets


# The power-up search strobes its sign in cycle 5 and ends half a cycle after its last strobe.
# A cal_req raised at R strobes the sign of pair 0 at R + 4.25 and that of pair 1 two cycles
# after pair 0's last strobe, one for the search's end and one wait for the step at the OTA.
POWER_UP_SIGN = 5.0
REQUEST_TO_SIGN = 4.25
REQUEST_TO_DONE_FALL = 2.75


def power_up(label="se", fd=False, pair=0, read_after=4.0):
    """The power-up search alone, in the mode and on the pair that the pins select at reset release."""
    done = POWER_UP_SIGN + strobe_offsets()[-1] + 0.5
    search = Search(label, fd, pair, POWER_UP_SIGN, done, done + read_after)
    return Plan([search], [(0, int(fd))], [(0, pair)], [], [(done, 1)], search.read + 0.5)


def requested(labels, fd, request):
    """The searches of both pairs that a cal_req raised at this time runs, pair 0 first."""
    span = strobe_offsets()[-1]
    first = request + REQUEST_TO_SIGN
    second = first + span + 2.0
    done = second + span + 0.5
    return [Search(labels[0], fd, 0, first, done, done + 3.9),
            Search(labels[1], fd, 1, second, done, done + 7.9)], done


def sample_plan():
    """The power-up search in differential mode on pair 0; fd then falls and a cal_req searches
    both pairs single-ended, with a wait cycle for the change of mode and one between the pairs,
    and pair then rises, which applies pair 1's code with done held high.

    Each read comes 3.9 us after the edge that applies its code, about six time constants of
    vout into its 2 pF, and before the next accepting edge or change of pair.
    """
    first = power_up("fd", fd=True, read_after=3.9).searches["fd"]
    request = first.done + 1.25
    (se, pair1), done = requested(("se", "pair1"), False, request)
    return Plan([first, se, pair1], fd=[(0, 1), (first.done + 0.75, 0)], pair=[(0, 0), (done + 1.25, 1)],
                requests=[request], done=[(first.done, 1), (request + REQUEST_TO_DONE_FALL, 0), (done, 1)],
                end=pair1.read + 0.5, pair_applied=done + 4.0)


def corner_plan():
    """The sample plan, then fd and a second cal_req on pair 1, which searches both pairs
    differentially and applies pair 1's code."""
    plan = sample_plan()
    request = plan.done[-1][0] + 5.25
    (_, fd_pair1), done = requested(("fd_pair0", "fd_pair1"), True, request)
    fd_pair1 = fd_pair1._replace(read=done + 3.9)
    return Plan(list(plan.searches.values()) + [fd_pair1], fd=plan.fd + [(request - 0.5, 1)], pair=plan.pair,
                requests=plan.requests + [request],
                done=plan.done + [(request + REQUEST_TO_DONE_FALL, 0), (done, 1)], end=fd_pair1.read + 0.5,
                pair_applied=plan.pair_applied)


SAMPLE_PLAN = sample_plan()
CORNER_PLAN = corner_plan()

# the comparator's input is read this long before each strobe
SENSE_BEFORE_STROBE = 5e-9

# relative tolerance of the calibration transient, whose figures are decisions and settled levels
SEARCH_RELTOL = 1e-3

# a change of pair is read from the pin edge until vout stays within this band of its final value
PAIR_STEP_BAND_V = 1e-3


def mode_suffix(label):
    """The suffix of a search's figures: none for the single-ended mode on pair 0."""
    return "" if label == "se" else f"_{label}"


def output_expression(fd):
    return "v(vout) - v(voutn)" if fd else "v(vout) - v(vmid)"


def core_expression(fd, afe):
    """The comparator's input: the core output against vmid, or against von with fd."""
    return f"v({afe}.vo) - " + (f"v({afe}.von)" if fd else "v(vmid)")


def calibrate(corner, ramp, name, plan, temp=None, offset=None, sense=(), ena=((0, 1),)):
    """hunvelt from a supply ramp through the searches of a plan, in one transient.

    Returns the ngspice figures and a dict of label to the code (sign, magnitude, half)
    that each search left, read from the pins at its read time, failing unless done
    and half are high there, the mode and pair selects are the search's own, and done
    made exactly the plan's edges; ena is (time, level) edges like fd. The figures hold {label}_residual_v (the output of
    the search's mode at its read), {label}_untrimmed_v (the core output just before
    its sign strobe), common_{label}_v in differential mode, and for each label in sense
    {label}_sensed_K_v, the core output 5 ns before the strobe of trial K (0 for the sign).
    """
    at = lambda time: ramp + time * 1e-6
    # This transient decides codes and reads settled levels; the held codes' operating points
    # keep the project's reltol of 1e-4. With 1e-3 here a mismatch sample at tt made the same
    # three codes and the same reads to 0.1 uV, with 40 % fewer time points and 2.7 times less
    # CPU time (doc/design_notes.rst, "Calibration transient at a reltol of 1e-3").
    lines = [".control", "set num_threads=1", f"option reltol={SEARCH_RELTOL}"]
    lines += offset.lines(CORE_OF_HUNVELT) if offset else []
    saved = ["v(done)", "v(vout)", "v(voutn)", "v(vmid)", f"v({AFE_OF_HUNVELT}.vo)",
             f"v({AFE_OF_HUNVELT}.von)", "v(xdut.fd_mode)", "v(xdut.pair_mode)"]
    saved += [f"v({pin})" for pin in CODE_PINS]
    lines += ["save " + " ".join(saved), f"tran 10n {at(plan.end)}"]
    expect = offset.expect(CORE_OF_HUNVELT) if offset else []

    # done edges, each on its clock edge, and the level a quarter period either side
    counts = {0: 0, 1: 0}
    for index, (time, level) in enumerate(plan.done):
        counts[level] += 1
        edge = "rise" if level else "fall"
        lines += [f"meas tran t_done_{index} when v(done)={corner.vdig / 2} {edge}={counts[level]}",
                  f'echo "t_done_{index} = $&t_done_{index}"']
        for side, shift in (("before", -0.25), ("after", 0.25)):
            lines += [f"meas tran done_{side}_{index} find v(done) at={at(time + shift)}",
                      f'echo "done_{side}_{index} = $&done_{side}_{index}"']
        expect += [f"t_done_{index}", f"done_before_{index}", f"done_after_{index}"]

    for label, search in plan.searches.items():
        output = output_expression(search.fd)
        core = core_expression(search.fd, AFE_OF_HUNVELT)
        lines += [f"let output_{label} = {output}",
                  f"meas tran {label}_residual_v find output_{label} at={at(search.read)}",
                  f'echo "{label}_residual_v = $&{label}_residual_v"',
                  f"let core_{label} = {core}",
                  f"meas tran {label}_untrimmed_v find core_{label} at={at(search.strobe - 0.1)}",
                  f'echo "{label}_untrimmed_v = $&{label}_untrimmed_v"']
        for select in ("fd_mode", "pair_mode"):
            lines += [f"meas tran {select}_{label} find v(xdut.{select}) at={at(search.read)}",
                      f'echo "{select}_{label} = $&{select}_{label}"']
        expect += [f"{label}_residual_v", f"{label}_untrimmed_v", f"fd_mode_{label}", f"pair_mode_{label}"]
        if search.fd:
            lines += [f"let common_{label} = (v(vout) + v(voutn)) / 2 - v(vmid)",
                      f"meas tran common_{label}_v find common_{label} at={at(search.read)}",
                      f'echo "common_{label}_v = $&common_{label}_v"']
            expect.append(f"common_{label}_v")
        lines += pin_prints(at(search.read), f"_{label}")
        expect += [pin + f"_{label}" for pin in CODE_PINS]
        if label in sense:
            for trial, strobe_at in enumerate(strobe_offsets()):
                figure = f"{label}_sensed_{trial}_v"
                lines += [f"meas tran {figure} find core_{label} at={at(search.strobe + strobe_at) - SENSE_BEFORE_STROBE}",
                          f'echo "{figure} = $&{figure}"']
                expect.append(figure)
    if len(plan.pair) > 1:
        lines += [f"wrdata {name}_vout.txt v(vout)"]
    lines += [".endc"]

    absolute = lambda edges: [(at(time) if time else 0, level) for time, level in edges]
    body = hunvelt_circuit(corner, ramp, fd=absolute(plan.fd), pair=absolute(plan.pair),
                           requests=[at(time) for time in plan.requests], ena=absolute(ena))
    # The SAR is held in reset until the ramp ends, so a step that ngspice retried there after
    # Icarus had moved on cannot change a decision. A reversal after the release still fails.
    run = run_here(corner, temp, name, body + "\n" + "\n".join(lines), expect, cells=hunvelt_cells(corner),
                   quiet_before=ramp)
    if offset:
        offset.check(run, name)
    return run, searched_codes(corner, run, ramp, plan, name)


def searched_codes(corner, run, ramp, plan, name):
    """Each search's code from a calibrate run, checked for done's edges and both selects."""
    at = lambda time: ramp + time * 1e-6
    for index, (time, level) in enumerate(plan.done):
        if abs(run[f"t_done_{index}"] - at(time)) > 0.25 * CLOCK_PERIOD:
            raise BenchError(f"{name}: done {'rose' if level else 'fell'} at {run[f't_done_{index}']:.4g} s, "
                             f"not at {at(time):.4g} s")
        if (logic_level(run[f"done_before_{index}"], corner.vdig), logic_level(run[f"done_after_{index}"],
                                                                              corner.vdig)) != (1 - level, level):
            raise BenchError(f"{name}: done is not {1 - level} then {level} about {at(time):.4g} s")

    codes = {}
    for label, search in plan.searches.items():
        for select, want in (("fd_mode", int(search.fd)), ("pair_mode", search.pair)):
            if logic_level(run[f"{select}_{label}"], corner.vdig) != want:
                raise BenchError(f"{name}: {select} is not {want} at the read of {label}")
        sign, magnitude, half, done = read_code(run, corner.vdig, f"_{label}")
        if not done or not half:
            raise BenchError(f"{name}: at the read of {label} done={done} and half={half}")
        codes[label] = (sign, magnitude, half)
    return codes


def settle_time(samples, start, end, band):
    """Time from start until the value stays within band of its value at end.

    samples is a list of (time, value) in time order. The answer is 0 if it never
    leaves the band after start.
    """
    window = [(time, value) for time, value in samples if start <= time <= end]
    if len(window) < 2 or samples[-1][0] < end or not band > 0:
        raise BenchError(f"no samples from {start} to {end} s to settle in")
    final = window[-1][1]
    outside = [time for time, value in window if abs(value - final) > band]
    return max(outside) - start if outside else 0.0


def read_wrdata(path):
    """(time, value) pairs from an ngspice wrdata file of one vector."""
    samples = []
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise BenchError(f"{path} line {number}: not a time and a value: {line!r}") from None
        samples.append((time, value))
    if any(later[0] < earlier[0] for earlier, later in zip(samples, samples[1:])):
        raise BenchError(f"{path}: times out of order")
    return samples


def pair_step(corner, run_name, ramp, plan):
    """vout after the plan's change of pair: its settling from the clock edge that applies the
    pair, the same from the pin edge (with the synchroniser), and its largest move, in s and V."""
    at = lambda time: ramp + time * 1e-6
    (edge, _), applied, read = plan.pair[1], at(plan.pair_applied), at(plan.searches["pair1"].read)
    samples = read_wrdata(corner.dir / f"{run_name}_vout.txt")
    settle = settle_time(samples, applied, read, PAIR_STEP_BAND_V)
    window = [value for time, value in samples if applied <= time <= read]
    return settle, applied - at(edge) + settle, max(abs(value - window[-1]) for value in window)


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
    return schematic_cells(corner) + [str(STD_CELLS), str(CELLS / "hv_afe.spice"), str(copy)]


def held_circuit(corner, load=OUTPUT_LOAD):
    """hunvelt's pins at DC: supplies final, reset released, clock low and no request."""
    pins = {"clk": 0, "rst_n": 1, "cal_req": 0, "trim_load": 0, "trim_half": 0, "fd": 0, "pair": 0, "ena": 1}
    pins.update({f"trim_code{bit}": 0 for bit in range(6)})
    lines = [f"vsupply vdda 0 {corner.vdd}", f"vlogic vdig 0 {corner.vdig}",
             f"vmid_source vmid_s 0 {corner.vdd / 2}", "rmid vmid_s vmid 1k"]
    lines += [f"v{pin} {pin} 0 {corner.vdig * level}" for pin, level in pins.items()]
    lines += ["xdut vdda vdig 0 clk rst_n cal_req trim_load trim_code5 trim_code4 trim_code3 "
              "trim_code2 trim_code1 trim_code0 trim_half vmid vout done code5 code4 code3 "
              "code2 code1 code0 half fd voutn pair ena hunvelt",
              f"cload vout 0 {load}", f"cloadn voutn 0 {load}"]
    lines += [f"c{pin} {pin} 0 50f" for pin in CODE_PINS]
    return "\n".join(lines)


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
                      f"let {label}_{state}_emitter = v({CORE}.{HEATED[pair]})",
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


def trial_codes(magnitude):
    """Magnitudes that the search tried, largest first, on its way to this one."""
    trials = []
    found = 0
    for bit in (16, 8, 4, 2, 1):
        trials.append(found | bit)
        if magnitude & bit:
            found |= bit
    return trials


def residual_parts(residual_mv, low_mv, high_mv, sensed_low_mv, sensed_high_mv, sens):
    """Split a residual into the rounding, the search's decision and the DAC, all in C.

    low and high are the held outputs at the two magnitudes either side of the result
    (the interval that the search picked), sensed the outputs that the comparator saw
    there just before its strobe. The rounding is what the half step would leave if
    zero lay in that interval, decision is what remains of its centre when zero lies
    outside (a comparator trip point or an unsettled output moved a decision), and dac
    is how far the half unit and the units used put the output from that centre.
    """
    values = (residual_mv, low_mv, high_mv, sensed_low_mv, sensed_high_mv, sens)
    if not all(math.isfinite(v) for v in values) or sens <= 0:
        raise BenchError(f"residual parts from {values}")
    if low_mv == high_mv:
        raise BenchError("the interval's two ends are at the same output")
    half_step = abs(high_mv - low_mv) / 2
    centre = (low_mv + high_mv) / 2
    rounding = max(-half_step, min(half_step, centre))
    settling = max(abs(sensed_low_mv - low_mv), abs(sensed_high_mv - high_mv))
    return {"half_step_c": half_step / sens,
            "rounding_c": rounding / sens,
            "decision_c": (centre - rounding) / sens,
            "dac_c": (residual_mv - centre) / sens,
            "settling_c": settling / sens}


def analysis_temperatures(log_text):
    """Every TEMP that ngspice reports for its analyses."""
    return [float(value) for value in
            re.findall(r"Doing analysis at TEMP = (\S+)", log_text)]


def run_at(corner, temp, name, body, expect, cells=("hv_afe",), quiet_before=None):
    """run_deck at a temperature of its own, failing unless ngspice ran exactly there."""
    figures = run_deck(corner, name, f".temp {temp}\n" + body, expect, cells=cells, quiet_before=quiet_before)
    temps = analysis_temperatures((corner.dir / f"{name}.log").read_text())
    if not temps or any(abs(t - temp) > 1e-6 for t in temps):
        raise BenchError(f"{name}: ran at {temps}, not at {temp} C")
    return figures


def run_here(corner, temp, name, body, expect, cells=("hv_afe",), quiet_before=None):
    """run_at a given temperature, or run_deck at the corner's own when temp is None."""
    if temp is None:
        return run_deck(corner, name, body, expect, cells=cells, quiet_before=quiet_before)
    return run_at(corner, temp, name, body, expect, cells=cells, quiet_before=quiet_before)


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
