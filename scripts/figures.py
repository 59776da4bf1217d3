"""Figures that a bench prints as name = number."""
import re

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    return figures
