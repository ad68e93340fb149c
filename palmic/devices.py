"""Runs benches/devices/devices.spice at the three corners and prints the device tables.

    python3 -m palmic.devices [FOLDER]

Each corner runs in FOLDER/CORNER (default build/devices). The tables go to standard output in
reStructuredText.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

CORNERS = (("tt_1v80_27c", "tt", 1.80, 27), ("ss_1v62_0c", "ss", 1.62, 0), ("ff_1v98_70c", "ff", 1.98, 70))
LENGTHS = ("0.5", "1", "2", "4")
DENSITIES = (0.001, 0.003, 0.01, 0.03, 0.1, 0.3)  # uA per square
WIDTH = 100.0
BOLTZMANN_Q = 8.617333e-5


def run(folder, process, vdd, temp):
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    (folder / "corner.spice").write_text(f".lib {library} {process}\n.temp {temp}\n.param vdd={vdd}\n")
    deck = Path(__file__).resolve().parent.parent / "benches/devices/devices.spice"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or "rror" in done.stdout:
        raise SystemExit(f"ngspice failed in {folder}")
    return done.stdout


def at_density(data, length, density):
    """V_SG, g_m/I_D and I_D at the bias point nearest the density, by log interpolation."""
    vsg, current, gm = data[:, 0], data[:, 1], data[:, 3]
    target = density * 1e-6 * WIDTH / float(length)
    keep = current > 1e-13
    log_current = np.log(current[keep])
    return (float(np.interp(np.log(target), log_current, vsg[keep])),
            float(np.interp(np.log(target), log_current, (gm / np.maximum(current, 1e-30))[keep])), target)


def corner_tables(folder, name, temp, text):
    thermal = BOLTZMANN_Q * (temp + 273.15)
    rows, early = [], []
    floor = {}
    for length in LENGTHS:
        data = np.loadtxt(folder / f"transfer_{length}.txt")
        ratio = data[:, 3] / np.maximum(data[:, 1], 1e-30)
        floor[length] = 1 / (thermal * ratio[(data[:, 1] > 1e-12) & (data[:, 1] < 1e-9)].max())
        for density in DENSITIES:
            vsg, gm_id, _ = at_density(data, length, density)
            # inversion coefficient from the EKV relation, against the deep weak-inversion slope factor
            share = gm_id * floor[length] * thermal
            ic = ((2 / share - 1) ** 2 - 1) / 4 if share < 1 else 0.0
            rows.append((length, density, vsg, gm_id, 1000 / gm_id, 1 / (gm_id * thermal), ic))
        near, far = (np.loadtxt(folder / f"early_{drop}_{length}.txt") for drop in ("0.3", "0.8"))
        for density in (0.01, 0.03, 0.1):
            vsg, _, target = at_density(data, length, density)
            low, high = (np.interp(vsg, table[:, 0], table[:, 1]) for table in (near, far))
            early.append((length, density, target / ((high - low) / 0.5)))
    values = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.split("\n")
              if line.startswith(("r_1", "r_5", "pair_input_uv"))}
    flicker = np.loadtxt(folder / "flicker.txt")
    return rows, early, floor, values, flicker


def main(argv):
    base = Path(argv[1] if len(argv) > 1 else "build/devices")
    print("Made by ``python3 -m palmic.devices`` from benches/devices/devices.spice.\n")
    for name, process, vdd, temp in CORNERS:
        folder = base / name
        text = run(folder, process, vdd, temp)
        rows, early, floor, values, flicker = corner_tables(folder, name, temp, text)
        print(f"{name}\n{'^' * len(name)}\n")
        print("Deep weak-inversion slope factor (1 pA to 1 nA): " +
              ", ".join(f"L = {length} um: {floor[length]:.3f}" for length in LENGTHS) + ".\n")
        print(".. csv-table::\n   :header: L (um), I_D/(W/L) (uA), V_SG (V), g_m/I_D (1/V), n U_T (mV), n, IC\n")
        for length, density, vsg, gm_id, nut, slope, ic in rows:
            print(f"   {length}, {density:g}, {vsg:.3f}, {gm_id:.2f}, {nut:.1f}, {slope:.2f}, {ic:.2g}")
        print("\n.. csv-table:: Early voltage, V_SD from 0.3 V to 0.8 V\n   :header: L (um), I_D/(W/L) (uA), V_A (V)\n")
        for length, density, volts in early:
            print(f"   {length}, {density:g}, {volts:.1f}")
        sheet_141 = (values["r_141_200"] - values["r_141_100"]) / 100 * 1.41
        sheet_573 = (values["r_573_200"] - values["r_573_100"]) / 100 * 5.73
        head_141 = values["r_141_100"] - (values["r_141_200"] - values["r_141_100"])
        head_573 = values["r_573_100"] - (values["r_573_200"] - values["r_573_100"])
        spot = {f: float(np.interp(np.log10(f), np.log10(flicker[:, 0]), flicker[:, 1])) for f in (100, 1000, 10000)}
        print(f"\nres_high_po: {sheet_141:.1f} Ohm/sq at W = 1.41 um with {head_141:.0f} Ohm of heads, "
              f"{sheet_573:.1f} Ohm/sq at W = 5.73 um with {head_573:.0f} Ohm.\n")
        print(f"pfet_01v8 W = 800 um, L = 2.5 um at 10 uA, gate-referred noise: {spot[100] * 1e9:.1f} nV/rtHz at 100 Hz, "
              f"{spot[1000] * 1e9:.1f} at 1 kHz, {spot[10000] * 1e9:.1f} at 10 kHz; "
              f"{values['pair_input_uv']:.2f} uV rms from 100 Hz to 10 kHz.\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
