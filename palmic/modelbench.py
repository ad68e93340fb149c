"""The model bench: fits the Verilog-A model to the transistor chain at one corner and compares the two.

Run by signoff as a command bench (SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set). Prints
gain_error_db (model against transistors at 1 kHz, worst of 32 codes) and thd_35mv_pct (the model).
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

from . import measure, ngspice, post

TONE_HZ = 1000.0
THD_RMS = 35e-3
RANGE1_CODES = list(range(16, 32))
RANGE0_CODES = (0, 15)
PIEZO_STEP = 116  # code 16 from the piezo
LOAD_CURRENT = 1e-6  # ac current into the lone load in stages.spice
INJECTION = 1e-9  # differential ac current into stage 2's outputs
TRANSISTOR_DECKS = ("stages", "chain", "noise", "compression", "current")

# model defaults the fit leaves alone; the input divider follows from them
R_SERIES = 500.0
R_BIAS = {"mic": 100e3, "pzo": 1e6}


# reading what the decks wrote

def complex_table(path, columns):
    """A wrdata file of `columns` complex vectors: (frequency, array of shape (rows, columns))."""
    data = post.load(path)
    if data.shape[1] != 3 * columns or data.shape[0] < 1 or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: expected {columns} complex vectors")
    if not np.allclose(data[:, 0::3], data[:, [0]]):
        raise measure.MeasureError(f"{path}: the scale columns disagree")
    return data[:, 0], data[:, 1::3] + 1j * data[:, 2::3]


def chain_gain(path):
    """The one gain in dB that chain.spice writes at 1 kHz for a code."""
    data = post.load(path)
    if data.shape != (1, 2) or not np.all(np.isfinite(data)) or abs(data[0, 0] / TONE_HZ - 1) > 1e-6:
        raise measure.MeasureError(f"{path}: expected the gain at {TONE_HZ:g} Hz alone")
    return float(data[0, 1])


def logged_values(text, name):
    """Every number printed as 'name = number' in an ngspice log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found or not all(re.fullmatch(post.NUMBER, value) for value in found):
        raise measure.MeasureError(f"the log has no number for {name}")
    return [float(value) for value in found]


# fits

def at_frequency(frequency, values, target=TONE_HZ):
    frequency = np.asarray(frequency, float)
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if abs(frequency[index] / target - 1) > 1e-3:
        raise measure.MeasureError(f"no point at {target:g} Hz")
    return values[index]


def divider(r_bias, r_series=R_SERIES):
    """Pin to stage 1 input in the model's input network."""
    return r_bias / (r_bias + r_series)


def single_pole(frequency, response, reference_hz=TONE_HZ):
    """Frequency of the one pole that best fits |response| above reference_hz, in Hz."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    measure._check(frequency, np.abs(response))
    keep = frequency >= reference_hz * (1 - 1e-6)
    if keep.sum() < 4:
        raise measure.MeasureError("too few points above the reference for a pole")
    frequency, magnitude = frequency[keep], np.abs(response[keep])
    if np.any(magnitude <= 0):
        raise measure.MeasureError("a response without magnitude")
    level_db = 20 * np.log10(magnitude / magnitude[0])
    top = frequency[-1]
    if level_db[-1] > -0.01:
        raise measure.MeasureError(f"no measurable roll-off by {top:g} Hz")

    # the pole is fitted as top / pole, on a log scale, so that it stays positive
    def error(parameters):
        ratio = 10.0 ** parameters[0]
        shape = -10 * np.log10(1 + (frequency / top * ratio) ** 2)
        return shape - level_db + 10 * np.log10(1 + (frequency[0] / top * ratio) ** 2)

    fit = least_squares(error, [0.0], bounds=([-4.0], [4.0]))
    if not fit.success or not np.isfinite(fit.x[0]) or abs(fit.x[0]) >= 3.99:
        raise measure.MeasureError("the pole fit did not converge")
    return float(top / 10.0 ** fit.x[0])


def servo_corner(frequency, response):
    """Lower -3 dB edge of stage 2's response to an injected current, against its peak."""
    level_db = 20 * np.log10(np.abs(np.asarray(response, complex)))
    measure._check(np.asarray(frequency, float), level_db)
    return measure.crossing(frequency, level_db, level_db.max() - 3.0, below=True)


def harmonic(time, signal, frequency, order, periods):
    """Amplitude of one harmonic over the last whole periods of a uniformly sampled record."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    start = time[-1] - periods / frequency
    if start < time[0] - 1e-12:
        raise measure.MeasureError("the record is shorter than the asked periods")
    keep = time >= start - 1e-12
    window, values = time[keep][:-1], signal[keep][:-1]
    values = values - values.mean()
    return float(2 * np.abs(np.mean(values * np.exp(-2j * np.pi * order * frequency * window))))


def third_harmonic(time, signal, frequency, periods=3):
    fundamental = harmonic(time, signal, frequency, 1, periods)
    if fundamental <= 0:
        raise measure.MeasureError("no fundamental")
    return harmonic(time, signal, frequency, 3, periods) / fundamental


def linear_range(time, stage_in, stage_out, frequency, periods=3):
    """The tanh linear range V for which V tanh(stage_in / V) has stage_out's third harmonic.

    The stage's own input waveform is used, so distortion from the stages before it is not
    charged to this one.
    """
    time, stage_in, stage_out = (np.asarray(array, float) for array in (time, stage_in, stage_out))
    measure._check(time, stage_in, stage_out)
    if not time.size == stage_in.size == stage_out.size:
        raise measure.MeasureError("the waveforms differ in length")
    target = third_harmonic(time, stage_out, frequency, periods)
    centred = stage_in - stage_in.mean()
    peak = np.max(np.abs(centred))
    floor = third_harmonic(time, centred, frequency, periods)
    if peak <= 0 or target <= floor + 1e-5:
        raise measure.MeasureError("the stage adds no measurable third harmonic")

    def excess(log_range):
        width = 10.0 ** log_range
        return third_harmonic(time, width * np.tanh(centred / width), frequency, periods) - target

    low, high = np.log10(peak) - 2, np.log10(peak) + 3
    if excess(low) * excess(high) > 0:
        raise measure.MeasureError("no linear range gives the measured third harmonic")
    return float(10.0 ** brentq(excess, low, high, xtol=1e-6))


def noise_densities(frequency, density, gain=1.0):
    """White density and flicker density at 1 Hz, in V/sqrt(Hz), from an input-referred spectrum.

    The spectrum is fitted as white^2 + flicker^2 / f on a relative scale; `gain` refers it to
    the model's stage 1 input.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    measure._check(frequency, density)
    if frequency.size != density.size or frequency.size < 4 or np.any(density <= 0) or np.any(frequency <= 0):
        raise measure.MeasureError("the noise spectrum is short or not positive")
    power = (density * gain) ** 2
    basis = np.column_stack([np.ones_like(frequency), 1.0 / frequency]) / power[:, None]
    solution, residual = nnls(basis, np.ones_like(frequency))
    fitted = (solution[0] + solution[1] / frequency)
    if not np.all(np.isfinite(solution)) or np.max(np.abs(fitted / power - 1)) > 0.5:
        raise measure.MeasureError("the noise fit does not follow the spectrum")
    return float(np.sqrt(solution[0])), float(np.sqrt(solution[1]))


def gain_error(model_db, transistor_db):
    """Worst |model - transistors| over the codes, and the code where it falls."""
    model_db, transistor_db = np.asarray(model_db, float), np.asarray(transistor_db, float)
    if model_db.shape != (32,) or transistor_db.shape != (32,):
        raise measure.MeasureError("both need a gain for each of the 32 codes")
    measure._check(model_db, transistor_db)
    difference = np.abs(model_db - transistor_db)
    return float(difference.max()), int(np.argmax(difference))


def fit(folder, logs):
    """Every model parameter from the transistor decks' files and logs in `folder`."""
    folder = Path(folder)
    parameters = {}
    out_dc = {}
    for step in RANGE1_CODES + list(RANGE0_CODES) + [PIEZO_STEP]:
        out_dc[step] = logged_values(logs["stages"], f"out_dc_{step}")[-1]

    # stage gains at 1 kHz: pin, o1, o2, out and the lone load per code
    records = {}
    for step in out_dc:
        frequency, data = complex_table(folder / f"stage_{step}.txt", 6)
        records[step] = (frequency, data, at_frequency(frequency, data))
    stage1_mic, stage2_range1, gm3, tail3 = [], [], [], []
    for code in RANGE1_CODES:
        pin, _, o1, o2, out, load = records[code][2]
        impedance = load / LOAD_CURRENT
        stage1_mic.append(abs(o1 / pin))
        stage2_range1.append(abs(o2 / o1))
        gm3.append(abs(out / o2) / abs(impedance))
        tail3.append(2 * out_dc[code] / impedance.real)
    stage2_range0 = [abs(records[code][2][3] / records[code][2][2]) for code in RANGE0_CODES]
    _, pzo, o1_pzo, *_ = records[PIEZO_STEP][2]
    parameters["gain1_mic"] = float(np.exp(np.mean(np.log(stage1_mic)))) / divider(R_BIAS["mic"])
    parameters["gain1_pzo"] = abs(o1_pzo / pzo) / divider(R_BIAS["pzo"])
    parameters["gain2_range0"] = float(np.exp(np.mean(np.log(stage2_range0))))
    parameters["gain2_range1"] = float(np.exp(np.mean(np.log(stage2_range1))))
    for code in range(16):
        parameters[f"gm3_{code}"] = gm3[code]
        parameters[f"tail3_{code}"] = tail3[code]

    # poles at code 31; stage 3's is what remains after its load
    frequency, data, _ = records[31]
    pin, _, o1, o2, out, load = data.T
    parameters["pole1_hz"] = single_pole(frequency, o1 / pin)
    parameters["pole2_hz"] = single_pole(frequency, o2 / o1)
    parameters["pole3_hz"] = single_pole(frequency, out / o2 / load)

    # servo corners, normal then fast-settle
    for mode, name in enumerate(("servo_hz", "servo_fast_hz")):
        frequency, data = complex_table(folder / f"servo_{mode}.txt", 1)
        parameters[name] = servo_corner(frequency, data[:, 0] / INJECTION)

    # compression at code 0
    data = post.table(folder / "compression.txt", 4)
    time, pin, o1, o2 = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    parameters["vlin1"] = linear_range(time, pin * divider(R_BIAS["mic"]), o1, TONE_HZ)
    parameters["vlin2"] = linear_range(time, o1, o2, TONE_HZ)

    # noise, referred to stage 1's input
    data = post.table(folder / "noise.txt", 1)
    white, flicker = noise_densities(data[:, 0], data[:, 1], 1 / divider(R_BIAS["mic"]))
    parameters["noise_white"], parameters["noise_flicker"] = white, flicker

    # supply current
    active = logged_values(logs["current"], "active_ua")[-1] * 1e-6
    standby = logged_values(logs["current"], "standby_ua")[-1] * 1e-6
    if active <= parameters["tail3_15"] or standby < 0:
        raise measure.MeasureError("the supply currents do not fit the model")
    parameters["i_core"] = active - parameters["tail3_15"]
    parameters["i_standby"] = standby

    bad = [name for name, value in parameters.items() if not (np.isfinite(value) and value >= 0)]
    if bad:
        raise measure.MeasureError(f"fitted parameters out of range: {', '.join(bad)}")
    return parameters


def stage3_check(folder, parameters):
    """Stage 3's third harmonic at code 0 as the model derives it, against the transistors'."""
    data = post.table(Path(folder) / "compression.txt", 4)
    time, o2, out = data[:, 0], data[:, 3], data[:, 4]
    width = parameters["tail3_0"] / (2 * parameters["gm3_0"])
    centred = o2 - o2.mean()
    return 100 * third_harmonic(time, np.tanh(centred / width), TONE_HZ), 100 * third_harmonic(time, out, TONE_HZ)


# simulation

def simulate(folder, name, lines):
    return ngspice.run(folder, name, lines, "palmic-preamp model bench")


def instance_line(parameters):
    terms = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f"ndut vdd 0 in_mic in_pzo out sel range g3 g2 g1 g0 pd fast palmic_fitted {terms}"


def model_lines(root, header, parameters, osdi, control=None):
    """A deck around the fitted model: model.spice, or the circuit alone with the given control lines."""
    if control is None:
        body = [f".include {root}/benches/model/model.spice", ".control", f"pre_osdi {osdi}", ".endc"]
    else:
        body = [f".include {root}/benches/model/model_circuit.spice",
                ".control", f"pre_osdi {osdi}", "set num_threads=1", *control, ".endc"]
    return [f".include {header}",
            f".include {root}/benches/drivers.spice",
            f".param tone_rms={THD_RMS}",
            ".model palmic_fitted palmic_preamp_model",
            instance_line(parameters),
            *body]


def fitted_model(folder, root, header, netlist):
    """Runs the transistor decks in `folder`, fits the model, writes fitted.txt and prints the parameters."""
    common = [f".include {header}", f".include {netlist}"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(simulate, folder, name, common + [f".include {root}/benches/model/{name}.spice"])
                for name in TRANSISTOR_DECKS}
        logs = {name: run.result() for name, run in runs.items()}
    parameters = fit(folder, logs)
    lines = [f"{name} {value:.9g}" for name, value in parameters.items()]
    (folder / "fitted.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(f"fitted {line}")
    return parameters


def environment():
    """Run folder, project root, header and netlist from the command bench's environment."""
    try:
        folder, root = Path(os.environ["SIGNOFF_DIR"]), Path.cwd()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise measure.MeasureError(f"the model bench needs {missing} in its environment") from None
    osdi = root / "build" / "palmic_preamp.osdi"
    if not osdi.is_file():
        raise measure.MeasureError("build/palmic_preamp.osdi is missing: run make")
    return folder, root, header, netlist, osdi


def main():
    try:
        folder, root, header, netlist, osdi = environment()
        parameters = fitted_model(folder, root, header, netlist)
        modelled, measured = stage3_check(folder, parameters)
        print(f"third harmonic at the output, 35 mV rms at code 0: {modelled:.3f} % from stage 3's tanh on the "
              f"transistors' o2, {measured:.3f} % on the transistors")

        transistor_db = [chain_gain(folder / f"chain_{code}.txt") for code in range(32)]
        log = simulate(folder, "model", model_lines(root, header, parameters, osdi))
        model_db = logged_values(log, "model_gain_db")
        if len(model_db) != 32:
            raise measure.MeasureError(f"the model run gave {len(model_db)} gains, not 32")
        worst, code = gain_error(model_db, transistor_db)
        for index, (modelled, measured) in enumerate(zip(model_db, transistor_db)):
            print(f"code {index}: model {modelled:.4f} dB, transistors {measured:.4f} dB")
        print(f"worst difference at code {code}")
        data = post.table(folder / "model_thd.txt", 1)
        thd_35mv = measure.thd(data[:, 0], data[:, 1], TONE_HZ, periods=5)
    except measure.MeasureError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print(f"gain_error_db = {worst:.6g}")
    print(f"thd_35mv_pct = {thd_35mv:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
