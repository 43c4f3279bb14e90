"""Deck building, ngspice runs and the measurements shared by the command benches."""
import math
import os
import pathlib
import re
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


def heater(instance):
    """The dtemp parameter of a transducer's BJT, as ngspice names it."""
    path = instance.lower().split(".")
    return "@q." + ".".join(path) + "." + "q" + PNP + "[dtemp]"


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


def run_deck(corner, name, body, expect, cells=("hv_afe",), timeout=600):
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
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.search(r"\berror\b", line, re.I) and "measure" not in line]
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


def code_sources(sign, magnitude, half, level):
    """DC levels for the code pins of hv_afe, as a dict of pin name to volts."""
    pins = {"sign": sign, "half": half}
    for bit in range(5):
        pins[f"mag{bit}"] = (magnitude >> bit) & 1
    return {pin: level * value for pin, value in pins.items()}


AFE_PINS = ("sign", "mag4", "mag3", "mag2", "mag1", "mag0", "half")


def afe_circuit(corner, sign, magnitude, half, done, strobe_at=None, load="10p"):
    """hv_afe with its code from pins through 1 kohm, vout loaded as the user may load it."""
    levels = code_sources(sign, magnitude, half, corner.vdig)
    levels["done"] = corner.vdig * done
    lines = [f"vsupply vdda 0 {corner.vdd}", f"vlogic vdig 0 {corner.vdig}",
             f"vmid_source vmid_s 0 dc {corner.vdd / 2} ac 1", "rmid vmid_s vmid 1k",
             "xafe vdda vdig 0 vmid strobe sign mag4 mag3 mag2 mag1 mag0 half done cmp vout hv_afe",
             f"cload vout 0 {load}", "ccmp cmp 0 10f"]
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


def hunvelt_cells(corner):
    """hunvelt.spice with the co-simulation path made absolute for this run folder."""
    text = (CELLS / "hunvelt.spice").read_text().replace("$ROOT", str(ROOT))
    copy = corner.dir / "hunvelt_run.spice"
    copy.write_text(text)
    return [str(STD_CELLS), str(CELLS / "hv_afe.spice"), str(copy)]


def hunvelt_circuit(corner, ramp, trim=None, load=OUTPUT_LOAD):
    """hunvelt from a supply ramp: rst_n is released when both supplies are final.

    The clock runs through the ramp and reset, rising at every half microsecond
    mark, so the first edge after a release on a whole microsecond is cycle 1. It
    must run during reset, because Icarus applies the reset on a clock edge: the
    co-simulated rst_n starts at 0 with no falling edge. trim is (sign, magnitude,
    half) from pins.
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
             "vrequest req_s 0 0", "rrequest req_s cal_req 1k"]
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
              "code2 code1 code0 half hunvelt",
              f"cload vout 0 {load}"]
    lines += [f"c{pin} {pin} 0 50f" for pin in CODE_PINS]
    return "\n".join(lines)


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


def sensitivity(corner, code, temp=None, name="sens", step=1.0):
    """Output step for heating xqa at a code held from pins, mV/C, from two operating points."""
    sign, magnitude, half = code
    heater_path = heater("xafe.xcore.xqa")
    body = afe_circuit(corner, sign, magnitude, half, 1)
    body += f"""
.control
set num_threads=1
op
let v0 = v(vout)
let e0 = v(xafe.xcore.ea)
echo "vout_base = $&v0"
echo "ea_base = $&e0"
alter {heater_path} = {step}
op
let v1 = v(vout)
let e1 = v(xafe.xcore.ea)
echo "vout_heated = $&v1"
echo "ea_heated = $&e1"
.endc"""
    figures = run_here(corner, temp, name, body, ["vout_base", "vout_heated", "ea_base", "ea_heated"])
    check_heating(1000 * (figures["ea_heated"] - figures["ea_base"]), step)
    sens = 1000 * (figures["vout_heated"] - figures["vout_base"]) / step
    if sens <= 0:
        raise BenchError(f"sensitivity {sens} mV/C has the wrong sign")
    return sens, figures["vout_base"]


def calibrate(corner, ramp, name, read_after=4e-6, offset_cycle=None, temp=None):
    """hunvelt from a supply ramp through its power-up search.

    Returns the ngspice figures (t_done, residual_v read after done, the code pins
    with suffix _pin, untrimmed_v in the given cycle) and the code as
    (sign, magnitude, half), failing unless done and half are high.
    """
    t_read = ramp + 10.5e-6 + read_after
    lines = [".control", "set num_threads=1",
             "save v(done) v(vout) v(vmid) v(xdut.xafe.vo) " + " ".join(f"v({p})" for p in CODE_PINS),
             f"tran 10n {t_read + 0.5e-6}",
             f"meas tran t_done when v(done)={corner.vdig / 2} rise=1",
             'echo "t_done = $&t_done"',
             "let residual = v(vout) - v(vmid)",
             f"meas tran residual_v find residual at={t_read}",
             'echo "residual_v = $&residual_v"']
    expect = ["t_done", "residual_v"] + [p + "_pin" for p in CODE_PINS]
    if offset_cycle is not None:
        # the core output, in the given cycle just before its strobe
        t_offset = ramp + (offset_cycle - 0.1) * CLOCK_PERIOD
        lines += ["let untrimmed = v(xdut.xafe.vo) - v(vmid)",
                  f"meas tran untrimmed_v find untrimmed at={t_offset}",
                  'echo "untrimmed_v = $&untrimmed_v"']
        expect.append("untrimmed_v")
    lines += pin_prints(t_read, "_pin") + [".endc"]
    body = hunvelt_circuit(corner, ramp) + "\n" + "\n".join(lines)
    run = run_here(corner, temp, name, body, expect, cells=hunvelt_cells(corner))
    sign, magnitude, half, done = read_code(run, corner.vdig, "_pin")
    if not done or not half:
        raise BenchError(f"after the search done={done} and half={half}")
    return run, (sign, magnitude, half)


def analysis_temperatures(log_text):
    """Every TEMP that ngspice reports for its analyses."""
    return [float(value) for value in
            re.findall(r"Doing analysis at TEMP = (\S+)", log_text)]


def run_at(corner, temp, name, body, expect, cells=("hv_afe",)):
    """run_deck at a temperature of its own, failing unless ngspice ran exactly there."""
    figures = run_deck(corner, name, f".temp {temp}\n" + body, expect, cells=cells)
    temps = analysis_temperatures((corner.dir / f"{name}.log").read_text())
    if not temps or any(abs(t - temp) > 1e-6 for t in temps):
        raise BenchError(f"{name}: ran at {temps}, not at {temp} C")
    return figures


def run_here(corner, temp, name, body, expect, cells=("hv_afe",)):
    """run_at a given temperature, or run_deck at the corner's own when temp is None."""
    if temp is None:
        return run_deck(corner, name, body, expect, cells=cells)
    return run_at(corner, temp, name, body, expect, cells=cells)
