# ==============================================================================
#  margins.py
#  Margin of every binding row at wire 1 and 2
# ==============================================================================
"""Usage: python3 -m ulualf.margins [--values build/signoff/ulualf/spec/values.csv]
                                  --run "sign-off run, commit abc1234" [--out doc/tables]

Reads the values that signoff left for each row and place, and writes margins.csv and
margins.rst, one line per binding row and corner: the figure at wire = 1, the figure
of the row's stretch twin at wire = 2, and the margin of each to the specification's
limit. rows.rst lists every row that is not a stretch row with its worst figure at
each corner."""

import argparse
import csv
import io
import pathlib
import re
import sys
import tomllib

from .corners import BUILD, LIMITS, ROOT

SOURCES = {
    "oscillator": "schematic",
    "pump": "schematic",
    "mismatch": "schematic",
    "cycles": "schematic",
    "model": "model",
    "jitter": "model and noise budget, estimate",
}
PLACE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?:\s+wire=(?P<wire>[0-9.]+))?$")


class MarginError(ValueError):
    pass


def binding_rows(limits):
    """Binding rows in order, each with the stretch twin that holds its figure at wire = 2."""
    rows = limits.get("spec")
    if not rows:
        raise MarginError("the limits hold no [[spec]] rows")
    twins = {row["figure"]: row["name"] for row in rows
             if row.get("stretch") and row.get("at", {}).get("wire") == 2}
    found = []
    for row in rows:
        if row.get("stretch") or row["figure"] not in twins:
            continue
        found.append(dict(row, twin=twins[row["figure"]]))
    return found


def margin(value, row):
    """Distance to the nearer limit, positive when met."""
    distances = []
    if "min" in row:
        distances.append(value - float(row["min"]))
    if "max" in row:
        distances.append(float(row["max"]) - value)
    if not distances:
        raise MarginError(f"row {row['name']} has no limit")
    return min(distances)


def read_values(text):
    """{(row, corner, wire): value} from signoff's values.csv."""
    reader = csv.DictReader(io.StringIO(text))
    needed = {"row", "where", "value"}
    if reader.fieldnames is None or not needed <= set(reader.fieldnames):
        raise MarginError("the values file has no row, where and value columns")
    values = {}
    for line in reader:
        place = PLACE.match(line["where"].strip())
        if not place:
            raise MarginError(f"unreadable place {line['where']!r} of row {line['row']}")
        try:
            value = float(line["value"])
        except ValueError as exc:
            raise MarginError(f"row {line['row']} at {line['where']} has no number: {line['value']!r}") from exc
        wire = float(place.group("wire") or 1)
        values[(line["row"], place.group("corner"), wire)] = value
    if not values:
        raise MarginError("the values file holds no values")
    return values


def table(limits, values, run):
    corner_names = [corner["name"] for corner in limits["corner"]]
    lines = []
    for row in binding_rows(limits):
        corners = row.get("corners", corner_names)
        bench = row["figure"].split(".")[0]
        for corner in corners:
            first = values.get((row["name"], corner, 1.0))
            second = values.get((row["twin"], corner, 2.0))
            lines.append({
                "row": row["name"],
                "corner": corner,
                "unit": row.get("unit", ""),
                "min": row.get("min", ""),
                "max": row.get("max", ""),
                "wire1": "" if first is None else f"{first:.4g}",
                "margin_wire1": "" if first is None else f"{margin(first, row):.4g}",
                "wire2": "" if second is None else f"{second:.4g}",
                "margin_wire2": "" if second is None else f"{margin(second, row):.4g}",
                "source": SOURCES.get(bench, "schematic"),
                "bench": bench,
                "run": run,
            })
    return lines


def limit_text(row):
    parts = []
    for key, words in (("min", "at least"), ("max", "at most")):
        if row.get(key, "") != "":
            parts.append(f"{words} {float(row[key]):g}")
    return ", ".join(parts)


def rows_table(limits, values):
    """Every row that is not a stretch row: its figure at each corner, or a dash where it is not run."""
    corner_names = [corner["name"] for corner in limits["corner"]]
    lines = []
    for row in limits["spec"]:
        if row.get("stretch"):
            continue
        line = {"row": row["name"]}
        for corner in corner_names:
            value = values.get((row["name"], corner, 1.0))
            if corner not in row.get("corners", corner_names):
                line[corner] = "-"
            elif value is None:
                line[corner] = "not measured"
            else:
                line[corner] = f"{value:.4g}" + ("" if margin(value, row) >= 0 else " (missed)")
        line["limit"] = " ".join(part for part in (limit_text(row), row.get("unit", "")) if part)
        lines.append(line)
    return lines


def rst(title, header, lines, note):
    """A list-table of LINES (dicts) with HEADER as (key, heading) pairs."""
    text = [f".. {note}", "", f".. list-table:: {title}", "   :header-rows: 1", ""]
    for index, (_, heading) in enumerate(header):
        text.append(("   * - " if index == 0 else "     - ") + heading)
    for line in lines:
        for index, (key, _) in enumerate(header):
            cell = str(line[key]) if line[key] != "" else "not measured"
            text.append(("   * - " if index == 0 else "     - ") + cell)
    return "\n".join(text) + "\n"


MARGIN_HEADER = (("row", "Row"), ("corner", "Corner"), ("limit", "Limit"), ("wire1", "wire = 1"),
                 ("margin_wire1", "Margin"), ("wire2", "wire = 2"), ("margin_wire2", "Margin"),
                 ("source", "Source"))


def write(lines, out, generator_note):
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        handle.write(f"# Generated by ulualf/margins.py {generator_note}; do not edit. Empty: not measured.\n")
        writer = csv.DictWriter(handle, fieldnames=list(lines[0]))
        writer.writeheader()
        writer.writerows(lines)


def main():
    parser = argparse.ArgumentParser(description="Margins of the binding rows at wire = 1 and 2")
    parser.add_argument("--values", default=str(BUILD / "signoff" / "ulualf" / "spec" / "values.csv"))
    parser.add_argument("--run", required=True, help="the run that made the values, named in every line")
    parser.add_argument("--out", default=str(ROOT / "doc" / "tables"), help="folder of the three tables")
    args = parser.parse_args()
    path = pathlib.Path(args.values)
    try:
        if not path.is_file():
            raise MarginError(f"{path} is missing: run the sign-off first")
        with open(LIMITS, "rb") as handle:
            limits = tomllib.load(handle)
        values = read_values(path.read_text())
        lines = table(limits, values, args.run)
        every = rows_table(limits, values)
    except MarginError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
    out = pathlib.Path(args.out)
    note = f"Generated by ulualf/margins.py from the values of the {args.run}; do not edit."
    write(lines, out / "margins.csv", f"from the values of the {args.run}")
    for line in lines:
        line["limit"] = " ".join(part for part in (limit_text(line), line["unit"]) if part)
    (out / "margins.rst").write_text(rst(f"Binding rows at wire = 1 and 2 ({args.run})", MARGIN_HEADER, lines, note))
    corner_names = [corner["name"] for corner in limits["corner"]]
    header = [("row", "Row")] + [(name, name) for name in corner_names] + [("limit", "Limit")]
    (out / "rows.rst").write_text(rst(f"Specification rows ({args.run})", header, every, note))
    missing = [f"{line['row']} {line['corner']}" for line in lines if not line["wire1"] or not line["wire2"]]
    if missing:
        print("not measured: " + ", ".join(missing), file=sys.stderr)


if __name__ == "__main__":
    main()
