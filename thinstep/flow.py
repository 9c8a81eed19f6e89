import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "ihp-sg13g2/thinstep_logic/base"
CORNERS = ("slow", "fast")
THREADS = 1
TIMEOUT = 1500  # seconds, a hang guard below the bench's 30 minutes

HEADING = re.compile(r"corner (\w+) (max|min)")
GROUP_SLACK = re.compile(r"\S+\s+(-?\d+\.\d+)")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
CHECKS = {"max": "setup", "min": "hold"}


class FlowError(RuntimeError):
    """The flow or its reports cannot give the figures."""


def corner_slack(text):
    """Worst slack in ns of each (corner, check) in the corner report, with every group taken."""
    slack = {}
    key = None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("Group") or set(line) == {"-"}:
            continue
        heading = HEADING.fullmatch(line)
        if heading:
            key = (heading[1], CHECKS[heading[2]])
            if key in slack:
                raise FlowError(f"{key[0]} {key[1]} is reported twice")
            slack[key] = None
            continue
        row = GROUP_SLACK.fullmatch(line)
        if key is None or row is None:
            raise FlowError(f"unparsed line '{line}' in the corner report")
        value = float(row[1])
        slack[key] = value if slack[key] is None else min(slack[key], value)
    return slack


def worst_slack(text):
    """Worst setup and hold slack over the slow and fast corners."""
    slack = corner_slack(text)
    worst = {}
    for check in CHECKS.values():
        for corner in CORNERS:
            if slack.get((corner, check)) is None:
                raise FlowError(f"no {check} slack for the {corner} corner")
        worst[check] = min(slack[(corner, check)] for corner in CORNERS)
    return worst["setup"], worst["hold"]


def route_violations(text):
    """Violations left after the last pass of the detailed router."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    return int(counts[-1])


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    if shutil.which("make") is None:
        raise FlowError("make is not on the PATH")

    # Start clean, or make would keep the results of an earlier run.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # A parent make's job server is not passed on, so the flow keeps to one job. The tools'
    # own state (the Yosys history, the GUI's runtime folder) is kept in the run folder too.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    for name in ("XDG_STATE_HOME", "XDG_RUNTIME_DIR"):
        environment[name] = str(work / name.lower())
        (work / name.lower()).mkdir(mode=0o700)
    command = [
        "make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}", "finish",
    ]
    log = work / "make.log"
    with log.open("w") as stream:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=stream,
                                   stderr=subprocess.STDOUT, process_group=0)
        try:
            code = process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            # The whole group goes, or the tool that hangs would outlive make.
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"the flow did not finish in {TIMEOUT} s") from None
    if code != 0:
        tail = " / ".join(log.read_text().strip().splitlines()[-5:])
        raise FlowError(f"make exited with {code}: {tail}")


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise FlowError("SIGNOFF_DIR is not set")
        work = Path(folder).resolve() / "orfs"
        run_flow(work)
        setup, hold = worst_slack(read(work / "reports" / DESIGN / "6_corner_slack.rpt"))
        violations = route_violations(read(work / "logs" / DESIGN / "5_2_route.log"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
