import argparse
import json
import math
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
CORNERS = ("slow", "fast")
SUPPLY = 1.8
ACTIVITY = ("cmp 0.25 transitions a clock cycle, en and bias_ready held, "
            "registers propagated from those, clock 20 MHz")


class FlowError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: '{text}' is not a number")
    return value


def count(text, where):
    if not text.isdigit():
        raise FlowError(f"{where}: '{text}' is not a count")
    return int(text)


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


# FLOW'S OWN REPORTS

def signoff_report(text):
    """Per-corner slacks, DRC markers and antenna nets from the final hook's report."""
    slacks = {}
    counts = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) == 3 and words[0] in CORNERS and words[1] in ("setup", "hold"):
            key = (words[0], words[1])
            if key in slacks:
                raise FlowError(f"6_signoff.rpt: {words[0]} {words[1]} given twice")
            slacks[key] = number(words[2], f"6_signoff.rpt: {line.strip()}")
        elif len(words) == 2 and words[0] in ("drc", "antenna"):
            if words[0] in counts:
                raise FlowError(f"6_signoff.rpt: {words[0]} given twice")
            counts[words[0]] = count(words[1], f"6_signoff.rpt: {line.strip()}")
        else:
            raise FlowError(f"6_signoff.rpt: unparsed line '{line.strip()}'")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowError(f"6_signoff.rpt: no {check} slack at the {corner} corner")
    for name in ("drc", "antenna"):
        if name not in counts:
            raise FlowError(f"6_signoff.rpt: no {name} count")
    return slacks, counts


def power_report(text):
    """Total power in W of each corner, from the report_power part of 6_finish.rpt."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "finish report_power"]
    if len(starts) != 1:
        raise FlowError("6_finish.rpt: no single report_power section")
    totals = {}
    corner = None
    watts = set()
    for line in lines[starts[0] + 1:]:
        if line.startswith("=========="):
            break
        words = line.split()
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
        elif line.rstrip().endswith("Power (Watts)"):
            watts.add(corner)
        elif words and words[0] == "Total":
            if corner is None or corner in totals or corner not in watts:
                raise FlowError(f"6_finish.rpt: Total line without its own corner and unit: '{line.strip()}'")
            if len(words) != 6 or not words[5].endswith("%"):
                raise FlowError(f"6_finish.rpt: unparsed Total line '{line.strip()}'")
            totals[corner] = number(words[4], f"6_finish.rpt: {corner} total power")
    for corner in CORNERS:
        if corner not in totals:
            raise FlowError(f"6_finish.rpt: no total power at the {corner} corner")
    return totals


def route_errors(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"5_2_route.json: {error}") from None
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"5_2_route.json: no {key}")
    value = metrics[key]
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"5_2_route.json: {key} is '{value}'")
    return value


def figures(work):
    reports = os.path.join(work, "reports", "sky130hd", "sar", "base")
    logs = os.path.join(work, "logs", "sky130hd", "sar", "base")
    slacks, counts = signoff_report(read(os.path.join(reports, "6_signoff.rpt")))
    powers = power_report(read(os.path.join(reports, "6_finish.rpt")))
    routed = route_errors(read(os.path.join(logs, "5_2_route.json")))

    # The router's count and the check of the filled layout see the same faults,
    # so the larger stands for both.
    drc = max(routed, counts["drc"])
    worst_power = max(CORNERS, key=lambda corner: powers[corner])
    return {
        "setup_slack_ns": min(slacks[(corner, "setup")] for corner in CORNERS),
        "hold_slack_ns": min(slacks[(corner, "hold")] for corner in CORNERS),
        "violations": drc + counts["antenna"],
        "power_uw": powers[worst_power] * 1e6,
        "current_ua": powers[worst_power] * 1e6 / SUPPLY,
    }, slacks, powers, worst_power


# RUN

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"no OpenROAD flow Makefile under FLOW_HOME '{flow_home}'")
    for tool in ("openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # A run starts from nothing, so no step is skipped on old results.
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    # Yosys's abc hangs under a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", "NUM_CORES=2"]
    log = os.path.join(work, "make.log")
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log) as handle:
            tail = handle.readlines()[-20:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"the flow stopped with exit code {result.returncode}, log in {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenROAD flow of the SAR logic on sky130hd")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "flow", "run"))
    parser.add_argument("--reports-only", action="store_true",
                        help="parse the reports of an earlier run in --work without running the flow")
    args = parser.parse_args(argv)
    work = os.path.abspath(args.work)

    try:
        if not args.reports_only:
            run_flow(work)
        results, slacks, powers, worst_power = figures(work)
    except FlowError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"corner {corner}: setup slack {slacks[(corner, 'setup')]:.4f} ns, "
              f"hold slack {slacks[(corner, 'hold')]:.4f} ns, power {powers[corner] * 1e6:.2f} uW")
    print(f"power from the {worst_power} corner, the larger, over {SUPPLY} V for the current")
    print(f"activity: {ACTIVITY}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
