"""Figures that signoff's run folders hold, for the records kept outside CI."""
import argparse
import glob
import os
import re
import sys
import time

from promixcal.measure import MeasureError

# "name = number", and ngspice's measure line "name = number at= where"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s+at=\s*\S+)?\s*$")
LOGS = ("run.log", "post.log", "command.log")


def figures(folder):
    """Every 'name = number' line that a run's deck, post or command printed."""
    found = {}
    for name in LOGS:
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def run_date(spec):
    """The day of the newest log under a spec folder (BENCH/CORNER/*.log)."""
    logs = glob.glob(os.path.join(spec, "*", "*", "*.log"))
    if not logs:
        raise MeasureError(f"no run under {spec}")
    return time.strftime("%Y-%m-%d", time.gmtime(max(os.path.getmtime(log) for log in logs)))


def print_table(name, description, root, table, argv=None):
    """A record's command: the table that table(root) writes, or its error and exit 1."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--root", default=root)
    arguments = parser.parse_args(argv)
    try:
        print(table(arguments.root), end="")
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
