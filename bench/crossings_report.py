"""Writes doc/crossings.rst from the output of the crossings runs (make crossings)."""

import argparse
import re
import textwrap
from pathlib import Path

CORNERS = {
    "tt": "tt, 1.80 V, 27 C, res and cap typical",
    "ss_cold": "ss, 1.62 V, -40 C, res and cap high",
    "ff_hot": "ff, 1.98 V, 85 C, res and cap low",
}
CROSSINGS = {
    "ff_hot_low_supply": "ff, 1.62 V, 85 C, res and cap low",
    "ff_cold_high_passives": "ff, 1.98 V, -40 C, res and cap high",
    "ss_hot_low_passives": "ss, 1.62 V, 85 C, res and cap low",
    "ss_cold_high_supply": "ss, 1.98 V, -40 C, res and cap high",
}
FIGURE_LINE = re.compile(r"^(\w+) (\w+)( mismatch)?: (.*)$")
ROW_LINE = re.compile(r"^row (\w+), (.*)$")
ITEM_NAME = re.compile(r"\w+")

TITLE = "Crossings\n=========\n\n"
INTRO = (
    "The channel is signed off at three corners (tt, ss_cold and ff_hot). The specification's ranges also "
    "allow the crossings below, which CI does not run. Each block's shortest bench is run once at each of "
    "them by ``make crossings``, which runs ``signoff sim`` on bench/crossings.toml (the channel's "
    "configuration with these corners added), with the drawn core extracted as in CI, and then writes "
    "this page with bench/crossings_report.py. The figures below come from {name}. The offset bench runs "
    "its 30 mismatch samples, and the power bench runs at the three signed corners as well, for the "
    "datasheet's power over the range. Everything below this paragraph is generated from those runs' "
    "output, so the figures are exactly those printed, at the corner or crossing named in each column. A "
    "row's verdict covers only the corners and crossings of its bench's runs here. signoff calls a run "
    '"on the schematic" when any block in it is a schematic; here the bias, mux and comparator are, and '
    "the core is extracted. The power row of the specification binds at 1.8 V and 27 C (tt) only, so its "
    "verdicts at the other corners and crossings, printed because the runs were asked for them, judge "
    "nothing."
)


def parse(lines):
    figures, rows, errors = {}, [], []
    for line in lines:
        line = line.rstrip()
        row = ROW_LINE.match(line)
        if row:
            rows.append((row[1], row[2]))
            continue
        match = FIGURE_LINE.match(line)
        if not match or match[2] not in CROSSINGS and match[2] not in CORNERS:
            continue
        bench, corner, samples, text = match[1], match[2], match[3], match[4]
        items = [item.partition("=") for item in text.split(", ")]
        # a message that holds an equals sign is no figure, so the line stays whole
        if not all(ITEM_NAME.fullmatch(name) and value for name, _, value in items):
            errors.append(f"{bench} {corner}: {text}")
            continue
        for name, _, value in items:
            if samples:
                name += " (samples: range, sigma)"
            figures.setdefault(bench, {}).setdefault(name, {})[corner] = value
    return figures, rows, errors


def table(bench, names):
    present = {corner for values in names.values() for corner in values}
    columns = [corner for corner in [*CORNERS, *CROSSINGS] if corner in present]
    lines = [f"{bench}", "-" * len(bench), "", ".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - Figure"] + [f"     - {corner}" for corner in columns]
    for name, values in names.items():
        lines.append(f"   * - {name}")
        lines += [f"     - {values.get(corner, 'no value')}" for corner in columns]
    return "\n".join(lines) + "\n\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="crossings_report.py")
    parser.add_argument("--name", required=True, help="how the page cites the runs")
    parser.add_argument("logs", nargs="+", type=Path)
    options = parser.parse_args(arguments)
    if not options.name.strip():
        parser.error("--name is empty")
    log = [line for path in options.logs for line in path.read_text().splitlines()]
    figures, rows, errors = parse(log)
    if not figures:
        raise SystemExit(f"{' '.join(map(str, options.logs))} hold no figures at the crossings")
    text = TITLE + textwrap.fill(INTRO.format(name=options.name.strip()), 99) + "\n\n"
    text += "Crossings\n---------\n\n.. list-table::\n   :header-rows: 1\n\n   * - Name\n     - Conditions\n"
    for name, conditions in CROSSINGS.items():
        text += f"   * - {name}\n     - {conditions}\n"
    text += "\n"
    for bench, names in figures.items():
        text += table(bench, names)
    text += "Rows\n----\n\nEach row's verdict over the crossings, as signoff printed it.\n\n"
    text += "".join(f"- {name}: {verdict}\n" for name, verdict in rows)
    if errors:
        text += "\nLines that did not parse as figures:\n\n" + "".join(f"- {line}\n" for line in errors)
    print(text, end="")


if __name__ == "__main__":
    main()
