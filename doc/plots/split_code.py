"""Split at sense enable against trim code for each corner, from the first table of doc/split_table.rst.

python3 doc/plots/split_code.py doc/split_table.rst doc/plots/split_code.png
"""

import math
import pathlib
import re
import sys

TITLE = "Split at sense enable (mV), extracted slice"


class TableError(Exception):
    pass


def rows(text):
    """The table's rows as lists of cell strings, header first."""
    start = text.find(f".. list-table:: {TITLE}")
    if start < 0:
        raise TableError(f"no table titled '{TITLE}'")
    body = []
    for line in text[start:].splitlines()[1:]:
        if line and not line.startswith(" "):
            break
        body.append(line)
    found = []
    for line in body:
        item = re.match(r"^   \* - (.*)$", line)
        cell = re.match(r"^     - (.*)$", line)
        if item:
            found.append([item.group(1).strip()])
        elif cell:
            if not found:
                raise TableError("a cell before the first row")
            found[-1].append(cell.group(1).strip())
    if len(found) < 2:
        raise TableError("the table has no rows")
    if any(len(row) != len(found[0]) for row in found):
        raise TableError("the rows have unequal lengths")
    return found


def columns(text):
    """{corner: [(code, split in mV or None, read wrong bits)]} for every corner column."""
    table = rows(text)
    header, body = table[0], table[1:]
    if header[:2] != ["Code", "Chain node"]:
        raise TableError(f"unexpected header {header[:2]}")
    found = {}
    for column, corner in enumerate(header[2:], start=2):
        points = []
        for row in body:
            try:
                code = int(row[0])
            except ValueError:
                raise TableError(f"code {row[0]} is not a number") from None
            cell = row[column]
            wrong = cell.endswith("*")
            cell = cell.rstrip("*")
            if cell == "none":
                points.append((code, None, wrong))
                continue
            try:
                value = float(cell)
            except ValueError:
                raise TableError(f"split {row[column]} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"split {row[column]} is not finite")
            points.append((code, value, wrong))
        found[corner] = points
    if sorted(code for code, _, _ in next(iter(found.values()))) != list(range(8)):
        raise TableError("the table does not hold codes 0 to 7")
    return found


def plot(found, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for corner, points in found.items():
        shown = [(code, value, wrong) for code, value, wrong in points if value is not None]
        line, = axes.plot([code for code, _, _ in shown], [value for _, value, _ in shown], marker="o", markersize=3, label=corner)
        wrong = [(code, value) for code, value, bad in shown if bad]
        if wrong:
            axes.plot(*zip(*wrong), linestyle="none", marker="x", markersize=7, color=line.get_color())
    axes.axhline(60, color="grey", linestyle="--", linewidth=1)
    axes.text(7, 62, "60 mV", ha="right", fontsize=8, color="grey")
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("Split at sense enable (mV)")
    axes.set_title("Split against code, extracted slice (x: wrong bits at that code)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    try:
        plot(columns(pathlib.Path(sys.argv[1]).read_text()), sys.argv[2])
    except (TableError, OSError) as error:
        print(f"split plot: {error}", file=sys.stderr)
        sys.exit(1)
