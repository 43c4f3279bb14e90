#!/usr/bin/env python3
"""hv_sar through the stock OpenROAD flow, then the routed design's slack at each corner alone."""
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow/run.sh"
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/hv_sar.sdc"
WORK = ROOT / "build/flow"
RESULTS = WORK / "results/sky130hd/hv_sar/base"
LOGS = WORK / "logs/sky130hd/hv_sar/base"
REPORTS = WORK / "reports/sky130hd/hv_sar/base"
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300

# corner, its Liberty in config.mk, and the kit's extraction rules
CORNERS = (("slow", "SLOW_LIB_FILES", "max"), ("fast", "FAST_LIB_FILES", "min"))
RC_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

# strobe is a generated clock on its own pin, so check_setup lists it as an output without a
# delay. The data check on its gate in the SDC times the search flag instead.
EXPECTED_SETUP_FINDINGS = {
    ("output port missing set_output_delay", "strobe"),
    ("unconstrained endpoint", "strobe"),
}

# The violator report comes first, because max_fanout_violation_count alone, in a fresh session,
# crashes OpenROAD 26Q2 (signal 11).
STA_SCRIPT = """\
{liberty}
read_db {odb}
read_sdc {sdc}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "max fanout violations [sta::max_fanout_violation_count]"
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {{slew cap fanout}}
report_checks -path_delay min -group_path_count 3 -fields {{slew cap fanout}}
"""


class FlowError(RuntimeError):
    pass


def flow_variables(text, names):
    """Values that the flow's print-NAME targets gave, one 'NAME: value' line each."""
    values = {}
    for name in names:
        lines = re.findall(rf"^{name}: (.*)$", text, re.M)
        if len(lines) != 1 or not lines[0].strip():
            raise FlowError(f"the flow gave {len(lines)} values of {name}")
        values[name] = lines[0].strip()
    return values


def route_violations(log_text, report_text):
    """The detailed router's last violation count, which its DRC report must list entry by entry."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log_text, re.M)
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    final = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report_text, re.M))
    if listed == 0 and report_text.strip():
        raise FlowError("the detailed-route DRC report lists nothing it can be read as")
    if listed != final:
        raise FlowError(f"the router counted {final} violations, but its report lists {listed}")
    return final


def worst_slacks(text):
    """Worst setup and hold slack in ns from report_worst_slack -max and -min."""
    found = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.M):
        if kind in found:
            raise FlowError(f"two worst {kind} slacks in one report")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"unreadable worst {kind} slack {value!r}") from None
        # OpenSTA gives a huge or infinite slack where no path is constrained
        if not math.isfinite(slack) or abs(slack) >= 1e29:
            raise FlowError(f"no constrained {kind} path (slack {value})")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no worst {kind} slack in the report")
    return found["max"], found["min"]


def electrical_violations(text):
    """Slew, capacitance and fanout violators, which must all be zero."""
    counts = {}
    for kind in ("slew", "capacitance", "fanout"):
        lines = re.findall(rf"^max {kind} violations (\S+)\s*$", text, re.M)
        if len(lines) != 1 or not lines[0].isdigit():
            raise FlowError(f"no readable count of max {kind} violations")
        counts[kind] = int(lines[0])
    return counts


def setup_findings(text):
    """check_setup -verbose warnings, as (message, item) pairs with plurals made singular."""
    findings = set()
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = re.match(r"^Warning: There (?:is|are) (\d+) (.+)\.$", line)
        if not match:
            continue
        message = re.sub(r"\b(port|endpoint|register|clock|input|output|path)s\b", r"\1",
                         match.group(2))
        items = []
        for item in lines[index + 1:]:
            if not item.startswith((" ", "\t")) or not item.strip():
                break
            items.append(item.strip())
        if len(items) != int(match.group(1)):
            raise FlowError(f"check_setup gives {match.group(1)} {message} but lists {len(items)}")
        findings.update((message, item) for item in items)
    return findings


def run(command, log, timeout, cwd=ROOT):
    try:
        result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout)
    except FileNotFoundError as missing:
        raise FlowError(f"no {missing.filename} on this machine") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} ran past {timeout} s") from None
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise FlowError(f"{pathlib.Path(command[0]).name} stopped with exit {result.returncode} "
                        f"(log {log.relative_to(ROOT)}):\n{tail}")
    return result.stdout


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path.relative_to(ROOT)}")
    return path.read_text()


def corner_timing(corner, libraries, rules):
    script = WORK / f"sta_{corner}.tcl"
    reads = "\n".join(f"read_liberty {path}" for path in libraries.split())
    script.write_text(STA_SCRIPT.format(liberty=reads, odb=RESULTS / "6_final.odb", sdc=SDC,
                                        rules=rules))
    text = run(["openroad", "-no_init", "-exit", str(script)], WORK / f"sta_{corner}.log",
               STA_TIMEOUT_S)
    violators = {kind: count for kind, count in electrical_violations(text).items() if count}
    if violators:
        raise FlowError(f"max {violators} violations at the {corner} corner")
    unexpected = setup_findings(text) - EXPECTED_SETUP_FINDINGS
    if unexpected:
        raise FlowError(f"check_setup at the {corner} corner: {sorted(unexpected)}")
    return worst_slacks(text)


def main():
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")

    run([str(FLOW_SCRIPT)], WORK / "flow.log", FLOW_TIMEOUT_S)
    violations = route_violations(read_report(LOGS / "5_2_route.log"),
                                  read_report(REPORTS / "5_route_drc.rpt"))

    printed = run(["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
                   f"DESIGN_CONFIG={CONFIG}", "WORK_HOME=.",
                   *[f"print-{variable}" for _, variable, _ in CORNERS]],
                  WORK / "variables.log", STA_TIMEOUT_S, cwd=WORK)
    libraries = flow_variables(printed, [variable for _, variable, _ in CORNERS])

    slacks = {}
    for corner, variable, extraction in CORNERS:
        rules = pathlib.Path(os.environ["PDK_ROOT"]) / RC_RULES.format(extraction)
        slacks[corner] = corner_timing(corner, libraries[variable], rules)

    print(f"route_violations = {violations}")
    for corner, _, _ in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
