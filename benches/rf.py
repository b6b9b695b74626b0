"""NF, S11, gain and stability of the whole circuit around its trim code, in either gain mode."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bronc import measure, netlist as netlists, sar  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
TOP = ROOT / "spice" / "bronc.spice"



def contributors(netlist):
    """Noise vectors of each reported source. The extracted M1 is one device a finger."""
    fingers = netlists.devices_on_gate(netlist, "lna_core", "sg13_lv_nmos", "G")
    return {
        "rb": ["onoise_n.xlna.xbias.xrb.nr1"],
        "lg": ["onoise_r.xlna.rlg"],
        "m1": [f"onoise_n.xlna.xcore.{name.lower()}.nsg13_lv_nmos" for name in fingers],
    }


def spice_init(run_dir):
    """The run folder with the .spiceinit that every ngspice run of a command bench reads."""
    run_dir.mkdir(parents=True, exist_ok=True)
    osdi = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {osdi / name}\n" for name in OSDI))


def lna_at_code(header, netlist, code, half, mixer, top=TOP, gain_low=False):
    """Deck lines of the LNA held at a bank code and gain mode with its controls off, loaded by the
    mixer line."""
    bits = [(code >> k) & 1 for k in range(4)] + [half]
    mode = "vdd" if gain_low else "off"
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        f".include {ROOT / 'benches' / 'mixer_quad.spice'}",
        "VDD vdd 0 {vdd}",
        "VDDD vddd 0 {vdd}",
        "IREF iref 0 20u",
        f"XLNA rfin tank iref b0 b1 b2 b3 bh off off off off off comp_out {mode} vdd vddd 0 bronc",
        mixer,
        "VOFF off 0 0",
    ]
    for name, bit in zip(["b0", "b1", "b2", "b3", "bh"], bits):
        lines.append(f"V{name.upper()} {name} 0 {{vdd*{bit}}}")
    return lines


def circuit(header, netlist, code, half, port2=False, top=TOP, gain_low=False):
    lines = lna_at_code(header, netlist, code, half, "XMIX tank vdd 0 ifp ifn 0 mixer_quad", top, gain_low)
    if port2:
        lines += [
            "VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
            "VP2 p2 0 dc 0 ac 0 portnum 2 z0 50",
            "CP2 p2 tank 100p",
        ]
    else:
        # The source resistor has no instance temp, so it sits at the corner's temperature.
        # NF scales its share to 290 K.
        lines += ["VS src 0 dc 0 ac 1", "RS src rfin 50"]
    return "\n".join(lines)


def run_deck(run_dir, name, title, body, control):
    deck = run_dir / f"{name}.sp"
    deck.write_text(f"{title}\n{body}\n.control\n{control}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True, timeout=900)
    (run_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck}: {errors[:5]}")
    return result.stdout


def printed(text, names):
    values = {}
    for line in text.splitlines():
        if "=" in line:
            key, _, rest = line.partition("=")
            values[key.strip()] = rest.split()[0] if rest.split() else ""
    missing = [n for n in names if n not in values]
    if missing:
        raise RuntimeError(f"ngspice did not print {missing}")
    return {n: float(values[n]) for n in names}


def band_edge_gains(run_dir, header, netlist, top=TOP):
    """Gain in dB at 2.40 and 2.48 GHz for codes 0 to 15 with BH open."""
    gains = []
    for code in range(16):
        body = circuit(header, netlist, code, 0, top=top)
        control = f"ac lin 3 2.40e9 2.48e9\nwrdata search{code}.txt vdb(tank)"
        run_deck(run_dir, f"search{code}", f"rf trim search, code {code}", body, control)
        data = measure.read_wrdata(run_dir / f"search{code}.txt", 2)
        gains.append((data[0, 1], data[2, 1]))
    return np.array(gains)


def bench_inputs():
    """The run folder, corner header and netlist that signoff hands a command bench, with the
    folder's .spiceinit written."""
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    spice_init(run_dir)
    return run_dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def trim_code(run_dir, header, netlist):
    """The code that the rf bench trims to, from the band-edge search with BH open."""
    gains = band_edge_gains(run_dir, header, netlist)
    return sar.trim_code_from_tables(gains[:, 0], gains[:, 1])


def check_source_noise(source, gain, source_temp):
    """The source resistor's output noise must be that of 50 Ohm at the corner's temperature."""
    expected = 4 * BOLTZMANN * source_temp * 50.0 * abs(gain) ** 2
    if abs(source / expected - 1) > 0.01:
        raise RuntimeError(f"source noise {source:.4g} V^2/Hz, expected {expected:.4g} at {source_temp:.2f} K")


def small_signal(run_dir, header, netlist, code, source_temp, top=TOP, gain_low=False):
    """NF at 2.44 GHz, worst S11 in the band, gain at 2.44 GHz and at the band edges, and noise
    shares, BH closed."""
    body = circuit(header, netlist, code, 1, top=top, gain_low=gain_low)
    sources = contributors(netlist)
    names = ["onoise_spectrum", "onoise_rs"] + [vector for vectors in sources.values() for vector in vectors]
    control = "\n".join([
        "ac lin 17 2.40e9 2.48e9",
        "let zin = v(rfin)/(-i(VS))",
        f"wrdata band{code}.txt zin v(tank)",
        "noise v(tank) VS lin 1 2.44e9 2.44e9 1",
        "setplot noise1",
        "print " + " ".join(names),
    ])
    out = run_deck(run_dir, f"band{code}", f"rf band and noise, code {code}", body, control)
    noise = printed(out, names)

    data = measure.read_wrdata(run_dir / f"band{code}.txt", 6)
    freqs = data[:, 0]
    zin = data[:, 1] + 1j * data[:, 2]
    tank = data[:, 4] + 1j * data[:, 5]
    s11 = (zin - 50) / (zin + 50)
    gain_244 = 20 * np.log10(np.abs(tank[np.argmin(np.abs(freqs - 2.44e9))]))

    source = noise["onoise_rs"] ** 2
    check_source_noise(source, tank[np.argmin(np.abs(freqs - 2.44e9))], source_temp)
    shares = {key: measure.noise_share_db(sum(noise[vector] ** 2 for vector in vectors), source, source_temp)
              for key, vectors in sources.items()}
    return {
        "nf": measure.noise_figure_db(noise["onoise_spectrum"] ** 2, source, source_temp),
        "s11": measure.worst_s11_db(freqs, s11),
        "gain": gain_244,
        "edges": 20 * np.log10(np.abs(tank[[np.argmin(np.abs(freqs - f)) for f in (2.40e9, 2.48e9)]])),
        "shares": shares,
    }


def wideband(run_dir, header, netlist, code, source_temp, gain_low=False):
    """Gain and NF from 2.0 to 2.9 GHz at a code with BH closed, written to curves.txt."""
    body = circuit(header, netlist, code, 1, gain_low=gain_low)
    control = "\n".join([
        "ac lin 37 2.0e9 2.9e9",
        "wrdata wide_ac.txt v(tank)",
        "noise v(tank) VS lin 37 2.0e9 2.9e9 1",
        "setplot noise1",
        "wrdata wide_noise.txt onoise_spectrum onoise_rs",
    ])
    run_deck(run_dir, "wide", f"rf gain and noise from 2.0 to 2.9 GHz, code {code}", body, control)

    ac = measure.read_wrdata(run_dir / "wide_ac.txt", 3)
    noise = measure.read_wrdata(run_dir / "wide_noise.txt", 4)
    if len(ac) != len(noise) or not np.allclose(ac[:, 0], noise[:, 0], rtol=1e-9):
        raise RuntimeError("the AC and noise runs do not share their frequencies")
    tank = ac[:, 1] + 1j * ac[:, 2]
    rows = []
    for freq, gain, total, source in zip(ac[:, 0], tank, noise[:, 1] ** 2, noise[:, 3] ** 2):
        check_source_noise(source, gain, source_temp)
        rows.append(f"{freq:.6e} {20 * np.log10(abs(gain)):.4f} {measure.noise_figure_db(total, source, source_temp):.4f}")
    (run_dir / "curves.txt").write_text("frequency_hz gain_db nf_db\n" + "\n".join(rows) + "\n")


def two_port(run_dir, header, netlist, code, gain_low=False):
    body = circuit(header, netlist, code, 1, port2=True, gain_low=gain_low)
    control = f"sp lin 191 0.5e9 10e9\nwrdata sp{code}.txt s_1_1 s_2_1 s_1_2 s_2_2"
    run_deck(run_dir, f"sp{code}", f"rf two-port, code {code}", body, control)
    data = measure.read_wrdata(run_dir / f"sp{code}.txt", 12)
    freqs = data[:, 0]
    s = np.empty((len(freqs), 2, 2), complex)
    for index, (row, col) in enumerate([(0, 0), (1, 0), (0, 1), (1, 1)]):
        s[:, row, col] = data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
    return freqs, s


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gain-low", action="store_true", help="small-signal runs with GAIN_LOW high")
    gain_low = parser.parse_args().gain_low
    run_dir, header, netlist = bench_inputs()
    source_temp = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    gains = band_edge_gains(run_dir, header, netlist)
    code = sar.trim_code_from_tables(gains[:, 0], gains[:, 1])
    for trial in range(16):
        print(f"search_{trial}_diff_db = {gains[trial, 0] - gains[trial, 1]:.4f}")

    worst = {"nf": -np.inf, "s11": -np.inf, "k": np.inf}
    for trial in [c for c in (code - 1, code, code + 1) if 0 <= c <= 15]:
        figures = small_signal(run_dir, header, netlist, trial, source_temp, gain_low=gain_low)
        freqs, s = two_port(run_dir, header, netlist, trial, gain_low)
        k = measure.k_min(freqs, s, 0.5e9, 10e9)
        worst["nf"] = max(worst["nf"], figures["nf"])
        worst["s11"] = max(worst["s11"], figures["s11"])
        worst["k"] = min(worst["k"], k)
        if trial == code:
            chosen = figures
            measure.write_s2p(run_dir / "bronc.s2p", freqs, s)

    wideband(run_dir, header, netlist, code, source_temp, gain_low)

    print(f"code = {code}")
    print(f"gain_db = {chosen['gain']:.3f}")
    print(f"nf_db = {worst['nf']:.3f}")
    print(f"s11_db = {worst['s11']:.3f}")
    print(f"k_min = {worst['k']:.4f}")
    if gain_low:
        print(f"band_edge_diff_db = {abs(chosen['edges'][0] - chosen['edges'][1]):.3f}")
    for key, value in chosen["shares"].items():
        print(f"nf_{key}_db = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
