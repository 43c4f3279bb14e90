"""The SAR's Icarus smoke test: every case that fails must be a listed miss."""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
MISSES = ROOT / "tests/cases/sar_smoke_misses.txt"


def listed_misses():
    lines = MISSES.read_text().splitlines()
    return {line.strip() for line in lines if line.strip() and not line.startswith("#")}


def test_sar_smoke(tmp_path):
    image = tmp_path / "smoke.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/hv_sar.sv"),
                    str(ROOT / "tests/rtl/hv_sar_smoke_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    cases = re.findall(r"^(PASS|FAIL) ([^:]+):", run.stdout, re.M)
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", run.stdout, re.M)
    assert cases and summary, run.stdout
    passed, failed = map(int, summary[-1])
    assert passed + failed == len(cases), run.stdout
    unlisted = {name for verdict, name in cases if verdict == "FAIL"} - listed_misses()
    assert not unlisted, f"failing cases not listed in {MISSES.name}: {sorted(unlisted)}"
    for verdict, name in cases:
        if verdict == "FAIL":
            print(f"listed miss: {name}")
