"""The rf bench's figures at tt under each form of M1's model."""
import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rf  # noqa: E402
from bronc import datasheet, sar  # noqa: E402

CONFIG = ROOT / "signoff" / "bronc.toml"
LIMITS = ROOT / "signoff" / "bronc.limits.toml"
CORNER = "tt"
SHORT = "VRGATE GF G 0"

# name, label, M1 instances in RF mode (0 keeps the standard card), drawn gate resistor kept
VARIANTS = [
    ("schematic", "Standard card, drawn gate resistor", 0, True),
    ("no_rgate", "Standard card, no drawn gate resistor", 0, False),
    ("rf_one", "RF mode, one instance of 48 fingers", 1, False),
    ("rf_eight", "RF mode, eight instances of 6 fingers", 8, False),
    ("rf_single", "RF mode, 48 instances of one finger", 48, False),
]
ROWS_LABEL = "Standard card, drawn gate resistor (the rows)"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _statement(lines, name):
    """Index of the one statement whose first field is name; a continued statement is refused."""
    found = [index for index, line in enumerate(lines)
             if line.split() and line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise ValueError(f"the netlist has {len(found)} {name} lines, not one")
    index = found[0]
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise ValueError(f"{name} continues on a '+' line, which the variant writer does not handle")
    return index


# Variant netlists

def split_m1(core, count):
    """The core with XM1 in the kit's RF mode, as count instances that share its width and fingers."""
    lines = core.splitlines()
    index = _statement(lines, "XM1")
    fields = lines[index].split(";", 1)[0].split()
    if len(fields) < 6:
        raise ValueError(f"XM1 has too few fields: {lines[index]!r}")
    nets, model = fields[1:5], fields[5]
    params = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise ValueError(f"XM1 parameter without a value: {field!r}")
        params[key.lower()] = value
    if "w" not in params or "ng" not in params:
        raise ValueError("XM1 needs w and ng")
    if "m" in params:
        raise ValueError("XM1 with m= can't be split by instances")

    width = spice_number(params["w"])
    fingers = int(spice_number(params["ng"]))
    if fingers % count:
        raise ValueError(f"{fingers} fingers do not split into {count} instances")
    params["w"] = f"{width / count * 1e6:.6g}u"
    params["ng"] = str(fingers // count)
    params["rfmode"] = "1"
    tail = " ".join(f"{key}={value}" for key, value in params.items())
    names = ["XM1"] if count == 1 else [f"XM1_{number}" for number in range(1, count + 1)]
    lines[index:index + 1] = [f"{name} {' '.join(nets)} {model} {tail}" for name in names]
    return "\n".join(lines) + "\n"


def check_rgate(top):
    """Index of the drawn gate resistor between GF and G, with the bias feeding GF."""
    lines = top.splitlines()
    try:
        index = _statement(lines, "XRGATE")
    except ValueError as error:
        raise ValueError(f"no drawn gate resistor in the top level: {error}") from None
    fields = lines[index].split()
    if [field.lower() for field in fields[1:4]] != ["gf", "g", "rparasitic"]:
        raise ValueError(f"XRGATE must be 'XRGATE GF G Rparasitic ...', not {lines[index]!r}")
    bias = lines[_statement(lines, "XBIAS")].split()
    if len(bias) < 4 or bias[3].lower() != "gf":
        raise ValueError("XBIAS does not feed GF, so XRGATE would hang in the air")
    return index


def short_rgate(top):
    lines = top.splitlines()
    lines[check_rgate(top)] = SHORT
    return "\n".join(lines) + "\n"


def variant_netlists(core, top, instances, keep_rgate):
    """Core and top level of one variant; every variant needs the top's drawn gate resistor."""
    check_rgate(top)
    return (split_m1(core, instances) if instances else core,
            top if keep_rgate else short_rgate(top))


def write_variant(folder, core, top, blocks):
    """lna_core.spice and bronc.spice of the variant, and cells.spice with the core and the other blocks."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "lna_core.spice").write_text(core)
    (folder / "bronc.spice").write_text(top)
    cells = [core] + [block.read_text() for block in blocks]
    (folder / "cells.spice").write_text("\n".join(cells))
    return folder / "cells.spice", folder / "bronc.spice"


# Corner

def tt_corner():
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if CORNER not in corners:
        raise ValueError(f"{LIMITS} has no corner {CORNER}")
    return corners[CORNER]


# Figures

def measure_variant(folder, header, netlist, top, code=None):
    """Trim code from the band-edge gains (unless given), then gain, NF and S11 at that code."""
    rf.spice_init(folder)
    if code is None:
        gains = rf.band_edge_gains(folder, header, netlist, top=top)
        code = sar.trim_code_from_tables(gains[:, 0], gains[:, 1])
    source_temp = tt_corner()["temp"] + 273.15
    figures = rf.small_signal(folder, header, netlist, code, source_temp, top=top)
    result = {"code": code, "gain": figures["gain"], "nf": figures["nf"], "s11": figures["s11"]}
    if not all(math.isfinite(value) for value in result.values()):
        raise ValueError(f"{folder}: a figure is not a number: {result}")
    return result


def read_rows(run):
    """nf and s11 at tt from a signoff run's values.csv, and code and gain_db from the rf bench's printout."""
    values = datasheet.read_values(Path(run) / "spec" / "values.csv")
    rows = {}
    for name in ("nf", "s11"):
        numbers = values.get(name, {}).get(CORNER, [])
        if len(numbers) != 1:
            raise ValueError(f"{run} has {len(numbers)} values of {name} at {CORNER}, not one")
        rows[name] = numbers[0]
    log = Path(run) / "spec" / "rf" / CORNER / "command.log"
    if not log.is_file():
        raise FileNotFoundError(f"no rf printout {log}")
    printed = rf.printed(log.read_text(), ["code", "gain_db"])
    if printed["code"] != int(printed["code"]) or not 0 <= printed["code"] <= 15:
        raise ValueError(f"{log} gives code {printed['code']}")
    rows["code"] = int(printed["code"])
    rows["gain"] = printed["gain_db"]
    return rows


def run_rows(out):
    """The rf bench under signoff at tt, as the rows run it."""
    folder = out / "rows"
    if folder.exists():
        shutil.rmtree(folder)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "rf", "--corner", CORNER, "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    (out / "rows.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} exited {result.returncode}, see {out / 'rows.log'}")
    return folder


def table(rows):
    """An RST table of (label, netlist, figures) rows."""
    lines = [["Form of M1", "Core", "Code", "Gain (dB)", "NF (dB)", "S11 (dB)"]]
    for label, netlist, figures in rows:
        lines.append([label, netlist, str(figures["code"]), f"{figures['gain']:.2f}",
                      f"{figures['nf']:.2f}", f"{figures['s11']:.1f}"])
    return datasheet.rst(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sensitivity")
    args = parser.parse_args(argv)
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.txt").unlink(missing_ok=True)

    core = (ROOT / "spice" / "lna_core.spice").read_text()
    top = (ROOT / "spice" / "bronc.spice").read_text()
    try:
        check_rgate(top)
    except ValueError as error:
        print(f"sensitivity: spice/bronc.spice: {error}", file=sys.stderr)
        return 1
    cells = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    blocks = [ROOT / "spice" / f"{cell}.spice" for cell in cells if cell != "lna_core"]

    # rows, extracted core; the variants take the same run's tt header
    run = run_rows(out)
    rows = read_rows(run)
    header = run / "spec" / "rf" / CORNER / "header.spice"
    if not header.is_file():
        raise FileNotFoundError(f"no tt header {header}")
    extracted = measure_variant(out / "rows_at_code", header, run / "spec" / "rf" / CORNER / "cells.spice",
                                rf.TOP, rows["code"])

    # The rows take NF and S11 as the worst of the code and its neighbours, so the trim code's
    # own figures can be lower but never higher.
    if abs(extracted["gain"] - rows["gain"]) > 0.01:
        raise RuntimeError(f"gain at code {rows['code']}: {extracted['gain']:.3f} dB here, {rows['gain']:.3f} dB in the rows")
    if extracted["nf"] > rows["nf"] + 0.001 or extracted["s11"] > rows["s11"] + 0.001:
        raise RuntimeError("NF or S11 at the trim code is above the rows' worst over three codes")
    results = [(ROWS_LABEL, "extracted", extracted)]
    rows_line = (f"Rows at {CORNER} from {run.relative_to(ROOT) if run.is_relative_to(ROOT) else run}: "
                 f"nf {rows['nf']:.3f} dB and s11 {rows['s11']:.3f} dB, the worst of code {rows['code']} "
                 f"and its neighbours, gain {rows['gain']:.3f} dB at code {rows['code']}.")
    print(rows_line, flush=True)

    # schematic variants
    for name, label, instances, keep_rgate in VARIANTS:
        variant_core, variant_top = variant_netlists(core, top, instances, keep_rgate)
        netlist, variant_top_path = write_variant(out / name, variant_core, variant_top, blocks)
        figures = measure_variant(out / name, header, netlist, variant_top_path)
        print(f"{name}: code {figures['code']}, gain {figures['gain']:.3f} dB, nf {figures['nf']:.3f} dB, "
              f"s11 {figures['s11']:.3f} dB", flush=True)
        results.append((label, "schematic", figures))

    text = table(results) + "\n\n" + rows_line
    (out / "table.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
