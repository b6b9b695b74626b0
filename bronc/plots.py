"""Datasheet plots from the rf, calibration and model runs that signoff leaves under a run folder."""

import argparse
import sys
from pathlib import Path

import numpy as np

from bronc import measure

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BAND = (2.40e9, 2.48e9)
WAVEFORM_COLUMNS = ["time", "va", "vb", "comp_clk", "b0", "b1", "b2", "b3", "bh", "cal_done"]
LOGIC_COLUMNS = ["comp_clk", "b0", "b1", "b2", "b3", "bh", "cal_done"]
FIGURE_SIZE = (6, 4)
DPI = 100


# Run folders

def corner_folders(run, bench):
    """The corner folders of one bench, tt and the locked corners first, then any others by name."""
    if not Path(run).is_dir():
        raise FileNotFoundError(f"no run folder {run}")
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise FileNotFoundError(f"no {bench} bench in {run} ({folder} is missing)")
    names = {path.name for path in folder.iterdir() if path.is_dir()}
    if not names:
        raise FileNotFoundError(f"{folder} holds no corner")
    ordered = [name for name in CORNERS if name in names] + sorted(names - set(CORNERS))
    return {name: folder / name for name in ordered}


def core_view(folder):
    """'extracted core' or 'schematic', from the cell list that signoff wrote into the run."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise FileNotFoundError(f"no {cells}, so the view of lna_core is unknown")
    for line in cells.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "*" and words[1].rstrip(",") == "lna_core":
            return "extracted core" if "extracted" in line else "schematic"
    raise ValueError(f"{cells} does not list lna_core")


RUN_NAMES = {}


def run_name(run):
    """How a caption names the run: a whole signoff run leaves report.json, signoff sim does not.
    A name given on the command line stands in for a folder outside the project."""
    run = Path(run).resolve()
    kind = "signoff run" if (run / "report.json").is_file() else "signoff sim"
    if run in RUN_NAMES:
        return f"{kind}, {RUN_NAMES[run]}"
    try:
        shown = run.relative_to(ROOT)
    except ValueError:
        shown = run
    return f"{kind} {shown}"


def source_line(run, bench, folders):
    """Caption naming the bench, its corners, the run and the view of the core."""
    views = {corner: core_view(folder) for corner, folder in folders.items()}
    if len(set(views.values())) == 1:
        view = next(iter(views.values()))
    else:
        view = ", ".join(f"{corner} {kind}" for corner, kind in views.items())
    return f"{bench} bench at {', '.join(folders)}, {run_name(run)}, {view}"


# Readers

def read_printed(path):
    """The 'name = number' lines of a bench log, as a dict of floats."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no bench log {path}")
    values = {}
    for line in path.read_text().splitlines():
        name, sign, rest = line.partition("=")
        fields = rest.split()
        if not sign or len(name.split()) != 1 or not fields:
            continue
        try:
            values[name.strip()] = float(fields[0])
        except ValueError:
            continue
    if not values:
        raise ValueError(f"{path} prints no figure")
    return values


def read_curves(path):
    """Frequency (Hz), gain (dB) and NF (dB) from the rf bench's curves.txt."""
    data = measure.read_wrdata(path, 3)
    if len(data) < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: the frequencies must rise, over two points or more")
    return data[:, 0], data[:, 1], data[:, 2]


def read_search(folder, codes=range(16)):
    """Gains in dB at 2.40 and 2.48 GHz for each code, from the trim search's search<code>.txt."""
    gains = []
    for code in codes:
        path = Path(folder) / f"search{code}.txt"
        data = measure.read_wrdata(path, 2)
        row = []
        for freq in BAND:
            hits = np.flatnonzero(np.isclose(data[:, 0], freq, rtol=1e-6, atol=0))
            if len(hits) != 1:
                raise ValueError(f"{path}: no single point at {freq / 1e9:.2f} GHz")
            row.append(data[hits[0], 1])
        gains.append(row)
    return np.array(gains)


def read_two_port(path):
    """Frequency (Hz), S11 (dB) and Rollett K from a Touchstone file."""
    freqs, s = measure.read_touchstone(path)
    return freqs, 20 * np.log10(np.abs(s[:, 0, 0])), measure.rollett_k(s)


def read_waveform(path):
    """The calibration deck's waveform.txt as a dict of columns, checked by name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header != WAVEFORM_COLUMNS:
        raise ValueError(f"{path}: columns {header}, expected {WAVEFORM_COLUMNS}")
    data = measure.read_wrdata(path, len(WAVEFORM_COLUMNS))
    if len(data) < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: the time must rise, over two points or more")
    return {name: data[:, index] for index, name in enumerate(WAVEFORM_COLUMNS)}


# Logic levels

def logic_threshold(wave):
    """Half the highest level on the logic lines, which is the supply once any of them has risen."""
    top = max(float(np.max(wave[name])) for name in LOGIC_COLUMNS)
    if top < 0.5:
        raise ValueError(f"no logic line rises above 0.5 V (highest {top:.3f} V)")
    return top / 2


def bank_code(wave, threshold):
    """The 4-bit bank code at each point, with the half unit BH counted as 0.5."""
    code = sum((wave[f"b{bit}"] > threshold) * 2**bit for bit in range(4))
    return code + 0.5 * (wave["bh"] > threshold)


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold going up, interpolated between points."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    index = np.flatnonzero((signal[:-1] <= threshold) & (signal[1:] > threshold))
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# Inputs of each plot

def load_rf(run, bench="rf"):
    folders = corner_folders(run, bench)
    corners = {}
    for corner, folder in folders.items():
        printed = read_printed(folder / "command.log")
        if "code" not in printed:
            raise ValueError(f"{folder / 'command.log'} prints no trim code")
        corners[corner] = {
            "code": int(printed["code"]),
            "curves": read_curves(folder / "curves.txt"),
            "two_port": read_two_port(folder / "bronc.s2p"),
            "search": read_search(folder),
        }
    return {"source": source_line(run, bench, folders), "corners": corners}


def load_calibration(run, corner="tt"):
    folders = corner_folders(run, "calibration")
    if corner not in folders:
        raise FileNotFoundError(f"no calibration run at {corner} in {run}")
    folder = folders[corner]
    wave = read_waveform(folder / "waveform.txt")
    threshold = logic_threshold(wave)
    done = rising_edges(wave["time"], wave["cal_done"], threshold)
    return {
        "source": source_line(run, "calibration", {corner: folder}),
        "wave": wave,
        "code": bank_code(wave, threshold),
        "clocks": rising_edges(wave["time"], wave["comp_clk"], threshold),
        "done": done[0] if len(done) else None,
    }


def load_model(run):
    """Per corner: the nominal run's model and transistor edges, and each mismatch sample's
    final code, band-edge difference and offsets."""
    folders = corner_folders(run, "model")
    nominal = {name: folder for name, folder in folders.items() if "_sample_" not in name}
    corners = {}
    for corner, folder in nominal.items():
        edges = measure.read_wrdata(folder / "edges.txt", 5)
        if len(edges) != 16:
            raise ValueError(f"{folder / 'edges.txt'}: {len(edges)} codes, not 16")
        samples = [folders[name] for name in folders if name.startswith(f"{corner}_sample_")]
        figures = [read_printed(sample / "command.log") for sample in samples]
        names = ["code", "band_edge_diff_db", "comparator_offset_mv", "detector_offset_mv"]
        for sample, printed in zip(samples, figures):
            missing = [name for name in names if name not in printed]
            if missing:
                raise ValueError(f"{sample / 'command.log'} does not print {missing}")
        corners[corner] = {
            "edges": edges,
            "code": int(read_printed(folder / "command.log")["code"]),
            "samples": {name: np.array([printed[name] for printed in figures]) for name in names},
        }
    if not any(len(data["samples"]["code"]) for data in corners.values()):
        raise FileNotFoundError(f"no mismatch sample of the model bench in {run}")
    return {"source": source_line(run, "model", nominal), "corners": corners}


# Pictures

def _figure(rows, sharex=True):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=sharex, squeeze=False)
    return figure, axes[:, 0]


def _save(figure, source, path):
    import io

    import matplotlib.pyplot as plt
    from PIL import Image, PngImagePlugin

    import textwrap

    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(source, 140)), fontsize=6.5, color="0.3")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # Antialiased lines give thousands of colours, so a 128-colour palette cuts the file by
    # about three times with no visible change.
    image = Image.open(buffer).convert("RGB")
    palette = image.quantize(colors=128, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "bronc/plots.py (make plots)")
    info.add_text("Source", source)
    path.parent.mkdir(parents=True, exist_ok=True)
    palette.save(path, optimize=True, pnginfo=info)
    print(f"plots: wrote {path}")


def _band(axis):
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9", zorder=0)


def _frequency_panels(rf, key):
    """Two panels against frequency, one curve per corner, from data[key] = (freqs, top, bottom)."""
    figure, axes = _figure(2)
    for corner, data in rf["corners"].items():
        freqs, top, bottom = data[key]
        label = f"{corner}, code {data['code']}"
        axes[0].plot(freqs / 1e9, top, label=label)
        axes[1].plot(freqs / 1e9, bottom, label=label)
    for axis in axes:
        _band(axis)
        axis.grid(True, alpha=0.3)
    axes[1].set_xlabel("Frequency (GHz)")
    axes[0].legend(fontsize=7, ncol=2)
    return figure, axes


def draw_gain_nf(rf, path, mode=""):
    figure, (gain_axis, nf_axis) = _frequency_panels(rf, "curves")
    gain_axis.set_ylabel("Gain (dB)")
    nf_axis.set_ylabel("NF (dB)")
    gain_axis.set_title(f"Gain and NF at the trim code, BH closed{mode}", fontsize=10)
    _save(figure, rf["source"], path)


def draw_s11_k(rf, path, mode=""):
    figure, (s11_axis, k_axis) = _frequency_panels(rf, "two_port")
    k_axis.axhline(1, color="k", linewidth=0.8, linestyle="--")
    k_axis.set_yscale("log")
    s11_axis.set_ylabel("S11 (dB)")
    k_axis.set_ylabel("Rollett K")
    s11_axis.set_title(f"Input match and stability at the trim code, BH closed{mode}", fontsize=10)
    _save(figure, rf["source"], path)


def draw_gain_code(rf, path):
    figure, (axis,) = _figure(1)
    for corner, data in rf["corners"].items():
        codes = np.arange(len(data["search"]))
        low = axis.plot(codes, data["search"][:, 0], marker=".", label=f"{corner}, code {data['code']}")[0]
        axis.plot(codes, data["search"][:, 1], marker=".", linestyle="--", color=low.get_color())
        axis.plot(data["code"], data["search"][data["code"], 0], "o", markersize=8, fillstyle="none",
                  color=low.get_color())
    axis.grid(True, alpha=0.3)
    axis.set_xticks(range(0, 16))
    axis.set_xlabel("Bank code (BH open), circle at the trim code")
    axis.set_ylabel("Gain (dB)")
    axis.set_title("Band-edge gains against bank code", fontsize=10)
    legend = axis.legend(fontsize=7, ncol=2, loc="lower left", title="solid 2.40 GHz, dashed 2.48 GHz")
    legend.get_title().set_fontsize(7)
    _save(figure, rf["source"], path)


def draw_calibration(calibration, path):
    wave = calibration["wave"]
    time = wave["time"] * 1e6
    figure, (level_axis, code_axis) = _figure(2)
    level_axis.plot(time, wave["va"], label="VA (2.40 GHz)")
    level_axis.plot(time, wave["vb"], label="VB (2.48 GHz)")
    for index, edge in enumerate(calibration["clocks"]):
        level_axis.axvline(edge * 1e6, color="0.4", linewidth=0.8, linestyle="--",
                           label="comparator clock" if index == 0 else None)
    level_axis.set_ylabel("Held level (V)")
    level_axis.set_ylim(top=1.3 * max(np.max(wave["va"]), np.max(wave["vb"])))
    level_axis.legend(fontsize=7, ncol=3, loc="upper left")
    level_axis.grid(True, alpha=0.3)

    code_axis.step(time, calibration["code"], where="post")
    if calibration["done"] is not None:
        for axis in (level_axis, code_axis):
            axis.axvline(calibration["done"] * 1e6, color="C3", linewidth=1)
        code_axis.annotate("cal_done", (calibration["done"] * 1e6, 15), color="C3", fontsize=7,
                           xytext=(-38, 0), textcoords="offset points")
    code_axis.set_ylim(-0.5, 16)
    code_axis.set_yticks(range(0, 16, 3))
    code_axis.set_ylabel("Bank code, BH as 0.5")
    code_axis.set_xlabel("Time (us)")
    code_axis.grid(True, alpha=0.3)
    level_axis.set_title("Calibration: held detector levels and bank code", fontsize=10)
    _save(figure, calibration["source"], path)


def draw_model_edges(model_run, path):
    figure, (axis,) = _figure(1)
    for corner, data in model_run["corners"].items():
        edges = data["edges"]
        low = axis.plot(edges[:, 0], edges[:, 1], label=f"{corner}, model code {data['code']}")[0]
        axis.plot(edges[:, 0], edges[:, 2], linestyle="--", color=low.get_color())
        axis.plot(edges[:, 0], edges[:, 3], "o", markersize=3, color=low.get_color())
        axis.plot(edges[:, 0], edges[:, 4], "x", markersize=4, color=low.get_color())
    axis.grid(True, alpha=0.3)
    axis.set_xticks(range(0, 16))
    axis.set_xlabel("Bank code (BH closed)")
    axis.set_ylabel("Gain (dB)")
    axis.set_title("Model (lines) against transistors (o 2.40 GHz, x 2.48 GHz)", fontsize=10)
    legend = axis.legend(fontsize=7, ncol=2, loc="lower left", title="solid 2.40 GHz, dashed 2.48 GHz")
    legend.get_title().set_fontsize(7)
    _save(figure, model_run["source"] + ", nominal runs", path)


def draw_model_statistics(model_run, path):
    figure, (code_axis, edge_axis) = _figure(2)
    names = list(model_run["corners"])
    for index, corner in enumerate(names):
        samples = model_run["corners"][corner]["samples"]
        spread = np.linspace(-0.25, 0.25, len(samples["code"])) if len(samples["code"]) > 1 else [0]
        code_axis.plot(index + np.asarray(spread), samples["code"], ".", color=f"C{index}")
        edge_axis.plot(index + np.asarray(spread), samples["band_edge_diff_db"], ".", color=f"C{index}")
    count = max(len(data["samples"]["code"]) for data in model_run["corners"].values())
    edge_axis.axhline(1.5, color="C3", linewidth=1, label="limit")
    edge_axis.set_yscale("symlog", linthresh=0.1)
    edge_axis.set_ylim(0, 2)
    edge_axis.legend(fontsize=7, loc="upper right")
    edge_axis.set_xticks(range(len(names)), names)
    code_axis.set_ylabel("Final code")
    code_axis.set_ylim(-0.5, 15.5)
    edge_axis.set_ylabel("Band-edge difference (dB)")
    for axis in (code_axis, edge_axis):
        axis.grid(True, alpha=0.3)
    code_axis.set_title(f"Model calibration over {count} mismatch samples a corner", fontsize=10)
    _save(figure, model_run["source"] + ", mismatch samples", path)


def draw_offsets(model_run, path):
    figure, (comparator_axis, detector_axis) = _figure(2, sharex=False)
    comparator = [data["samples"]["comparator_offset_mv"] for data in model_run["corners"].values()]
    detector = [data["samples"]["detector_offset_mv"] for data in model_run["corners"].values()]
    names = list(model_run["corners"])
    comparator_axis.hist(comparator, bins=16, stacked=True, label=names)
    detector_axis.hist(detector, bins=16, stacked=True, label=names)
    comparator_axis.set_title("Offsets of the mismatch samples, before calibration", fontsize=10)
    comparator_axis.set_ylabel("Comparator")
    detector_axis.set_ylabel("Detector")
    detector_axis.set_xlabel("Offset (mV)")
    comparator_axis.legend(fontsize=7, ncol=4)
    for axis in (comparator_axis, detector_axis):
        axis.grid(True, alpha=0.3)
    _save(figure, model_run["source"] + ", mismatch samples", path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="folder that holds spec/ (a signoff run or a signoff sim --out)")
    parser.add_argument("--calibration-run", help="folder for the calibration plot, if not run")
    parser.add_argument("--model-run", help="folder for the model plots, if not run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--name", help="how the captions name the run folders")
    args = parser.parse_args(argv)
    if args.name:
        for folder in {args.run, args.calibration_run or args.run, args.model_run or args.run}:
            RUN_NAMES[Path(folder).resolve()] = args.name

    # Read every input before drawing, so a missing file leaves doc/plots as it was.
    try:
        rf = load_rf(args.run)
        rf_low = load_rf(args.run, "rf_low")
        calibration = load_calibration(args.calibration_run or args.run)
        model_run = load_model(args.model_run or args.run)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    draw_gain_nf(rf, out / "gain_nf.png")
    draw_s11_k(rf, out / "s11_k.png")
    draw_gain_code(rf, out / "gain_code.png")
    draw_gain_nf(rf_low, out / "gain_nf_low.png", ", low gain")
    draw_s11_k(rf_low, out / "s11_k_low.png", ", low gain")
    draw_calibration(calibration, out / "calibration.png")
    draw_model_edges(model_run, out / "model_edges.png")
    draw_model_statistics(model_run, out / "model_statistics.png")
    draw_offsets(model_run, out / "offsets.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
