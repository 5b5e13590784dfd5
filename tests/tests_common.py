import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def parse_figures(text):
    """Lines 'name = number' in order; any other line is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line: {line!r}"
        assert match.group(1) not in figures, f"repeated figure {match.group(1)}"
        figures[match.group(1)] = float(match.group(2))
    return figures
