"""Small-signal look-up tables of one sg13_lv NMOS, swept in ngspice over VGS and VDS."""

import argparse
import json
import os
import subprocess
import sys
import zipfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# model sections, temperature (C), supply (V)
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27.0, "vdd": 1.2},
    "ss_hot": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": 105.0, "vdd": 1.08},
    "ss_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": -40.0, "vdd": 1.08},
    "ff_cold": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp": -40.0, "vdd": 1.32},
}

# PSP103 operating-point names. The terminal capacitances are intrinsic only (signed as
# c_xy = -dQx/dVy off the diagonal), and the overlaps and junctions come separately.
CONDUCTANCES = ["id", "gm", "gds", "gmbs"]
TERMINAL_CAPS = [
    "cgg", "cgs", "cgd", "cgb",
    "cdd", "cdg", "cds", "cdb",
    "css", "csg", "csd", "csb",
    "cbg", "cbd", "cbs", "cbb",
]
JUNCTION_CAPS = ["cjs", "cjd"]
OVERLAP_CAPS = ["cgsol", "cgdol"]
NOISE = ["sid"]
FIELDS = CONDUCTANCES + TERMINAL_CAPS + JUNCTION_CAPS + OVERLAP_CAPS + NOISE

# ngspice names where they differ
SPICE_NAMES = {"id": "ids", "gmbs": "gmb"}

# The reference device has the core's 5 um fingers, because the kit's model changes the
# per-um current and the overlaps with the finger width. Sixteen fingers keep the per-device
# edge terms to a few percent of a long finger array.
W_REF = 80e-6
NG_REF = 16
L_REF = 0.13e-6
V_MAX = 1.35


class TableError(Exception):
    pass


def spice_name(field):
    return SPICE_NAMES.get(field, field)


class DeviceTable:
    """Fields are arrays indexed [vgs, vds] for a device of width `width`."""

    def __init__(self, vgs, vds, fields, meta):
        self.vgs = np.asarray(vgs, dtype=float)
        self.vds = np.asarray(vds, dtype=float)
        self.fields = {name: np.asarray(value, dtype=float) for name, value in fields.items()}
        self.meta = dict(meta)
        self.width = float(meta["w"])

    def __getitem__(self, name):
        return self.fields[name]

    def at_width(self, width):
        """The same device at another total width, every field scaled linearly in W."""
        ratio = width / self.width
        fields = {name: value * ratio for name, value in self.fields.items()}
        meta = dict(self.meta, w=float(width))
        return DeviceTable(self.vgs, self.vds, fields, meta)

    def grid_index(self, axis, volts):
        grid = self.vgs if axis == "vgs" else self.vds
        step = grid[1] - grid[0]
        position = (np.asarray(volts, dtype=float) - grid[0]) / step
        index = np.rint(position).astype(int)
        if np.any(np.abs(position - index) > 1e-6) or np.any(index < 0) or np.any(index >= grid.size):
            raise TableError(f"{axis} {volts} is not on the table grid {grid[0]}:{step}:{grid[-1]} V")
        return index

    def at(self, name, vgs, vds):
        """Table value at grid voltages (no interpolation)."""
        return self.fields[name][self.grid_index("vgs", vgs), self.grid_index("vds", vds)]

    def interpolate(self, name, vgs, vds):
        """Bilinear interpolation, for voltages between grid points."""
        table = self.fields[name]
        vgs = np.clip(np.asarray(vgs, dtype=float), self.vgs[0], self.vgs[-1])
        vds = np.clip(np.asarray(vds, dtype=float), self.vds[0], self.vds[-1])
        i = np.clip(np.searchsorted(self.vgs, vgs) - 1, 0, self.vgs.size - 2)
        j = np.clip(np.searchsorted(self.vds, vds) - 1, 0, self.vds.size - 2)
        u = (vgs - self.vgs[i]) / (self.vgs[i + 1] - self.vgs[i])
        v = (vds - self.vds[j]) / (self.vds[j + 1] - self.vds[j])
        return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        arrays = {"vgs": self.vgs, "vds": self.vds, **self.fields}
        temporary = path.with_suffix(".part.npz")
        np.savez(temporary, meta=np.array(json.dumps(self.meta)), **arrays)
        os.replace(temporary, path)


def load(path):
    """Load a table and check it whole; anything missing or malformed raises TableError."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table file is missing (make it with `make build/lut/<corner>.npz`)")
    try:
        with np.load(path, allow_pickle=False) as archive:
            contents = {name: archive[name] for name in archive.files}
    except (zipfile.BadZipFile, ValueError, OSError, EOFError, KeyError) as error:
        raise TableError(f"{path}: not a readable table ({type(error).__name__}: {error})") from error

    if "meta" not in contents:
        raise TableError(f"{path}: no metadata")
    try:
        meta = json.loads(str(contents["meta"]))
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: garbled metadata ({error})") from error
    for key in ("corner", "w", "l", "temp", "mos"):
        if key not in meta:
            raise TableError(f"{path}: metadata lacks '{key}'")

    for axis in ("vgs", "vds"):
        if axis not in contents:
            raise TableError(f"{path}: grid '{axis}' is missing")
        grid = contents[axis]
        if grid.ndim != 1 or grid.size < 2:
            raise TableError(f"{path}: grid '{axis}' has {grid.size} points")
        steps = np.diff(grid)
        if not np.all(np.isfinite(grid)) or np.any(steps <= 0) or np.ptp(steps) > 1e-9:
            raise TableError(f"{path}: grid '{axis}' is not evenly spaced and rising")

    shape = (contents["vgs"].size, contents["vds"].size)
    missing = [name for name in FIELDS if name not in contents]
    if missing:
        raise TableError(f"{path}: fields missing: {', '.join(missing)}")
    for name in FIELDS:
        value = contents[name]
        if value.shape != shape:
            raise TableError(f"{path}: field '{name}' has shape {value.shape}, grid needs {shape}")
        if not np.all(np.isfinite(value)):
            raise TableError(f"{path}: field '{name}' holds non-finite values")

    fields = {name: contents[name] for name in FIELDS}
    return DeviceTable(contents["vgs"], contents["vds"], fields, meta)


def table_path(corner, root=ROOT):
    return Path(root) / "build" / "lut" / f"{corner}.npz"


def write_deck(folder, corner, step, width=W_REF, length=L_REF, fingers=NG_REF):
    setting = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice"
    folder.mkdir(parents=True, exist_ok=True)

    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath {models}/models )\n"
        f"osdi '{models}/osdi/psp103.osdi'\n"
        f"osdi '{models}/osdi/psp103_nqs.osdi'\n"
        f"osdi '{models}/osdi/r3_cmc.osdi'\n"
    )

    probes = " ".join(f"@n.x1.nsg13_lv_nmos[{spice_name(name)}]" for name in FIELDS)
    deck = f"""sg13_lv_nmos table {corner}
.lib cornerMOSlv.lib {setting['mos']}
.temp {setting['temp']}
.options reltol=1e-5 abstol=1e-15

* as and ad are left at 0, so the kit subcircuit computes the junction areas
vg g 0 0
vd d 0 0
x1 d g 0 0 sg13_lv_nmos w={width * 1e6:.4f}u l={length * 1e6:.4f}u ng={fingers}

.control
save v(g) v(d) {probes}
dc vd 0 {V_MAX} {step} vg 0 {V_MAX} {step}
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata table.txt v(g) v(d) {probes}
.endc
.end
"""
    (folder / "table.sp").write_text(deck)
    return folder / "table.sp"


def parse_sweep(text_path, step):
    lines = Path(text_path).read_text().splitlines()
    if len(lines) < 2:
        raise TableError(f"{text_path}: ngspice wrote no data")
    header = lines[0].split()
    data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    column = {name: index for index, name in enumerate(header)}

    grid = np.round(np.arange(0.0, V_MAX + step / 2, step), 6)
    n = grid.size
    if data.shape[0] != n * n:
        raise TableError(f"{text_path}: {data.shape[0]} rows, expected {n * n}")
    vg = data[:, column["v(g)"]].reshape(n, n)
    vd = data[:, column["v(d)"]].reshape(n, n)
    if np.max(np.abs(vg - grid[:, None])) > 1e-6 or np.max(np.abs(vd - grid[None, :])) > 1e-6:
        raise TableError(f"{text_path}: sweep order differs from the expected VGS-outer grid")

    fields = {}
    for name in FIELDS:
        key = f"@n.x1.nsg13_lv_nmos[{spice_name(name)}]"
        if key not in column:
            raise TableError(f"{text_path}: ngspice did not report {key}")
        fields[name] = data[:, column[key]].reshape(n, n)
    return grid, fields


def build(corner, step=0.05, root=ROOT, output=None):
    if corner not in CORNERS:
        raise TableError(f"unknown corner '{corner}', known: {', '.join(CORNERS)}")
    folder = Path(root) / "build" / "lut" / f"run_{corner}"
    deck = write_deck(folder, corner, step)
    log = folder / "ngspice.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        raise TableError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")

    grid, fields = parse_sweep(folder / "table.txt", step)
    setting = CORNERS[corner]
    meta = {
        "corner": corner,
        "mos": setting["mos"],
        "temp": setting["temp"],
        "w": W_REF,
        "l": L_REF,
        "ng": NG_REF,
        "vgs_step": step,
        "vds_step": step,
        "source": "ngspice DC sweep, PSP103 operating point, source and bulk at ground",
        "sid": "PSP103 operating-point sid (channel thermal noise, A^2/Hz)",
        "capacitances": "terminal caps intrinsic, c_xy = -dQx/dVy; overlaps cgsol, cgdol separate",
    }
    table = DeviceTable(grid, grid, fields, meta)
    table.save(output or table_path(corner, root))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tabulate one sg13_lv NMOS at a corner.")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--step", type=float, default=0.05, help="VGS and VDS step in V")
    parser.add_argument("--output", type=Path)
    args = parser.parse_args(argv)
    try:
        table = build(args.corner, args.step, output=args.output)
    except TableError as error:
        print(f"lut: {error}", file=sys.stderr)
        return 1
    print(f"lut: {args.corner} {table.vgs.size}x{table.vds.size} points at W {table.width * 1e6:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
