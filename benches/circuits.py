"""hv_afe and hunvelt as the benches drive them, with their pin sources and pin reads."""
import math
import os
import pathlib
import shutil

from deck import CELLS, ROOT, BenchError
from measure import logic_level
from probes import afe_cells


def code_sources(sign, magnitude, half, level):
    """DC levels for the code pins of hv_afe, as a dict of pin name to volts."""
    pins = {"sign": sign, "half": half}
    for bit in range(5):
        pins[f"mag{bit}"] = (magnitude >> bit) & 1
    return {pin: level * value for pin, value in pins.items()}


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
    return afe_cells(corner) + [str(STD_CELLS), str(copy)]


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


def hunvelt_instance(load):
    """hunvelt as xdut, with the loads on its outputs and code pins."""
    lines = ["xdut vdda vdig 0 clk rst_n cal_req trim_load trim_code5 trim_code4 trim_code3 "
             "trim_code2 trim_code1 trim_code0 trim_half vmid vout done code5 code4 code3 "
             "code2 code1 code0 half fd voutn pair ena hunvelt",
             f"cload vout 0 {load}", f"cloadn voutn 0 {load}"]
    return lines + [f"c{pin} {pin} 0 50f" for pin in CODE_PINS]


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
    return "\n".join(lines + hunvelt_instance(load))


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
