#!/usr/bin/env python3
"""Core bench: sensitivity of hv_core alone, biased by hv_bias and loaded by hv_comp's input."""
import sys

import gain
from deck import BenchError, Corner, run_deck
from measure import sar_code
from probes import check_heating, netlist_text, schematic_cells, transducer_heater

# the bias and the comparator come from cells/ where signoff's netlist holds hv_core alone
AROUND = ("hv_bias", "hv_cmpsel", "hv_comp")


def deck_start(corner):
    return [gain.circuit(corner), ".control", "set num_threads=1"]


def search_deck(corner):
    lines = deck_start(corner)
    for sign in (0, 1):
        for magnitude in range(32):
            lines += [gain.set_code(sign, magnitude, 0, corner.vdd), "op",
                      "let vv = v(vo) - v(vmid)",
                      f'echo "vo_{sign}_{magnitude} = $&vv"']
    return "\n".join(lines + [".endc"])


def heating_deck(corner, code, heaters):
    """Three operating points at the code: as is, xqa 1 C hotter, then xqb 1 C hotter."""
    lines = deck_start(corner) + [gain.set_code(*code, corner.vdd)]
    lines += ["op", "let vo_base = v(vo)", "let ea_base = v(xcore.ea)", "let eb_base = v(xcore.eb)",
              'echo "vo_base = $&vo_base"', 'echo "ea_base = $&ea_base"', 'echo "eb_base = $&eb_base"']
    for side, path in heaters.items():
        lines += [f"alter {path} = 1", "op",
                  f"let vo_{side} = v(vo)", f"let e{side}_{side} = v(xcore.e{side})",
                  f'echo "vo_{side} = $&vo_{side}"', f'echo "e{side}_{side} = $&e{side}_{side}"',
                  f"alter {path} = 0"]
    return "\n".join(lines + [".endc"])


def main():
    corner = Corner()
    netlist = netlist_text(corner)
    around = schematic_cells(corner, AROUND)
    heaters = {side: transducer_heater(netlist, "xcore", f"e{side}") for side in ("a", "b")}

    expect = [f"vo_{s}_{m}" for s in (0, 1) for m in range(32)]
    table = run_deck(corner, "core_search", search_deck(corner), expect, cells=around)
    sign, magnitude = sar_code(lambda s, m: int(table[f"vo_{s}_{m}"] > 0))
    code = (sign, magnitude, 1)

    expect = ["vo_base", "ea_base", "eb_base", "vo_a", "ea_a", "vo_b", "eb_b"]
    heat = run_deck(corner, "core_heat", heating_deck(corner, code, heaters), expect, cells=around)
    slopes = {side: check_heating(1000 * (heat[f"e{side}_{side}"] - heat[f"e{side}_base"]), 1.0)
              for side in ("a", "b")}

    # xqa hotter lowers ea and raises vout; xqb hotter lowers it
    gain_a = 1000 * (heat["vo_a"] - heat["vo_base"])
    gain_b = 1000 * (heat["vo_base"] - heat["vo_b"])
    if gain_a <= 0 or gain_b <= 0:
        raise BenchError(f"heating gains {gain_a:.4g} and {gain_b:.4g} mV/C are not both positive")

    print(f"gain_a_mv_per_c = {gain_a:.6g}")
    print(f"gain_b_mv_per_c = {gain_b:.6g}")
    print(f"sens_mv_per_c = {(gain_a + gain_b) / 2:.6g}")
    print(f"veb_a_mv_per_c = {slopes['a']:.6g}")
    print(f"veb_b_mv_per_c = {slopes['b']:.6g}")
    print(f"code_sign = {sign}")
    print(f"code_magnitude = {magnitude}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"core bench failed: {error}", file=sys.stderr)
        sys.exit(1)
