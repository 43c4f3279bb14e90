#!/usr/bin/env python3
"""Gain bench: sensitivity, gain asymmetry and DAC step of hv_core with its bias and comparator load."""
import sys

from circuits import code_sources
from deck import BenchError, Corner, run_deck
from measure import asymmetry_pct, sar_code, steps_text
from probes import check_heating, netlist_text, transducer_heater, wire_loads
from searches import mode_suffix

CIRCUIT = """
vsupply vdda 0 {vdd}
vmid_source vmid_s 0 {vmid}
rmid vmid_s vmid 1k
xbias vdda 0 vbp vbn vbd vdda hv_bias
xcore vdda 0 vbp vbd sign mag4 mag3 mag2 mag1 mag0 half vo fd_sel von pair_sel vdda hv_core
xsel vdda 0 fd_sel vmid von inn hv_cmpsel
xcomp vdda 0 vbn strobe vo inn cmp hv_comp
cw_vo vo 0 {cw_vo}
cw_von von 0 {cw_von}
cw_inn inn 0 {cw_inn}
vfd fd_sel 0 {fd}
vpair pair_sel 0 {pair}
vstrobe strobe 0 0
vsign sign 0 0
vmag4 mag4 0 0
vmag3 mag3 0 0
vmag2 mag2 0 0
vmag1 mag1 0 0
vmag0 mag0 0 0
vhalf half 0 0
"""

def circuit(corner, fd=False, pair=0):
    """The circuit above at the corner's supply, in the differential mode with fd, on the given pair.

    The wires between the blocks are those of the drawn hv_afe (benches/wire_loads.csv).
    """
    wires = wire_loads()
    return CIRCUIT.format(vdd=corner.vdd, vmid=corner.vdd / 2, fd=corner.vdd if fd else 0,
                          pair=corner.vdd if pair else 0, **{f"cw_{net}": wires[net] for net in ("vo", "von", "inn")})


PINS = ("sign", "mag4", "mag3", "mag2", "mag1", "mag0", "half")


def set_code(sign, magnitude, half, vdd):
    levels = code_sources(sign, magnitude, half, vdd)
    return "\n".join(f"alter v{pin} dc = {levels[pin]}" for pin in PINS)


# the output as the comparator sees it in each mode
OUTPUT = {False: "v(vo) - v(vmid)", True: "v(vo) - v(von)"}


def table_deck(corner, fd=False, pair=0):
    lines = [circuit(corner, fd, pair), ".control", "set num_threads=1"]
    for sign in (0, 1):
        for magnitude in range(32):
            for half in ((0, 1) if magnitude == 31 else (0,)):
                lines += [set_code(sign, magnitude, half, corner.vdd), "op",
                          f"let vv = {OUTPUT[fd]}",
                          f'echo "vo_{sign}_{magnitude}_{half} = $&vv"']
    lines += [".endc"]
    return "\n".join(lines)


# the emitters of each pair's two transducers (xqa and xqb, or xqc and xqd)
EMITTERS = {0: ("ea", "eb"), 1: ("ec", "ed")}


def heating_deck(corner, codes, fd=False, pair=0):
    netlist = netlist_text(corner)
    first, second = EMITTERS[pair]
    qa = transducer_heater(netlist, "xcore", first)
    qb = transducer_heater(netlist, "xcore", second)
    lines = [circuit(corner, fd, pair), ".control", "set num_threads=1"]
    for label, (sign, magnitude, half) in codes.items():
        lines += [set_code(sign, magnitude, half, corner.vdd),
                  "op", f"let v0 = {OUTPUT[fd]}", f"let e0 = v(xcore.{first})", f"let f0 = v(xcore.{second})",
                  f'echo "{label}_base = $&v0"', f'echo "{label}_ea0 = $&e0"',
                  f'echo "{label}_eb0 = $&f0"',
                  f"alter {qa} = 1", "op", f"let v1 = {OUTPUT[fd]}", f"let e1 = v(xcore.{first})",
                  f'echo "{label}_a = $&v1"', f'echo "{label}_ea1 = $&e1"',
                  f"alter {qa} = 0", f"alter {qb} = 1", "op", f"let v2 = {OUTPUT[fd]}",
                  f"let f2 = v(xcore.{second})",
                  f'echo "{label}_b = $&v2"', f'echo "{label}_eb2 = $&f2"', f"alter {qb} = 0"]
    lines += [".endc"]
    return "\n".join(lines)


def mode_figures(corner, fd, pair=0):
    """Sensitivity, asymmetries, DAC step and range in one output mode and pair, at the code its own search finds."""
    mode = ("fd" if fd else "se") + ("_pair1" if pair else "")
    expect = [f"vo_{s}_{m}_0" for s in (0, 1) for m in range(32)] + ["vo_0_31_1", "vo_1_31_1"]
    table = run_deck(corner, f"gain_table_{mode}", table_deck(corner, fd, pair), expect, cells=())

    sign, magnitude = sar_code(lambda s, m: int(table[f"vo_{s}_{m}_0"] > 0))
    codes = {"cal": (sign, magnitude, 1), "pos": (0, 31, 0), "neg": (1, 31, 0)}
    expect = [f"{c}_{k}" for c in codes for k in ("base", "a", "b", "ea0", "ea1", "eb0", "eb2")]
    heat = run_deck(corner, f"gain_heat_{mode}", heating_deck(corner, codes, fd, pair), expect, cells=())

    figures = {}
    for label in codes:
        check_heating(1000 * (heat[f"{label}_ea1"] - heat[f"{label}_ea0"]), 1.0)
        check_heating(1000 * (heat[f"{label}_eb2"] - heat[f"{label}_eb0"]), 1.0)
        gain_a = 1000 * (heat[f"{label}_a"] - heat[f"{label}_base"])
        gain_b = 1000 * (heat[f"{label}_base"] - heat[f"{label}_b"])
        figures[f"asym_{label}_pct"] = asymmetry_pct(gain_a, gain_b)
        if label == "cal":
            sens = (gain_a + gain_b) / 2
            figures["sens_mv_per_c"] = sens

    step_up = (table["vo_0_31_0"] - table["vo_0_0_0"]) / 31
    step_down = (table["vo_1_0_0"] - table["vo_1_31_0"]) / 31
    figures["dac_step_c"] = 1000 * (step_up + step_down) / 2 / sens
    reach_up = table["vo_0_31_1"] - table["vo_0_0_0"]
    reach_down = table["vo_1_0_0"] - table["vo_1_31_1"]
    figures["dac_range_c"] = 1000 * min(reach_up, reach_down) / sens
    return figures, codes["cal"]


def main():
    corner = Corner()
    for label, fd, pair in (("se", False, 0), ("fd", True, 0), ("pair1", False, 1)):
        figures, code = mode_figures(corner, fd, pair)
        for name, value in figures.items():
            print(f"{mode_name(name, label)} = {value:.6g}")
        print(f"cal_steps{mode_suffix(label)} = {steps_text(code)}")


def mode_name(name, label):
    """A figure's name in a mode: the mode's suffix before the unit, as gain.asym_cal_fd_pct."""
    for unit in ("_mv_per_c", "_pct", "_c"):
        if name.endswith(unit):
            return name[:-len(unit)] + mode_suffix(label) + unit
    raise BenchError(f"no unit in figure name {name}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
