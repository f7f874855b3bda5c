# ----------------------------------------------------------------------------
# results_table.py  README results table from a sign-off run
# ----------------------------------------------------------------------------
"""Print the README's table of results from spec/values.csv.

    python3 tools/results_table.py [--rst] [spec/values.csv]

Rows follow the order of signoff/taflo.limits.toml and then
signoff/taflo.toml. Each cell lists the values of one corner, with the
supply, temperature or code of each point where a row has several. Columns
are the corners of the limits file in its order. A corner that a row does
not name reads "not run", and so do the corners other than the first
(typical) of a mismatch row. A named corner with no value in the run
reads "no figure". With --rst the table is an reStructuredText list-table
for the datasheet.
"""

import csv
import re
import sys
import tomllib

CONFIGS = ["signoff/taflo.limits.toml", "signoff/taflo.toml"]
POINT = re.compile(r"^(?P<corner>[a-z_]+?)(?: (?P<rest>.*))?$")


def load():
    """Corner names and specification rows in file order, with their limits."""
    corners, found = [], []
    for path in CONFIGS:
        with open(path, "rb") as config:
            settings = tomllib.load(config)
        corners += [corner["name"] for corner in settings.get("corner", [])]
        found += settings.get("spec", [])
    return corners, found


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']}{unit}")
    if "max" in row:
        parts.append(f"≤ {row['max']}{unit}")
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def label(rest):
    """Short label of a point: '1.62 V 0 °C', 'code 30', 'sample 2'."""
    words = []
    for item in (rest or "").split():
        name, _, value = item.partition("=")
        value = value.removesuffix(".0")
        if name == "tramp":
            seconds = float(value)
            words.append(f"ramp {seconds * 1e6:g} µs" if seconds < 1e-3 else f"ramp {seconds * 1e3:g} ms")
            continue
        words.append({"vdd": f"{value} V", "temp": f"{value} °C"}.get(name, f"{name} {value}" if value else name))
    return " ".join(words)


def print_markdown(corners, table):
    print("| Row | Limit | " + " | ".join(corners) + " | From | Bench |")
    print("|---|---|" + "---|" * len(corners) + "---|---|")
    for cells in table:
        print("| " + " | ".join(cells) + " |")


def print_rst(corners, table):
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for cells in [["Row", "Limit", *corners, "From", "Bench"], *table]:
        print(f"   * - {cells[0]}")
        for cell in cells[1:]:
            print(f"     - {cell}")


def main(argv):
    rst = "--rst" in argv
    argv = [item for item in argv if item != "--rst"]
    path = argv[1] if len(argv) > 1 else "spec/values.csv"
    cells, sources = {}, {}
    with open(path) as table:
        for record in csv.DictReader(table):
            match = POINT.match(record["where"])
            corner, rest = match.group("corner"), match.group("rest")
            name = record["row"]
            text = f"{float(record['value']):.4g}"
            if rest:
                text = f"{label(rest)}: {text}"
            cells.setdefault(name, {}).setdefault(corner, []).append(text)
            sources.setdefault(name, set()).add(record["netlist"])

    corners, rows = load()
    table = []
    for row in rows:
        name = row["name"]
        values = cells.get(name, {})
        named = row.get("corners", corners[:1] if "samples" in row else corners)
        columns = ["; ".join(values.get(corner, [])) or ("no figure" if corner in named else "not run")
                   for corner in corners]
        source = ", ".join(sorted(sources.get(name, []))) or "not run"
        bench = row.get("figure", "").partition(".")[0] or "none"
        table.append([name, limit(row), *columns, source, bench])
    (print_rst if rst else print_markdown)(corners, table)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
