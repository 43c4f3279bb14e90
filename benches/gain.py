#!/usr/bin/env python3
"""Gain bench: sensitivity, gain asymmetry and DAC step of hv_core with its bias and comparator load."""
import sys

import hvbench as hb

CIRCUIT = """
vsupply vdda 0 {vdd}
vmid_source vmid_s 0 {vmid}
rmid vmid_s vmid 1k
xbias vdda 0 vbp vbn vbd hv_bias
xcore vdda 0 vbp vbd sign mag4 mag3 mag2 mag1 mag0 half vo hv_core
xcomp vdda 0 vbn strobe vo vmid cmp hv_comp
cw_vo vo 0 20f
vstrobe strobe 0 0
vsign sign 0 0
vmag4 mag4 0 0
vmag3 mag3 0 0
vmag2 mag2 0 0
vmag1 mag1 0 0
vmag0 mag0 0 0
vhalf half 0 0
"""

PINS = ("sign", "mag4", "mag3", "mag2", "mag1", "mag0", "half")


def set_code(sign, magnitude, half, vdd):
    levels = hb.code_sources(sign, magnitude, half, vdd)
    return "\n".join(f"alter v{pin} dc = {levels[pin]}" for pin in PINS)


def table_deck(corner):
    lines = [CIRCUIT.format(vdd=corner.vdd, vmid=corner.vdd / 2), ".control", "set num_threads=1"]
    for sign in (0, 1):
        for magnitude in range(32):
            for half in ((0, 1) if magnitude == 31 else (0,)):
                lines += [set_code(sign, magnitude, half, corner.vdd), "op",
                          f"let vv = v(vo) - v(vmid)",
                          f'echo "vo_{sign}_{magnitude}_{half} = $&vv"']
    lines += [".endc"]
    return "\n".join(lines)


def heating_deck(corner, codes):
    netlist = hb.netlist_text(corner)
    qa = hb.transducer_heater(netlist, "xcore", "ea")
    qb = hb.transducer_heater(netlist, "xcore", "eb")
    lines = [CIRCUIT.format(vdd=corner.vdd, vmid=corner.vdd / 2), ".control", "set num_threads=1"]
    for label, (sign, magnitude, half) in codes.items():
        lines += [set_code(sign, magnitude, half, corner.vdd),
                  "op", "let v0 = v(vo)", "let e0 = v(xcore.ea)", "let f0 = v(xcore.eb)",
                  f'echo "{label}_base = $&v0"', f'echo "{label}_ea0 = $&e0"',
                  f'echo "{label}_eb0 = $&f0"',
                  f"alter {qa} = 1", "op", "let v1 = v(vo)", "let e1 = v(xcore.ea)",
                  f'echo "{label}_a = $&v1"', f'echo "{label}_ea1 = $&e1"',
                  f"alter {qa} = 0", f"alter {qb} = 1", "op", "let v2 = v(vo)",
                  "let f2 = v(xcore.eb)",
                  f'echo "{label}_b = $&v2"', f'echo "{label}_eb2 = $&f2"', f"alter {qb} = 0"]
    lines += [".endc"]
    return "\n".join(lines)


def main():
    corner = hb.Corner()
    cells = ("hv_bias", "hv_core", "hv_comp")
    expect = [f"vo_{s}_{m}_0" for s in (0, 1) for m in range(32)] + ["vo_0_31_1", "vo_1_31_1"]
    table = hb.run_deck(corner, "gain_table", table_deck(corner), expect, cells=())

    sign, magnitude = hb.sar_code(lambda s, m: int(table[f"vo_{s}_{m}_0"] > 0))
    codes = {"cal": (sign, magnitude, 1), "pos": (0, 31, 0), "neg": (1, 31, 0)}
    expect = [f"{c}_{k}" for c in codes for k in ("base", "a", "b", "ea0", "ea1", "eb0", "eb2")]
    heat = hb.run_deck(corner, "gain_heat", heating_deck(corner, codes), expect, cells=())

    figures = {}
    for label in codes:
        hb.check_heating(1000 * (heat[f"{label}_ea1"] - heat[f"{label}_ea0"]), 1.0)
        hb.check_heating(1000 * (heat[f"{label}_eb2"] - heat[f"{label}_eb0"]), 1.0)
        gain_a = 1000 * (heat[f"{label}_a"] - heat[f"{label}_base"])
        gain_b = 1000 * (heat[f"{label}_base"] - heat[f"{label}_b"])
        figures[f"asym_{label}_pct"] = hb.asymmetry_pct(gain_a, gain_b)
        if label == "cal":
            sens = (gain_a + gain_b) / 2
            figures["sens_mv_per_c"] = sens

    step_up = (table["vo_0_31_0"] - table["vo_0_0_0"]) / 31
    step_down = (table["vo_1_0_0"] - table["vo_1_31_0"]) / 31
    figures["dac_step_c"] = 1000 * (step_up + step_down) / 2 / sens
    reach_up = table["vo_0_31_1"] - table["vo_0_0_0"]
    reach_down = table["vo_1_0_0"] - table["vo_1_31_1"]
    figures["dac_range_c"] = 1000 * min(reach_up, reach_down) / sens

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cal_steps = {hb.steps_text(codes['cal'])}")


if __name__ == "__main__":
    try:
        main()
    except hb.BenchError as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
