# Margin table of the specification's rows from one signoff run
#
# Reads spec/values.csv of the run and the limits of signoff/pll.toml with what it includes. A row that
# signoff leaves without a value at some corner (it prints such a row as not measured at every corner)
# takes that corner's figure from the bench's own log in the same run folder, and says so.

import argparse
import csv
import itertools
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
# Figures that are a yes or a count of failures have no margin in percent
FLAGS = {"loop.locked", "logic.failures", "reset.unknown_outputs", "sampler.sign_errors", "flow.route_violations"}
SOURCE = {"loop": "transistor loop", "model": "model", "logic": "logic bench", "reset": "logic bench", "flow": "logic flow"}


class TableError(RuntimeError):
    pass


def rows(config):
    """Every row of a configuration and the files it includes, in order."""
    table = tomllib.loads(Path(config).read_text())
    found = []
    if "include" in table:
        found += rows(ROOT / table["include"])
    return found + table.get("spec", [])


def places(row):
    """(corner, temp, wire) of every place a row holds; temp None at the corner's own."""
    at = row.get("at", {})
    temps = at.get("temp", [None])
    temps = temps if isinstance(temps, list) else [temps]
    wire = at.get("wire", 1)
    return [(corner, temp, wire) for corner, temp in itertools.product(row.get("corners", CORNERS), temps)]


def where(corner, temp, wire):
    """signoff's name of a place, as in values.csv."""
    text = corner
    if temp is not None:
        text += f" temp={temp:g}"
    if wire != 1:
        text += f" wire={wire:g}"
    return text


def read_values(path):
    """{(row, where): [values]} of a values.csv; a garbled line fails."""
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: line {reader.line_num} has no number: {line}") from None
            found.setdefault((line["row"], line["where"]), []).append(value)
    return found


def from_log(run, figure, place):
    """A figure from the bench's own log in the run folder, or None."""
    bench, name = figure.split(".", 1)
    log = Path(run) / "spec" / bench / place.replace(" ", "_").replace("=", "_") / "command.log"
    if not log.exists():
        return None
    return spice.figures(log.read_text(errors="replace")).get(name)


def margin_pct(value, low, high):
    """Least margin to the row's limits, in percent of each limit's size; negative when missed.
    A limit of zero has no size, so its margin is the signed distance in the row's own unit."""
    margins = []
    if low is not None:
        margins.append((value - low) / abs(low) * 100 if low else value)
    if high is not None:
        margins.append((high - value) / abs(high) * 100 if high else (-value if value else 0.0))
    return min(margins)


def zero_limit(row):
    return row.get("min") == 0 or row.get("max") == 0


def worst(values, low, high):
    """The value of a place with the least margin (bandwidth prints several a place)."""
    return min(values, key=lambda value: margin_pct(value, low, high))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def cell(row, run, values, place):
    """(figure, margin, note) of a row at one place."""
    low, high = row.get("min"), row.get("max")
    note = ""
    if (row["name"], place) in values:
        value = worst(values[(row["name"], place)], low, high)
    else:
        value = from_log(run, row["figure"], place)
        note = "bench log (signoff: not measured)" if value is not None else "no value in this run"
    if value is None:
        return "—", "—", note
    if row["figure"] in FLAGS or zero_limit(row):
        return f"{value:g}", "met" if margin_pct(value, low, high) >= 0 else "missed", note
    return f"{value:.4g}", f"{margin_pct(value, low, high):.1f}", note


def build(config, run):
    """Markdown table: a line for each row, corner and temperature, with wire 1 and wire 2 side by side."""
    values = read_values(Path(run) / "spec" / "values.csv")
    table = [row for row in rows(config) if not row.get("stretch")]
    doubled = {row["name"][:-3]: row for row in table if row["name"].endswith("_2x")}
    lines = []
    for row in table:
        if row["name"].endswith("_2x") and row["name"][:-3] in {other["name"] for other in table}:
            continue
        pair = doubled.get(row["name"])
        bench = row["figure"].split(".")[0]
        for corner, temp, wire in places(row):
            one = cell(row, run, values, where(corner, temp, wire)) if wire == 1 else ("", "", "")
            two = ("", "", "")
            if wire == 2:
                two = cell(row, run, values, where(corner, temp, 2))
            elif pair is not None and corner in pair.get("corners", CORNERS):
                two = cell(pair, run, values, where(corner, temp, 2))
            note = "; ".join(text for text in (f"wire 1: {one[2]}" if one[2] else "", f"wire 2: {two[2]}" if two[2] else "") if text)
            temp_text = f"{temp:g} °C" if temp is not None else "corner's"
            lines.append(f"| {row['name']} | {corner} | {temp_text} | {limit_text(row)} | {one[0]} | {one[1]} | "
                         f"{two[0]} | {two[1]} | {SOURCE.get(bench, 'schematic')} | {note} |")
    head = ["| Row | Corner | Temperature | Limit | Wire 1 | Margin (%) | Wire 2 | Margin (%) | From | Note |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    return "\n".join(head + lines) + "\n"


BEGIN = "<!-- margin table: generated by scripts/margin_table.py, do not edit by hand -->"
END = "<!-- margin table: end -->"


def insert(document, table):
    """document with the text between its two markers replaced by table."""
    start, stop = document.find(BEGIN), document.find(END)
    if start < 0 or stop < start:
        raise ValueError("the document lacks the margin table's markers")
    return document[:start + len(BEGIN)] + "\n" + table + document[stop:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Margin table from one signoff run (writes markdown)")
    parser.add_argument("run", type=Path, help="the run's folder, build/signoff/pll of the run")
    parser.add_argument("--label", required=True, help="the run, as the table names it")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "pll.toml")
    target = parser.add_mutually_exclusive_group()
    target.add_argument("--out", type=Path, help="markdown file to write")
    target.add_argument("--into", type=Path, help="markdown file whose marked section the table replaces")
    args = parser.parse_args(argv)
    text = (f"Generated by scripts/margin_table.py from spec/values.csv of {args.label}.\n"
            "The margin is the distance to the nearer limit in percent of that limit's size (of the dB figure for "
            "the spur), negative when missed. Flags and failure counts show met or missed. Stretch rows are left out.\n\n"
            + build(args.config, args.run))
    if args.into:
        try:
            args.into.write_text(insert(args.into.read_text(), text))
        except (OSError, ValueError) as error:
            print(f"margin_table: {args.into}: {error}", file=sys.stderr)
            return 1
        print(f"margin_table: wrote the table into {args.into}")
    elif args.out:
        args.out.write_text("# Margin table\n\n" + text)
    else:
        sys.stdout.write("# Margin table\n\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
