# ---------------------------------------------------------------------------
# characteristics.py   Results table of a sign-off run
# ---------------------------------------------------------------------------
# Usage: python3 doc/characteristics.py md|rst [RUN]
#
# Reads the rows of signoff/ascrel.toml and its limits file, and the values
# that a whole `signoff run signoff/ascrel.toml` left in RUN/spec/values.csv
# (default build/signoff/ascrel). Prints one line a row: limit, worst value,
# the corner of the worst value, the corners run and the netlist. The
# README table and doc/characteristics.rst are printed by this script.

import csv
import os
import sys
import tomllib

CONFIG = os.path.join("signoff", "ascrel.toml")


def fail(text):
    sys.exit("characteristics.py: " + text)


def load_rows(path):
    if not os.path.exists(path):
        fail("missing " + path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    if "include" in config:
        rows += load_rows(config["include"])
    rows += config.get("spec", [])
    return rows


def number(value):
    return "%.4g" % value


def limit_text(row):
    unit = (" " + row["unit"]) if row.get("unit") else ""
    if "max" in row and "min" in row:
        text = "%s to %s%s" % (number(row["min"]), number(row["max"]), unit)
    elif "max" in row:
        text = "at most %s%s" % (number(row["max"]), unit)
    elif "min" in row:
        text = "at least %s%s" % (number(row["min"]), unit)
    else:
        fail("row " + row["name"] + " has no limit")
    return text + (" (stretch)" if row.get("stretch") else "")


# A place is a corner, "CORNER sample N" or "CORNER NAME=VALUE ...". Rows
# run at deck parameters print their corners once and each parameter's
# values after them.
def corners_text(places):
    corners = []
    samples = {}
    settings = {}
    for place in places:
        words = place.split()
        if " sample " in place:
            corner = place.split(" sample ")[0]
            samples[corner] = samples.get(corner, 0) + 1
            continue
        corner = words[0]
        if corner not in corners:
            corners.append(corner)
        for word in words[1:]:
            name, _, value = word.partition("=")
            if value not in settings.setdefault(name, []):
                settings[name].append(value)
    parts = corners + ["%s, %d samples" % (corner, count) for corner, count in samples.items()]
    text = ", ".join(parts)
    for name in sorted(settings):
        text += "; %s %s" % (name, ", ".join(settings[name]))
    return text


def source_text(row, netlist):
    if row["figure"].startswith("model."):
        return "model against transistors"
    if netlist == "schematic":
        return "schematic, fine networks extracted with fingers merged"
    return netlist


if len(sys.argv) < 2 or sys.argv[1] not in ("md", "rst"):
    fail("usage: characteristics.py md|rst [RUN]")
style = sys.argv[1]
run   = sys.argv[2] if len(sys.argv) > 2 else os.path.join("build", "signoff", "ascrel")

values_path = os.path.join(run, "spec", "values.csv")
if not os.path.exists(values_path):
    fail("missing " + values_path)
values = {}
with open(values_path) as handle:
    for record in csv.DictReader(handle):
        try:
            value = float(record["value"])
        except ValueError:
            fail("unread value in " + values_path + ": " + str(record))
        values.setdefault(record["row"], []).append((value, record["where"], record["netlist"]))

lines = []
for row in load_rows(CONFIG):
    unit = (" " + row["unit"]) if row.get("unit") else ""
    found = values.get(row["name"], [])
    if not found:
        lines.append([row["name"], row["figure"], limit_text(row), "not measured", "", "", "pending"])
        continue
    pick = max if "max" in row else min
    worst = pick(found, key=lambda entry: entry[0])
    lines.append([row["name"], row["figure"], limit_text(row), number(worst[0]) + unit, worst[1],
                  corners_text([entry[1] for entry in found]), source_text(row, worst[2])])

heads = ["Row", "Figure", "Limit", "Worst", "At", "Corners", "Netlist"]
if style == "md":
    print("| " + " | ".join(heads) + " |")
    print("|" + "---|" * len(heads))
    for line in lines:
        print("| " + " | ".join(line) + " |")
else:
    print(".. Printed by doc/characteristics.py from " + values_path + ".")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for line in [heads] + lines:
        print("   * - " + line[0])
        for field in line[1:]:
            print("     - " + field)
