import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["slow", "fast"]


class FlowError(Exception):
    pass


def run(command, log, env=None):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{' '.join(map(str, command))} exited with {status}, see {log}")


def last_number(path, pattern):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    found = re.findall(pattern, path.read_text(errors="replace"), re.MULTILINE)
    if not found:
        raise FlowError(f"no line matching '{pattern}' in {path}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise FlowError(f"'{found[-1]}' in {path} is not a number")
    return value


def liberty(work, corner):
    # The Liberty of each corner as the flow itself read it
    name = f"{corner.upper()}_LIB_FILES"
    query = subprocess.run(
        ["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT}/flow/config.mk",
         f"WORK_HOME={work}", f"print-{name}"],
        capture_output=True, text=True)
    match = re.search(rf"^{name}: *(.+)$", query.stdout, re.MULTILINE)
    if query.returncode != 0 or not match or not match.group(1).split():
        raise FlowError(f"the flow does not name its {name}")
    return match.group(1).split()


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / "ihp-sg13g2" / "sar_cal" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "sar_cal" / "base"

    # STOCK FLOW
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    run(["bash", "flow/run.sh"], work / "flow.log", environment)

    # The detailed router prints its count after each pass, so the last one is the final route's.
    violations = last_number(logs / "5_2_route.log",
                             r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")

    # SLACK, ONE CORNER A SESSION
    setup, hold = [], []
    for corner in CORNERS:
        libraries = liberty(work, corner)
        log = work / f"slack_{corner}.log"
        environment = dict(os.environ, SLACK_LIBERTY=" ".join(libraries), SLACK_RESULTS=str(results))
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", "flow/slack.tcl"],
            log, environment)
        setup.append(last_number(log, r"^setup_slack_ns = (\S+)$"))
        hold.append(last_number(log, r"^hold_slack_ns = (\S+)$"))

    print(f"route_violations = {int(violations)}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
