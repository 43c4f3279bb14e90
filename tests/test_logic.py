import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

MISSES = ROOT / "tests/cases/sar_bench_misses.txt"


def listed_misses():
    lines = MISSES.read_text().splitlines()
    return {line.strip() for line in lines if line.strip() and not line.startswith("#")}


def case_names(lines):
    return {re.match(r"FAIL ([^:]+):", line).group(1) for line in lines}


def quarters_text(quarters):
    return f"{'-' if quarters < 0 else '+'}{abs(quarters) // 4}.{25 * (abs(quarters) % 4):02d} C"


def planted(tmp_path, old, new):
    """A copy of the RTL with one slip, for the known answers below."""
    text = logic.RTL.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "hv_sar.sv"
    copy.write_text(text.replace(old, new))
    return copy


# count lines

def test_count_with_its_failure_lines():
    text = "FAIL a: one\nnote\nFAIL b: two\ncases = 9\nfailures = 2\n"
    assert logic.read_count(text, "failures") == (2, ["FAIL a: one", "FAIL b: two"])
    assert logic.read_count("reset_unknowns = 0\n", "reset_unknowns") == (0, [])


@pytest.mark.parametrize("text", [
    "FAIL a: one\nfailures = 2\n",
    "FAIL a: one\nFAIL b: two\nfailures = 1\n",
    "failures = 0\nFAIL a: late\n",
])
def test_count_that_disagrees_with_its_lines_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_count(text, "failures")


@pytest.mark.parametrize("text", [
    "", "cases = 4\n", "failures = two\n", "failures = -1\n", "failures=0\n",
    "failures = 0\nfailures = 0\n",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_count(text, "failures")


def test_bench_that_ran_no_case_fails():
    for text in ("failures = 0\n", "cases = 0\nfailures = 0\n"):
        with pytest.raises(logic.LogicError):
            logic.read_cases(text)


# runs that must not pass

def test_testbench_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb;\n  initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(logic.LogicError):
        logic.simulate(broken, tmp_path)


def test_testbench_that_stops_early_fails(tmp_path):
    stopping = tmp_path / "stopping_tb.sv"
    stopping.write_text("module stopping_tb;\n  initial $fatal(1, \"stopped\");\nendmodule\n")
    with pytest.raises(logic.LogicError):
        logic.simulate(stopping, tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError):
        logic.measure(tmp_path)


# known answers from planted slips

def test_reset_test_counts_an_output_left_out_of_reset(tmp_path):
    rtl = planted(tmp_path,
                  "            half      <= 1'b0;\n            done      <= 1'b0;\n"
                  "            pair_sel  <= 1'b0;\n            both      <= 1'b0;\n",
                  "            done      <= 1'b0;\n"
                  "            pair_sel  <= 1'b0;\n            both      <= 1'b0;\n")
    count, lines = logic.read_count(logic.simulate(logic.RESET_TEST, tmp_path, rtl), "reset_unknowns")
    assert count == 6
    assert all(": half unknown from 501 ns" in line for line in lines)


def test_reset_test_counts_a_mode_left_out_of_reset(tmp_path):
    rtl = planted(tmp_path, "            released <= 1'b0;\n            fd_sel   <= 1'b0;\n",
                  "            released <= 1'b0;\n")
    count, lines = logic.read_count(logic.simulate(logic.RESET_TEST, tmp_path, rtl), "reset_unknowns")
    assert count == 6
    assert all(": fd_sel unknown from 501 ns" in line for line in lines)


def test_reset_test_counts_pair_flags_left_out_of_reset(tmp_path):
    rtl = planted(tmp_path, "            valid     <= 2'b00;\n", "")
    count, lines = logic.read_count(logic.simulate(logic.RESET_TEST, tmp_path, rtl), "reset_unknowns")
    assert count == 2
    assert {line.split(": ")[1] for line in lines} == {"half unknown from 20500 ns",
                                                       "done unknown from 20500 ns"}
    assert all(line.startswith("FAIL released at 5700 ns with fd 0 and pair 1:") for line in lines)


def test_bench_finds_keep_test_without_sign_at_every_offset_up_to_zero(tmp_path):
    rtl = planted(tmp_path, "assign keep         = (cmp == code[5]);", "assign keep         = cmp;")
    _, lines = logic.read_count(logic.simulate(logic.TESTBENCH, tmp_path, rtl), "failures")
    sweep = {name for name in case_names(lines) if name.startswith("power-up ")}
    assert sweep == {f"power-up {quarters_text(q)}" for q in range(-34, 1)}


def test_bench_finds_strobe_in_clock_high_half(tmp_path):
    rtl = planted(tmp_path, "assign strobe = searching & ~clk;", "assign strobe = searching & clk;")
    count, lines = logic.read_count(logic.simulate(logic.TESTBENCH, tmp_path, rtl), "failures")
    assert "FAIL d_cosim start, clock through reset: cycle 5 after reset, clock high: " \
        "code 000000 half 0 done 0 strobe 1" in "\n".join(lines)
    assert count >= 69


def test_bench_finds_mode_that_follows_the_pin(tmp_path):
    rtl = planted(tmp_path, "        end else if (accept) begin\n            fd_sel   <= fd_sync[1];",
                  "        end else begin\n            fd_sel   <= fd_sync[1];")
    _, lines = logic.read_count(logic.simulate(logic.TESTBENCH, tmp_path, rtl), "failures")
    failing = case_names(lines)
    assert {"fd pulsed for 1 cycle while calibrated, fd_sel 0",
            "fd pulsed for 6 cycles while calibrated, fd_sel 1",
            "fd raised in wait cycle 1", "fd raised in search cycle 10",
            "fd moved in cycle 3 after a cal_req",
            "fd moved with trim_load high and after, fd_sel 0"} <= failing
    assert all(name.startswith(("fd ", "mode change ", "cal_req in the wait ", "cal_req timing "))
               for name in failing)


def test_bench_finds_mode_change_without_its_wait(tmp_path):
    rtl = planted(tmp_path, "if (fd_sync[1] == fd_sel) begin", "if (1'b1) begin")
    _, lines = logic.read_count(logic.simulate(logic.TESTBENCH, tmp_path, rtl), "failures")
    failing = case_names(lines)
    changes = {f"mode change to fd_sel {(index + 1) % 2}, {quarters_text(6 * index - 33)}"
               for index in range(12)}
    assert changes <= failing
    assert not any(name.startswith(("cal_req with fd_sel ", "fd high at reset release")) for name in failing)


# Cases added with the second sensing pair. A slip in the pair logic must fail only these.
PAIR_CASES = ("pair ", "code and pair_sel ", "fd and pair ", "cal_req with done low ",
              "cal_req with offsets ", "rst_n in pair 1 ", "trim_load in pair 1 ",
              "second cal_req in pair 1 ", "second cal_req in the wait between the pairs ")


def test_bench_finds_pair_sel_that_ignores_an_idle_change(tmp_path):
    rtl = planted(tmp_path, "        end else if (selected != pair_sel) begin\n",
                  "        end else if (1'b0) begin\n")
    _, lines = logic.read_count(logic.simulate(logic.TESTBENCH, tmp_path, rtl), "failures")
    failing = case_names(lines)
    assert {"pair raised while idle to a pair with a code",
            "pair lowered while idle to a pair with no code",
            "pair raised in search cycle 10",
            "pair lowered in pair 1 step 5 of a requested search",
            "code and pair_sel on one edge, idle between two codes",
            "fd and pair moved together while idle, to a pair with a code",
            "pair moved with trim_load high and with its fall"} <= failing
    assert all(name.startswith(PAIR_CASES) for name in failing)


def test_bench_finds_an_idle_change_that_ignores_the_valid_flag(tmp_path):
    rtl = planted(tmp_path,
                  "            code     <= valid[selected] ? kept[selected] : 6'b0;\n"
                  "            half     <= valid[selected];\n"
                  "            done     <= valid[selected];\n        end\n\n",
                  "            code     <= kept[selected];\n"
                  "            half     <= 1'b1;\n"
                  "            done     <= 1'b1;\n        end\n\n")
    _, lines = logic.read_count(logic.simulate(logic.TESTBENCH, tmp_path, rtl), "failures")
    failing = case_names(lines)
    assert {"pair raised while idle to a pair with no code",
            "pair lowered while idle to a pair with no code",
            "code and pair_sel on one edge, idle to a pair with no code",
            "fd and pair moved together while idle, to a pair with no code",
            "cal_req with done low on a pair with no code"} <= failing
    assert not failing & {"pair raised while idle to a pair with a code",
                          "pair lowered while idle to a pair with a code"}
    assert all(name.startswith(PAIR_CASES) for name in failing)


def test_bench_finds_a_request_check_on_done(tmp_path):
    rtl = planted(tmp_path, "idle_sync    <= {idle_sync[0], idle};", "idle_sync    <= {idle_sync[0], done};")
    _, lines = logic.read_count(logic.simulate(logic.TESTBENCH, tmp_path, rtl), "failures")
    failing = case_names(lines)
    assert {"cal_req with done low on a pair with no code",
            "cal_req with done low on a pair with no code, mode change"} <= failing
    assert all(name.startswith(PAIR_CASES) for name in failing)


# the project's RTL

def test_every_failing_case_is_listed(tmp_path):
    cases, failures, unknowns, lines = logic.measure(tmp_path)
    assert cases > 100
    unlisted = case_names(lines) - listed_misses()
    assert not unlisted, f"failing cases not listed in {MISSES.name}: {sorted(unlisted)}"
    for line in lines:
        print(f"listed miss: {line}")
