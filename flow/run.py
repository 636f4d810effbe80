#!/usr/bin/env python3
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
DESIGN = "sky130hd/wadrail_trim/base"

# Flow metrics whose sum is the violation count
VIOLATIONS = {
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "5_3_fillcell.json": ["design__violations"],
}


class FlowError(RuntimeError):
    """The flow or the timing run failed, or left a report that can't be read."""


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    return ROOT / "build" / "flow"


def make_command(work, *targets):
    return ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]


def flow_variable(environment, work, name):
    result = subprocess.run(make_command(work, f"print-{name}"), env=environment,
                            capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}: "):
            return line.split(": ", 1)[1].strip()
    raise FlowError(f"the flow does not define {name}")


def count_violations(logs):
    total = 0
    for report, keys in VIOLATIONS.items():
        path = logs / report
        if not path.is_file():
            raise FlowError(f"{path} is missing")
        try:
            metrics = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise FlowError(f"{path}: {error}") from None
        for key in keys:
            if not isinstance(metrics.get(key), int):
                raise FlowError(f"{path} has no count {key}")
            print(f"flow: {key} {metrics[key]}")
            total += metrics[key]
    return total


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set; it names the flow folder of OpenROAD-flow-scripts")
    work = work_folder()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    environment = dict(os.environ, WADRAIL_ROOT=str(ROOT))
    environment.setdefault("NUM_CORES", "2")

    # stock flow to the finished layout
    with open(work / "make.log", "w") as log:
        result = subprocess.run(make_command(work), env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print((work / "make.log").read_text()[-4000:])
        raise FlowError(f"the flow stopped with exit code {result.returncode}, log in {work / 'make.log'}")

    violations = count_violations(work / "logs" / DESIGN)

    # slack at both corners, with the derate of the SDC
    environment.update(
        FLOW_RESULTS=str(work / "results" / DESIGN),
        SLOW_LIB_FILE=flow_variable(environment, work, "SLOW_LIB_FILES"),
        FAST_LIB_FILE=flow_variable(environment, work, "FAST_LIB_FILES"),
    )
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)], env=environment,
                            capture_output=True, text=True)
    (work / "timing.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout[-4000:], result.stderr[-4000:])
        raise FlowError(f"timing stopped with exit code {result.returncode}")
    print(result.stdout, end="")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
