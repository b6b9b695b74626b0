"""Controller bench: the self-checking loop bench and the power-up reset test, in Icarus."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
from bronc import model  # noqa: E402

RTL = ROOT / "rtl" / "cal_ctrl.sv"
CODES = 16

# balance points of the model's tables, in codes, from beyond the bank's low end to beyond its top
BALANCES = {"below": -5.0, "first": 0.4, "lower": 3.3, "fitted": None, "near": 10.05,
            "upper": 12.6, "last": 14.7, "above": 20.0}
SCENARIO = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
FINISH = re.compile(r"\$finish called at")

BENCHES = [
    ("controller_tb", "failures"),
    ("controller_reset_tb", "unknown_outputs"),
]


class BenchError(Exception):
    pass


# gain tables

def read_tables(path):
    """Band-edge gain tables from a text file, as {scenario: array [code, half, edge]} in dB."""
    entries = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        try:
            if len(fields) != 5 or not SCENARIO.fullmatch(fields[0]):
                raise ValueError
            key = (fields[0], int(fields[1]), int(fields[2]))
            gains = (float(fields[3]), float(fields[4]))
        except ValueError:
            raise ValueError(f"{path}:{number}: not 'scenario code half gain_240_db gain_248_db': {text}")
        if key in entries:
            raise ValueError(f"{path}:{number}: {key[0]} code {key[1]} half {key[2]} given twice")
        entries[key] = gains

    tables = {}
    for (scenario, code, half), gains in entries.items():
        if not (0 <= code < CODES and half in (0, 1)):
            raise ValueError(f"{path}: {scenario} has code {code} half {half}")
        tables.setdefault(scenario, np.full((CODES, 2, 2), np.nan))[code, half] = gains
    if not tables:
        raise ValueError(f"{path}: no table")
    for scenario, table in tables.items():
        if not np.all(np.isfinite(table)):
            raise ValueError(f"{path}: {scenario} lacks an entry or holds a value that is not finite")
    return tables


def write_tables(path, tables):
    """Write {scenario: array of shape (16, 2, 2) [code, half, edge]} in dB for the bench."""
    if not tables:
        raise ValueError("no gain table")
    lines = ["# scenario code half gain_240_db gain_248_db"]
    for scenario, table in tables.items():
        table = np.asarray(table, dtype=float)
        if not SCENARIO.fullmatch(str(scenario)):
            raise ValueError(f"scenario name {scenario!r} is not a word")
        if table.shape != (CODES, 2, 2):
            raise ValueError(f"{scenario}: a table has shape (16, 2, 2), not {table.shape}")
        if not np.all(np.isfinite(table)):
            raise ValueError(f"{scenario}: the table holds NaN or inf")
        for code in range(CODES):
            for half in range(2):
                lines.append(f"{scenario} {code} {half} {table[code, half, 0]:.6f} {table[code, half, 1]:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def balance(lna):
    """The code, with its fraction, at which the model's band-edge gains with BH open are equal."""
    table = model.band_edge_table(lna)
    difference = table[:, 0, 0] - table[:, 0, 1]
    for code in range(CODES - 1):
        if difference[code] <= 0 < difference[code + 1]:
            return code + difference[code] / (difference[code] - difference[code + 1])
    raise ValueError("the model's band-edge gains do not balance inside the bank")


def model_tables():
    """Tables of the model fitted at this corner, with the fixed capacitance moved so that the
    balance lands on each of BALANCES."""
    run_dir, header, netlist, vdd, temp = model_bench.environment()
    lna, _, _ = model_bench.fitted_lna(run_dir, header, netlist, vdd, temp)
    fitted = balance(lna)
    lsb = lna.tank.c_bits[0]
    tables = {}
    for name, target in BALANCES.items():
        shift = 0.0 if target is None else (fitted - target) * lsb
        tables[name] = model.band_edge_table(model.shifted(lna, shift))
    return tables


# Icarus runs

def parse_figure(text, name):
    """The integer that a bench prints as its last line, 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if line.strip() and not FINISH.search(line)]
    named = [line for line in lines if line.split("=")[0].strip() == name]
    if len(named) != 1:
        raise BenchError(f"{name}: {len(named)} lines give it, not 1")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", named[0])
    if not match:
        raise BenchError(f"{name}: unreadable line {named[0]!r}")
    if lines[-1] != named[0]:
        raise BenchError(f"{name}: the bench printed {lines[-1]!r} after its figure")
    return int(match.group(1))


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} ended with {result.returncode}, see {log}")
    return result.stdout


def run_bench(run_dir, bench, name, plusargs):
    image = run_dir / f"{bench}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(ROOT / "benches" / f"{bench}.sv")],
        run_dir / f"{bench}.compile.log")
    output = run(["vvp", "-n", str(image)] + plusargs, run_dir / f"{bench}.log")
    for line in output.splitlines():
        if line.startswith("FAIL") or "unknown output bits" in line:
            print(f"{bench}: {line}")
    return parse_figure(output, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", type=Path, help="gain tables to calibrate on, in place of the model's")
    args = parser.parse_args(argv)

    if "SIGNOFF_DIR" not in os.environ:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    tables_file = run_dir / "band_edges.txt"
    try:
        write_tables(tables_file, read_tables(args.tables) if args.tables else model_tables())
    except (ValueError, OSError, RuntimeError, KeyError) as error:
        print(f"gain tables: {error}", file=sys.stderr)
        return 1

    status = 0
    for bench, name in BENCHES:
        plusargs = [f"+tables={tables_file}"] if bench == "controller_tb" else []
        try:
            figure = run_bench(run_dir, bench, name, plusargs)
        except (BenchError, OSError) as error:
            print(f"{bench}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {figure}")
    return status


if __name__ == "__main__":
    sys.exit(main())
