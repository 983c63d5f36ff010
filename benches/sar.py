import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/sar_cal.sv"]
BENCH = "tests/sar/sar_tb.sv"
RESET_TEST = "tests/sar/sar_reset_tb.sv"


def fail(message):
    sys.exit(f"sar: {message}")


def tool(name):
    path = shutil.which(name)
    if path is None:
        fail(f"{name} is not installed")
    return path


def run(command, log, work):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return log.read_text()


def figure(text, name, log):
    match = re.search(rf"^{name} = (-?\d+)$", text, re.MULTILINE)
    if match is None:
        fail(f"no line '{name} = N' in {log}")
    return int(match.group(1))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sar")
    work.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / path) for path in RTL]

    # SELF-CHECKING BENCH IN VERILATOR
    verilator = tool("verilator")
    run([verilator, "--binary", "--timing", "--timescale", "1ns/1ps", "-j", "2",
         "--top-module", "sar_tb", "--Mdir", str(work / "sar_tb"), "-o", "sar_tb",
         *sources, str(ROOT / BENCH)], work / "sar_tb_build.log", work)
    log = work / "sar_tb.log"
    text = run([str(work / "sar_tb" / "sar_tb")], log, work)
    failures = figure(text, "failures", log)
    worst_cycles = figure(text, "worst_cycles", log)

    # RESET TEST IN ICARUS
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = work / "sar_reset_tb.vvp"
    run([iverilog, "-g2012", "-s", "sar_reset_tb", "-o", str(image),
         *sources, str(ROOT / RESET_TEST)], work / "sar_reset_tb_build.log", work)
    log = work / "sar_reset_tb.log"
    text = run([vvp, "-n", str(image)], log, work)
    unknown_outputs = figure(text, "unknown_outputs", log)

    print(f"failures = {failures}")
    print(f"worst_cycles = {worst_cycles}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    main()
