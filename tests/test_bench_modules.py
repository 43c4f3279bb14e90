import math
import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from circuits import REQUEST_WIDTH, code_sources, cycles_to_done, pin_source, pulses, read_code  # noqa: E402
from deck import CELLS, BenchError, Corner, analysis_temperatures, deck_errors, parse_figures  # noqa: E402
from held import SAR_OUTPUTS, held_cells, held_levels  # noqa: E402
from measure import (asymmetry_pct, logic_level, read_wrdata, residual_parts, sar_code, settle_time,  # noqa: E402
                     signed_steps, steps_text, trial_codes, worst_drift)
from probes import (ANALOG_CELLS, check_heating, extracted_cells, extraction_text, heater, logical_lines,  # noqa: E402
                    netlist_text, schematic_cells)
from searches import CORNER_PLAN, SAMPLE_PLAN, mode_suffix, power_up, searched_codes  # noqa: E402


def test_parse_figures_reads_names_and_numbers():
    text = "Circuit: x\nsens_mv_per_c = 84.2\nv(vout) = 1.65\nnote = 3e-3\n"
    assert parse_figures(text) == {"sens_mv_per_c": 84.2, "note": 3e-3}


def test_parse_figures_refuses_garbled_number():
    with pytest.raises(BenchError):
        parse_figures("sens_mv_per_c = 84.2.1\n")


def test_heating_at_kit_slope_passes():
    assert check_heating(-3.56, 2.0) == pytest.approx(-1.78)


@pytest.mark.parametrize("moved", [0.0, -1.78, 3.56, -7.12, float("nan")])
def test_heating_that_missed_fails(moved):
    # no move, half the move, wrong sign, twice the move, unparsed
    with pytest.raises(BenchError):
        check_heating(moved, 2.0)


def test_asymmetry_in_both_orders():
    assert asymmetry_pct(90.0, 100.0) == pytest.approx(100 * 10 / 95)
    assert asymmetry_pct(100.0, 90.0) == pytest.approx(100 * 10 / 95)


def test_asymmetry_refuses_opposite_signs():
    with pytest.raises(BenchError):
        asymmetry_pct(-80.0, -82.0)


def test_worst_drift_picks_largest_in_either_order():
    cold_worst = {27.0: 0.10, -40.0: 0.10 + 0.67 * 2, 125.0: 0.10 - 0.98}
    hot_worst = {27.0: 0.10, -40.0: 0.10 - 0.67, 125.0: 0.10 + 0.98 * 3}
    assert worst_drift(cold_worst) == pytest.approx(0.02)
    assert worst_drift(hot_worst) == pytest.approx(0.03)


def test_worst_drift_needs_reference_and_another_point():
    with pytest.raises(BenchError):
        worst_drift({-40.0: 0.1, 125.0: 0.2})
    with pytest.raises(BenchError):
        worst_drift({27.0: 0.1})


def test_logic_level():
    assert logic_level(0.05, 1.8) == 0
    assert logic_level(1.75, 1.8) == 1
    with pytest.raises(BenchError):
        logic_level(0.9, 1.8)


def ideal_comparator(offset_steps):
    """cmp for a sensor whose untrimmed output sits offset_steps DAC steps above vmid."""
    def decide(sign, magnitude):
        correction = -magnitude if sign else magnitude
        return int(offset_steps + correction > 0)
    return decide


@pytest.mark.parametrize("offset, code", [(3.6, (1, 3)), (-0.2, (0, 0)), (-17.3, (0, 17)),
                                          (31.9, (1, 31)), (-5.5, (0, 5))])
def test_sar_code_brackets_offset(offset, code):
    sign, magnitude = sar_code(ideal_comparator(offset))
    assert (sign, magnitude) == code
    half = -0.5 if sign else 0.5
    correction = (-magnitude if sign else magnitude) + half
    assert abs(offset + correction) <= 0.5


def test_code_sources_sets_each_magnitude_bit():
    levels = code_sources(1, 0b10110, 1, 1.8)
    assert levels == {"sign": 1.8, "half": 1.8, "mag4": 1.8, "mag3": 0.0,
                      "mag2": 1.8, "mag1": 1.8, "mag0": 0.0}


def test_heater_names_inner_bjt():
    assert heater("xafe.xcore.xqa") == \
        "@q.xafe.xcore.xqa.qsky130_fd_pr__pnp_05v5_w3p40l3p40[dtemp]"


def test_corner_needs_signoff_environment():
    with pytest.raises(BenchError):
        Corner({"SIGNOFF_HEADER": "h"})


def pin_volts(code5, magnitude, half, done, supply=1.8):
    volts = {"code5_pin": code5 * supply, "half_pin": half * supply, "done_pin": done * supply}
    volts.update({f"code{bit}_pin": ((magnitude >> bit) & 1) * supply for bit in range(5)})
    return volts


def test_read_code_from_pins():
    assert read_code(pin_volts(1, 0b01101, 1, 1), 1.8, "_pin") == (1, 13, 1, 1)
    assert read_code(pin_volts(0, 0b10000, 0, 0), 1.8, "_pin") == (0, 16, 0, 0)


def test_read_code_refuses_a_pin_between_levels():
    volts = pin_volts(0, 3, 1, 1)
    volts["code1_pin"] = 0.85
    with pytest.raises(BenchError):
        read_code(volts, 1.8, "_pin")


def test_read_code_refuses_a_missing_pin():
    volts = pin_volts(0, 3, 1, 1)
    del volts["done_pin"]
    with pytest.raises(KeyError):
        read_code(volts, 1.8, "_pin")


def test_cycles_to_done():
    # done a few ns after the 11th edge, which comes 10.5 us after the supplies were final
    assert cycles_to_done(11.504e-6, 1e-6) == 11
    assert cycles_to_done(20.504e-6, 10e-6) == 11
    assert cycles_to_done(17.6e-6, 1e-6) == 17


@pytest.mark.parametrize("t_done", [0.5e-6, float("nan"), float("inf")])
def test_cycles_to_done_refuses_done_before_supply_or_never(t_done):
    with pytest.raises(BenchError):
        cycles_to_done(t_done, 1e-6)


def test_analysis_temperatures():
    log = ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
           "junk\nDoing analysis at TEMP = 125.000000 and TNOM = 27.000000\n")
    assert analysis_temperatures(log) == [-40.0, 125.0]
    assert analysis_temperatures("no analysis here") == []


@pytest.mark.parametrize("code, steps", [((0, 0, 1), 0.5), ((1, 0, 1), -0.5), ((0, 0, 0), 0.0),
                                         ((1, 0, 0), -0.0), ((0, 26, 1), 26.5), ((1, 26, 0), -26.0),
                                         ((1, 31, 1), -31.5), ((0, 1, 0), 1.0)])
def test_signed_steps(code, steps):
    assert signed_steps(*code) == steps


def test_steps_text_keeps_the_sign_at_zero():
    assert steps_text((1, 0, 1)) == "-0.5"
    assert steps_text((0, 0, 1)) == "+0.5"
    assert steps_text((1, 0, 0)) == "-0.0"
    assert steps_text((0, 0, 0)) == "+0.0"
    assert steps_text((0, 26, 1)) == "+26.5"
    assert parse_figures(f"cal_steps = {steps_text((1, 26, 1))}") == {"cal_steps": -26.5}


@pytest.mark.parametrize("code", [(2, 0, 1), (0, 32, 0), (0, -1, 1), (1, 3, 2)])
def test_signed_steps_refuses_a_code_out_of_range(code):
    with pytest.raises(BenchError):
        signed_steps(*code)


@pytest.mark.parametrize("magnitude, trials", [
    (0, [16, 8, 4, 2, 1]), (5, [16, 8, 4, 6, 5]), (6, [16, 8, 4, 6, 7]), (31, [16, 24, 28, 30, 31])])
def test_trial_codes_follow_the_search(magnitude, trials):
    assert trial_codes(magnitude) == trials


@pytest.mark.parametrize("magnitude", range(31))
def test_both_ends_of_the_interval_were_tried(magnitude):
    tried = set(trial_codes(magnitude)) | {0}
    assert magnitude in tried and magnitude + 1 in tried


def test_residual_parts_inside_the_interval():
    # zero a quarter of the way up a 24 mV interval, half unit 1 mV past the centre
    parts = residual_parts(7.0, -6.0, 18.0, -6.5, 18.2, 80.0)
    assert parts["half_step_c"] == pytest.approx(12.0 / 80)
    assert parts["rounding_c"] == pytest.approx(6.0 / 80)
    assert parts["decision_c"] == 0
    assert parts["dac_c"] == pytest.approx(1.0 / 80)
    assert parts["settling_c"] == pytest.approx(0.5 / 80)


@pytest.mark.parametrize("low, high", [(4.0, 28.0), (28.0, 4.0)])
def test_residual_parts_outside_the_interval_in_either_order(low, high):
    # the search stopped one interval late: zero lies 4 mV below its lower end
    parts = residual_parts(16.0, low, high, low, high, 80.0)
    assert parts["rounding_c"] == pytest.approx(12.0 / 80)
    assert parts["decision_c"] == pytest.approx(4.0 / 80)
    assert parts["dac_c"] == 0
    total = parts["rounding_c"] + parts["decision_c"] + parts["dac_c"]
    assert total == pytest.approx(16.0 / 80)


@pytest.mark.parametrize("values", [
    (1.0, 2.0, 2.0, 2.0, 2.0, 80.0), (1.0, -6.0, 18.0, -6.0, 18.0, 0.0),
    (float("nan"), -6.0, 18.0, -6.0, 18.0, 80.0)])
def test_residual_parts_refuse_garbled_input(values):
    with pytest.raises(BenchError):
        residual_parts(*values)


def test_schematic_cells_fill_in_what_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt hv_comp vdda vss vbn strobe inp inn out\nr1 inp inn 1k\n.ends\n"
                       ".SUBCKT HV_LSUP vdig vdda vss in out\nr1 in out 1k\n.ends\n")

    class Run:
        pass
    Run.netlist = str(netlist)
    names = [pathlib.Path(path).stem for path in schematic_cells(Run())]
    assert names == ["hv_bias", "hv_core", "hv_cmpsel", "hv_lsdn", "hv_outsw"]
    assert ".subckt hv_core" in netlist_text(Run())


def test_schematic_cells_of_a_block_with_no_schematic_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing\n")

    class Run:
        pass
    Run.netlist = str(netlist)
    with pytest.raises(BenchError):
        schematic_cells(Run(), needed=("hv_missing",))


def test_extracted_cells_read_from_the_netlist_comments():
    text = ("* The cells of bench model\n* hv_bias, extracted by Magic\n.subckt hv_bias vdda vss\n.ends\n"
            "* hv_comp, extracted by Magic\n.subckt hv_comp a b\n.ends\n.subckt hv_lsup a b\n.ends\n")
    assert extracted_cells(text) == ["hv_bias", "hv_comp"]
    assert extraction_text(text) == "hv_bias, hv_comp extracted, the other blocks as schematics"
    assert extraction_text(".subckt hv_core a b\n.ends\n") == "every block as schematic"


def signoff_environment(**extra):
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d", "SIGNOFF_VDD": "3.3",
           "SIGNOFF_VDIG": "1.8", "SIGNOFF_TEMP": "27"}
    env.update(extra)
    return env


def test_corner_knows_a_mismatch_sample_by_its_seed():
    assert Corner(signoff_environment()).sample is None
    assert Corner(signoff_environment(SIGNOFF_SEED="")).sample is None
    assert Corner(signoff_environment(SIGNOFF_SEED="7")).sample == "7"


def test_request_pulses_are_two_periods_wide():
    assert pulses((), REQUEST_WIDTH, 1.8) == "0"
    source = pulses((13.75e-6,), REQUEST_WIDTH, 1.8)
    assert source == "pwl(0 0 1.375e-05 0 1.3751e-05 1.8 1.575e-05 1.8 1.5751e-05 0)"


def plan_run(plan, ramp=1e-6, **changes):
    """Figures of a calibrate run that went exactly as the plan says, each search ending at -5.5 steps."""
    run = {}
    for index, (time, level) in enumerate(plan.done):
        run[f"t_done_{index}"] = ramp + time * 1e-6 + 4e-9
        run[f"done_before_{index}"], run[f"done_after_{index}"] = 1.8 * (1 - level), 1.8 * level
    for label, search in plan.searches.items():
        run[f"fd_mode_{label}"], run[f"pair_mode_{label}"] = 1.8 * search.fd, 1.8 * search.pair
        run.update({key.replace("_pin", f"_{label}"): value for key, value in pin_volts(1, 5, 1, 1).items()})
    run.update(changes)
    return run


def test_every_search_read_from_its_own_pins():
    corner = Corner(signoff_environment())
    for plan in (power_up(), SAMPLE_PLAN, CORNER_PLAN):
        assert searched_codes(corner, plan_run(plan), 1e-6, plan, "calib") == \
            {label: (1, 5, 1) for label in plan.searches}


def test_plans_search_each_mode_and_pair_once():
    assert {(s.fd, s.pair) for s in CORNER_PLAN.searches.values()} == {(0, 0), (1, 0), (0, 1), (1, 1)}
    assert set(SAMPLE_PLAN.searches) == {"se", "fd", "pair1"}
    assert [mode_suffix(label) for label in CORNER_PLAN.searches] == ["_fd", "", "_pair1", "_fd_pair1"]
    # each read comes well after its search is done and before done moves again
    for plan in (SAMPLE_PLAN, CORNER_PLAN):
        for search in plan.searches.values():
            assert search.strobe < search.done < search.done + 2.5 < search.read < plan.end
            assert not any(search.done < time < search.read for time, _ in plan.done)


@pytest.mark.parametrize("changes", [
    {"fd_mode_se": 1.8},                      # the mode did not change on the request
    {"pair_mode_pair1": 0.0},                 # the pair change was not applied
    {"pair_mode_se": 1.8},                    # pair_sel followed the pin before its synchroniser
    {"t_done_1": 1e-6 + 18.5e-6},             # done fell after the sign compare began
    {"t_done_2": 1e-6 + 27.504e-6},           # no wait cycle between the pairs
    {"t_done_2": 1e-6 + 29.504e-6},           # a cycle late
    {"done_after_2": 0.0},                    # done did not stay up
    {"done_pair1": 0.0},                      # not done at the read
    {"half_fd": 0.0},
])
def test_search_out_of_step_fails(changes):
    corner = Corner(signoff_environment())
    with pytest.raises(BenchError):
        searched_codes(corner, plan_run(SAMPLE_PLAN, **changes), 1e-6, SAMPLE_PLAN, "calib")


def test_pair_applied_on_the_third_rising_edge_after_the_pin():
    # rising edges fall on every half microsecond after the release on a whole microsecond
    for plan in (SAMPLE_PLAN, CORNER_PLAN):
        edge = plan.pair[1][0]
        assert plan.pair_applied == math.ceil(edge - 0.5) + 0.5 + 2
        assert plan.searches["se"].read < plan.pair_applied < plan.searches["pair1"].read


def test_pin_source_ramps_then_steps():
    assert pin_source([(0, 1)], 1e-6, 1.8) == "pwl(0 0 1e-06 1.8)"
    assert pin_source([(0, 0), (5e-6, 1), (9e-6, 0)], 1e-6, 1.8) == \
        "pwl(0 0 1e-06 0 5e-06 0 5.001e-06 1.8 9e-06 1.8 9.001e-06 0)"
    for edges in ([(1e-6, 1)], [(0, 0), (5e-6, 1), (4e-6, 0)]):
        with pytest.raises(BenchError):
            pin_source(edges, 1e-6, 1.8)


def test_settle_time_is_the_last_exit_from_the_band():
    samples = [(t * 1e-9, 0.0) for t in range(0, 100)] + [(100e-9, 0.02), (150e-9, 0.005), (200e-9, 0.0015)]
    samples += [(t * 1e-9, 0.0002) for t in range(250, 1001, 50)]
    assert settle_time(samples, 50e-9, 1000e-9, 1e-3) == pytest.approx(150e-9)
    assert settle_time(samples, 250e-9, 1000e-9, 1e-3) == 0.0
    # a band ten times wider is left only at the 20 mV point
    assert settle_time(samples, 50e-9, 1000e-9, 1e-2) == pytest.approx(50e-9)
    for start, end in ((0, 2e-6), (2e-6, 3e-6)):
        with pytest.raises(BenchError):
            settle_time(samples, start, end, 1e-3)


def test_wrdata_read_back_and_garbled(tmp_path):
    good = tmp_path / "vout.txt"
    good.write_text(" 0.000000e+00  1.65e+00\n 1.0e-08  1.66e+00\n")
    assert read_wrdata(good) == [(0.0, 1.65), (1e-8, 1.66)]
    for text in (" 0 1.65\n 1e-8\n", " 1e-8 1.6\n 0 1.65\n", " 0 x\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(BenchError):
            read_wrdata(bad)
    with pytest.raises(BenchError):
        read_wrdata(tmp_path / "missing.txt")


def test_held_copy_keeps_every_element_but_the_sar(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a\n.ends\n" for cell in ANALOG_CELLS))
    corner = Corner(signoff_environment(SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path)))
    cells = held_cells(corner)
    held = pathlib.Path(cells[-1]).read_text()
    original = (CELLS / "hunvelt.spice").read_text()

    def elements(text, prefix):
        return [name for _, line in logical_lines(text) for name in [line.split()[0].lower()]
                if name.startswith(prefix)]

    assert elements(held, "x") == elements(original, "x")
    assert elements(held, "a") == []
    assert "d_cosim" not in held and "adc_bridge" not in held
    assert sorted(elements(held, "vheld_")) == sorted(f"vheld_{net}" for net in SAR_OUTPUTS)


def test_held_levels_are_the_searched_code_with_done():
    levels = held_levels((1, 0b10110, 1), True, 1.8)
    assert [levels[f"sar_code{bit}"] for bit in (5, 4, 3, 2, 1, 0)] == [1.8, 1.8, 0, 1.8, 1.8, 0]
    assert (levels["sar_half"], levels["sar_done"], levels["sar_strobe"], levels["sar_fd_sel"]) == (1.8, 1.8, 0, 1.8)
    assert held_levels((0, 0, 1), False, 1.8)["sar_fd_sel"] == 0
    assert held_levels((0, 0, 1), False, 1.8)["sar_pair_sel"] == 0
    assert held_levels((0, 0, 1), True, 1.8, pair=1)["sar_pair_sel"] == 1.8


REVERSAL_LOG = """fd_residual_v = 0.0119
Error: time reversal (5.44108e-07->5.432198842e-07) in Icarus Shim VPI!
"""


def test_time_reversal_during_reset_is_not_an_error():
    assert deck_errors(REVERSAL_LOG, quiet_before=1e-6) == []


def test_time_reversal_after_release_or_unbounded_fails():
    assert len(deck_errors(REVERSAL_LOG, quiet_before=5e-7)) == 1
    assert len(deck_errors(REVERSAL_LOG)) == 1


def test_other_errors_still_fail_during_reset():
    log = "Error: no such vector vout\nError on line 12\nmeasure failed: error\n"
    assert deck_errors(log, quiet_before=1.0) == ["Error: no such vector vout", "Error on line 12"]
