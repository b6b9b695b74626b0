"""The datasheet's table of rows and corners, typed out from a sign-off run's values.csv."""
import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "bronc.limits.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def read_values(path):
    """{row: {corner: [values]}} from values.csv; a mismatch sample counts under its corner."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no {path}: run signoff first")
    values = defaultdict(lambda: defaultdict(list))
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no row, where and value columns")
        for line in reader:
            if not line["value"]:
                continue
            corner = line["where"].split()[0]
            values[line["row"]][corner].append(float(line["value"]))
    if not values:
        raise ValueError(f"{path} holds no value")
    return values


def margin(spec, value):
    """Distance from the limit, positive when the value is inside it."""
    if "max" in spec and "min" in spec:
        return min(spec["max"] - value, value - spec["min"])
    return spec["max"] - value if "max" in spec else value - spec["min"]


def worst(spec, numbers):
    return min(numbers, key=lambda value: margin(spec, value))


def number(value):
    return f"{value:.4g}"


def table(specs, values):
    header = ["Row", "Limit"] + CORNERS + ["Least margin"]
    lines = [header]
    for spec in specs:
        if spec.get("stretch"):
            continue
        limit = " and ".join(f"{'at most' if key == 'max' else 'at least'} {number(spec[key])}"
                             for key in ("min", "max") if key in spec)
        unit = spec.get("unit", "")
        cells = []
        margins = []
        for corner in CORNERS:
            numbers = values.get(spec["name"], {}).get(corner, [])
            if not numbers:
                cells.append("not run" if corner in spec.get("corners", CORNERS) else "")
                continue
            value = worst(spec, numbers)
            margins.append(margin(spec, value))
            cells.append(number(value) + (f" (worst of {len(numbers)})" if len(numbers) > 1 else ""))
        least = number(min(margins)) if margins else "not run"
        lines.append([f"{spec['name']} ({unit})" if unit else spec["name"], limit] + cells + [least])
    return lines


def rst(lines):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(cell.ljust(width) for cell, width in zip(lines[0], widths)).rstrip(), rule]
    out += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines[1:]]
    out.append(rule)
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the run's folder that holds spec/values.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet_table.rst")
    parser.add_argument("--name", default="the last CI run", help="the run, as the table's note names it")
    args = parser.parse_args(argv)

    specs = tomllib.loads(LIMITS.read_text())["spec"]
    values = read_values(args.run / "spec" / "values.csv")
    text = (f".. Typed out by bronc/datasheet.py from spec/values.csv of {args.name}; do not edit.\n\n"
            + rst(table(specs, values)) + "\n")
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
