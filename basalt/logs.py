"""Figures printed by ngspice decks as 'name = number' lines, and the
plain-text tables that the make targets print of them."""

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


def simple_table(header, rows):
    """A reStructuredText simple table of strings, columns as wide as their
    widest cell."""
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])
