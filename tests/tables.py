"""Table and figure-line helpers shared by the post-script tests."""

import numpy as np


def write_table(path, names, columns):
    """An ngspice wrdata table: a header of names, then one row of numbers a sample."""
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures
