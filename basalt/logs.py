"""Figures printed by ngspice decks as 'name = number' lines."""

import re
from pathlib import Path

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_figures(log):
    """The last value of each 'name = number' line of a log, or {} for a log
    that is not there. Lines whose value is not a number are left out."""
    figures = {}
    log = Path(log)
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return figures
