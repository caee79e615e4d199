"""Figures that signoff's run folders hold, for the records kept outside CI."""
import os
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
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
