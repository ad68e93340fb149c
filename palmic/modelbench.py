"""The model bench: fits the Verilog-A model from block benches at one corner and compares it with the transistor chain.

Run by signoff as a command bench (SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set). Prints
gain_error_db (model against transistors at 1 kHz, worst of 32 codes), predicted_error_db (the
worst of the 16 odd codes, whose stage 3 tail and g_m no fit has seen) and thd_35mv_pct (the model).
At the corner whose fit the model file's defaults are (SIGNOFF_CORNER), it also prints
defaults_error_db: the model instanced with no parameter given against the same transistor gains.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, ngspice, post

TONE_HZ = 1000.0
THD_RMS = 35e-3
INJECTION = 1e-9  # differential ac current into stage 2's outputs
EVEN_CODES = tuple(range(0, 16, 2))
ODD_CODES = tuple(range(1, 16, 2))
POLE3_CODE = 14
CEILING_CODE = 14
GROUPS = 4  # stage 3 tail groups, picked by g3 and g2
REFERENCE_CURRENT = 1e-6  # g_m / I_D is fitted against ln(I_t3 / 1 uA)

# the DAC's stage 3 devices: line units per group (t3a, t3a + t3b, t3c, t3c + t3d) and the nfet
# units into the line's diode per fine code (g1 g0)
GROUP_UNITS = (9, 18, 36, 72)
FINE_WEIGHTS = (32, 38, 46, 55)

# an output edge is fitted where 1 % to 50 % of the current is lost
EDGE_LOSS = (0.01, 0.5)

# the corner whose fit the model file ships as its default parameters
DEFAULTS_CORNER = "tt_1v80_27c"

# model defaults the fit leaves alone; the input divider follows from them
R_SERIES = 500.0
R_BIAS = {"mic": 100e3, "pzo": 1e6}


def chain_gain(path):
    """The one gain in dB that chain.spice writes at 1 kHz for a code."""
    data = post.load(path)
    if data.shape != (1, 2) or not np.all(np.isfinite(data)) or abs(data[0, 0] / TONE_HZ - 1) > 1e-6:
        raise measure.MeasureError(f"{path}: expected the gain at {TONE_HZ:g} Hz alone")
    return float(data[0, 1])


def divider(r_bias, r_series=R_SERIES):
    """Pin to stage 1 input in the model's input network."""
    return r_bias / (r_bias + r_series)


def group(code):
    return code // 4


# stage 3 tail

def line_units(code):
    """Units of the stage 3 line at a code of g3 g2 g1 g0, counted at the first fine weight."""
    return GROUP_UNITS[group(code)] * FINE_WEIGHTS[code % 4] / FINE_WEIGHTS[0]


def device_counts():
    """The DAC's counts as the model's parameters; they are design values, never fitted."""
    counts = {f"units3_{index}": float(units) for index, units in enumerate(GROUP_UNITS)}
    counts.update({f"fine3_{index}": float(weight) for index, weight in enumerate(FINE_WEIGHTS)})
    return counts


def unit_currents(tails):
    """One line unit's current per tail group, by least squares over the codes in `tails` ({code: tail}).

    Returns the four unit currents and the worst relative residual over the given codes.
    """
    codes = sorted(tails)
    values = np.array([tails[code] for code in codes], float)
    measure._check(values)
    if any(code < 0 or code > 15 for code in codes) or np.any(values <= 0):
        raise measure.MeasureError("stage 3 tails need codes 0 to 15 and positive currents")
    units, residual = [], 0.0
    for index in range(GROUPS):
        members = [code for code in codes if group(code) == index]
        if not members:
            raise measure.MeasureError(f"no tail measured in group {index}")
        counts = np.array([line_units(code) for code in members])
        measured = np.array([tails[code] for code in members])
        unit = float(counts @ measured / (counts @ counts))
        units.append(unit)
        residual = max(residual, float(np.max(np.abs(unit * counts / measured - 1))))
    return units, residual


def stage3_tail(parameters, code):
    """I_t3 at a code of g3 g2 g1 g0: its group's unit current times its unit count."""
    return parameters[f"unit3_{group(code)}"] * line_units(code)


# output edges

def output_edge(voltage, loss):
    """Edge and e-fold width of a current loss that rises with voltage as 1 / (1 + exp((edge - v) / width)).

    Fitted on the logit where 1 % to 50 % is lost; the sweep must pass both.
    """
    voltage, loss = np.asarray(voltage, float), np.asarray(loss, float)
    measure._check(voltage, loss)
    if voltage.shape != loss.shape or voltage.ndim != 1:
        raise measure.MeasureError("voltage and loss differ in shape")
    low, high = EDGE_LOSS
    if np.any(np.diff(voltage) <= 0) or loss[0] >= low or loss.max() < high:
        raise measure.MeasureError("the sweep does not rise across the edge")
    keep = (loss > low) & (loss < high)
    if keep.sum() < 4:
        raise measure.MeasureError("too few points on the edge")
    slope, intercept = np.polyfit(voltage[keep], np.log(loss[keep] / (1 - loss[keep])), 1)
    if slope <= 0:
        raise measure.MeasureError("the loss does not rise with voltage")
    return float(-intercept / slope), float(1 / slope)


# stage 3 law

def stage3_law(tails, transconductances, codes):
    """g_m / I_t3 = offset[group] + slope ln(I_t3 / 1 uA), fitted by least squares.

    Each tail group has its own pairs and so its own offset; the slope against density is shared.
    Returns (slope, offsets, worst relative residual).
    """
    tails, transconductances = np.asarray(tails, float), np.asarray(transconductances, float)
    codes = np.asarray(codes, int)
    measure._check(tails, transconductances)
    if not tails.shape == transconductances.shape == codes.shape or np.any(tails <= 0) or np.any(transconductances <= 0):
        raise measure.MeasureError("stage 3 needs a positive tail and g_m at each code")
    groups = group(codes)
    if np.any(groups < 0) or np.any(groups >= GROUPS) or len(set(groups)) != GROUPS or tails.size <= GROUPS + 1:
        raise measure.MeasureError("the law needs every tail group and more codes than it has parameters")
    basis = np.column_stack([np.log(tails / REFERENCE_CURRENT)] + [(groups == index).astype(float) for index in range(GROUPS)])
    ratio = 2 * transconductances / tails
    solution = np.linalg.lstsq(basis, ratio, rcond=None)[0]
    residual = float(np.max(np.abs(basis @ solution / ratio - 1)))
    return float(solution[0]), [float(value) for value in solution[1:]], residual


def stage3_transconductance(parameters, code):
    """g_m3 at a code of g3 g2 g1 g0, by the model's law."""
    tail = stage3_tail(parameters, code)
    return 0.5 * tail * (parameters[f"gm_id3_{group(code)}"] + parameters["gm_id3_slope"] * np.log(tail / REFERENCE_CURRENT))


# fits

def fit(folder, logs):
    """Every model parameter from the block benches' files and logs in `folder`.

    Returns the parameters and the fits' own figures: the tail and law residuals at the even codes,
    and the odd codes' predicted tails against the DAC's.
    """
    folder = Path(folder)
    parameters, checks = {}, {}

    # DAC alone: unit currents from the even codes, io, its own current
    tails = {code: post.logged_values(logs["dac"], f"tail3_{code}")[-1] for code in range(16)}
    units, checks["unit_residual"] = unit_currents({code: tails[code] for code in EVEN_CODES})
    for index, unit in enumerate(units):
        parameters[f"unit3_{index}"] = unit
    checks["odd_tails"] = max(abs(stage3_tail(parameters, code) / tails[code] - 1) for code in ODD_CODES)
    parameters["io3"] = post.logged_values(logs["dac"], "io_15")[-1]

    # stage 1, per input, with gm_stage2 as its load
    frequency, data = post.complex_table(folder / "stage1_mic.txt", 2)
    pin, stage1 = data.T
    gain1 = measure.at_frequency(frequency, stage1 / pin, TONE_HZ)
    emf_to_pin = abs(measure.at_frequency(frequency, pin, TONE_HZ))
    parameters["gain1_mic"] = abs(gain1) / divider(R_BIAS["mic"])
    parameters["pole1_hz"] = measure.single_pole(frequency, stage1 / pin, TONE_HZ)
    frequency, data = post.complex_table(folder / "stage1_pzo.txt", 2)
    pin, stage1 = measure.at_frequency(frequency, data, TONE_HZ)
    parameters["gain1_pzo"] = abs(stage1 / pin) / divider(R_BIAS["pzo"])

    # stage 2, per range, with the servo and gm_stage3 on its outputs
    for name, file in (("gain2_range1", "stage2_range1.txt"), ("gain2_range0", "stage2_range0.txt")):
        frequency, data = post.complex_table(folder / file, 2)
        drive, stage2 = data.T
        parameters[name] = abs(measure.at_frequency(frequency, stage2 / drive, TONE_HZ))
        if name == "gain2_range1":
            parameters["pole2_hz"] = measure.single_pole(frequency, stage2 / drive, TONE_HZ)
    for mode, name in enumerate(("servo_hz", "servo_fast_hz")):
        frequency, data = post.complex_table(folder / f"servo_{mode}.txt", 1)
        parameters[name] = measure.lower_corner(frequency, data[:, 0] / INJECTION)

    # stage 3 at the even codes into R_G; the law gives every code
    transconductances = []
    for code in EVEN_CODES:
        frequency, data = post.complex_table(folder / f"stage3_{code}.txt", 2)
        drive, current = data.T
        transconductances.append(abs(measure.at_frequency(frequency, current / drive, TONE_HZ)))
        if code == POLE3_CODE:
            parameters["pole3_hz"] = measure.single_pole(frequency, current / drive, TONE_HZ)
    modelled = [stage3_tail(parameters, code) for code in EVEN_CODES]
    slope, offsets, checks["law_residual"] = stage3_law(modelled, transconductances, EVEN_CODES)
    parameters["gm_id3_slope"] = slope
    for index, offset in enumerate(offsets):
        parameters[f"gm_id3_{index}"] = offset

    # the servo's level, and stage 3's gain at code 31, where its crossovers are fitted, into rep's
    # resistance (rep_level / io3 stands for R_G at the bench's corner)
    parameters["rep_level"] = post.logged_values(logs["stage3"], "rep_dc")[-1]
    parameters["servo_gain"] = stage3_transconductance(parameters, 15) * parameters["rep_level"] / parameters["io3"]

    # Output edges: stage 3's at code 14 with the pair balanced, io's on the DAC alone. The p side's
    # loss is steered to the n side, so the stage's own current falls by the whole loss.
    data = post.table(folder / "stage3_ceiling.txt", 2)
    out, stage = data[:, 1], data[:, 2]
    level = post.logged_values(logs["stage3"], f"out_dc_{CEILING_CODE}")[-1]
    loss = (np.interp(level, out, stage) - stage) / stage3_tail(parameters, CEILING_CODE)
    parameters["ceiling3"], parameters["ceiling3_width"] = output_edge(out, loss)
    data = post.table(folder / "dac_io.txt", 1)
    edge, parameters["headroom_io_width"] = output_edge(data[:, 0], 1 - data[:, 1] / parameters["io3"])
    parameters["headroom_io"] = post.logged_values(logs["dac"], "dac_vdd")[-1] - edge

    # linear ranges, each from the stage's own input and output at 35 mV rms from the electret
    data = post.table(folder / "stage1_tone.txt", 2)
    parameters["vlin1"] = measure.linear_range(data[:, 0], data[:, 1] * divider(R_BIAS["mic"]), data[:, 2], TONE_HZ)
    data = post.table(folder / "stage2_tone.txt", 2)
    parameters["vlin2"] = measure.linear_range(data[:, 0], data[:, 1], data[:, 2], TONE_HZ)

    # noise of stages 1 and 2, each referred to the model's stage 1 input and added in power
    first = post.table(folder / "stage1_noise.txt", 1)
    second = post.table(folder / "stage2_noise.txt", 1)
    if first.shape != second.shape or not np.allclose(first[:, 0], second[:, 0]):
        raise measure.MeasureError("the two noise runs differ in frequency")
    density = np.hypot(first[:, 1] * emf_to_pin * divider(R_BIAS["mic"]), second[:, 1] / parameters["gain1_mic"])
    parameters["noise_white"], parameters["noise_flicker"] = measure.noise_densities(first[:, 0], density)

    # supply current: the DAC's without the tails stage 3 and io carry, and each block's own
    own = sum(post.logged_values(logs[name], f"{name}_supply")[-1] for name in ("stage1", "stage2"))
    own += post.logged_values(logs["stage3"], f"stage3_supply_{CEILING_CODE}")[-1]
    dac = post.logged_values(logs["dac"], "dac_supply_15")[-1]
    parameters["i_core"] = dac - tails[15] - parameters["io3"] + own
    parameters["i_standby"] = sum(post.logged_values(logs[name], f"{name}_standby")[-1]
                                  for name in ("dac", "stage1", "stage2", "stage3"))

    bad = [name for name, value in parameters.items()
           if not np.isfinite(value) or (value < 0 and name != "gm_id3_slope")]
    if bad:
        raise measure.MeasureError(f"fitted parameters out of range: {', '.join(bad)}")
    for code in range(16):
        if stage3_transconductance(parameters, code) <= 0:
            raise measure.MeasureError(f"the stage 3 law gives no g_m at code {code}")
    return parameters, checks


def stage3_check(folder, parameters):
    """Stage 3's third harmonic at code 0 by the model's law against the transistors', both in percent."""
    data = post.table(Path(folder) / "stage3_tone.txt", 2)
    time, drive, current = data.T
    width = stage3_tail(parameters, 0) / stage3_transconductance(parameters, 0)
    modelled = measure.third_harmonic(time, np.tanh((drive - drive.mean()) / width), TONE_HZ)
    return 100 * modelled, 100 * measure.third_harmonic(time, current, TONE_HZ)


# simulation

def simulate(folder, name, lines):
    return ngspice.run(folder, name, lines, "palmic-preamp model bench")


def instance_line(parameters):
    """The model's instance with the device counts and `parameters`, or with no parameter given for None."""
    terms = "" if parameters is None else " " + " ".join(
        f"{name}={value:.9g}" for name, value in {**device_counts(), **parameters}.items())
    return f"ndut vdd 0 in_mic in_pzo out sel range g3 g2 g1 g0 pd fast palmic_fitted{terms}"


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


def block_benches(folder, root, header, netlist):
    """Runs the block benches in turn, each given the levels and tones of the one before; returns their logs."""
    common = [f".include {header}", f".include {netlist}"]

    def deck(name, *parameters):
        return simulate(folder, name, common + list(parameters) + [f".include {root}/benches/model/{name}.spice"])

    logs = {"dac": deck("dac"), "stage1": deck("stage1")}
    level = post.logged_values(logs["stage1"], "o1_cm")[-1]
    data = post.table(folder / "stage1_tone.txt", 2)
    tone = measure.harmonic(data[:, 0], data[:, 2], TONE_HZ, 1, 3)
    logs["stage2"] = deck("stage2", f".param o1_cm={level:.9g} tone_peak={tone:.9g}")
    level = post.logged_values(logs["stage2"], "o2_cm")[-1]
    data = post.table(folder / "stage2_tone.txt", 2)
    tone = measure.harmonic(data[:, 0], data[:, 2], TONE_HZ, 1, 3)
    logs["stage3"] = deck("stage3", f".param o2_cm={level:.9g} tone_peak={tone:.9g}")
    return logs


def fitted_model(folder, root, header, netlist, logs=None):
    """Fits the model from the block benches' runs in `folder`, writes fitted.txt and prints the parameters."""
    if logs is None:
        logs = block_benches(folder, root, header, netlist)
    parameters, checks = fit(folder, logs)
    lines = [f"{name} {value:.9g}" for name, value in parameters.items()]
    (folder / "fitted.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(f"fitted {line}")
    print(f"stage 3 tails by unit count against the DAC: worst {100 * checks['unit_residual']:.3f} % at the "
          f"even codes, {100 * checks['odd_tails']:.3f} % at the odd codes (predicted)")
    print(f"stage 3 law against its own even codes: worst {100 * checks['law_residual']:.3f} % in g_m")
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


def model_gains(folder, root, header, parameters, osdi):
    """The model's gains in dB at the 32 codes from model.spice, run in `folder`."""
    log = simulate(folder, "model", model_lines(root, header, parameters, osdi))
    gains = post.logged_values(log, "model_gain_db")
    if len(gains) != 32:
        raise measure.MeasureError(f"the model run in {folder} gave {len(gains)} gains, not 32")
    return gains


def main():
    try:
        folder, root, header, netlist, osdi = environment()

        # the chain runs beside the block benches, two ngspice processes at most
        chain_deck = [f".include {header}", f".include {netlist}", f".include {root}/benches/model/chain.spice"]
        with ThreadPoolExecutor(max_workers=2) as pool:
            chain = pool.submit(simulate, folder, "chain", chain_deck)
            blocks = pool.submit(block_benches, folder, root, header, netlist)
            logs = blocks.result()
            chain.result()
        parameters = fitted_model(folder, root, header, netlist, logs)
        modelled, measured = stage3_check(folder, parameters)
        print(f"stage 3 third harmonic at code 0, 35 mV rms from the electret: {modelled:.3f} % by the law, "
              f"{measured:.3f} % on the transistors")

        transistor_db = [chain_gain(folder / f"chain_{code}.txt") for code in range(32)]
        model_db = model_gains(folder, root, header, parameters, osdi)
        worst, code = measure.worst_difference(model_db, transistor_db)
        odd = list(range(1, 32, 2))
        predicted, index = measure.worst_difference([model_db[code] for code in odd],
                                                    [transistor_db[code] for code in odd])
        for index_code, (modelled, measured) in enumerate(zip(model_db, transistor_db)):
            kind = "predicted" if index_code % 2 else "fitted"
            print(f"code {index_code} ({kind}): model {modelled:.4f} dB, transistors {measured:.4f} dB, "
                  f"difference {modelled - measured:+.4f} dB")
        print(f"worst difference at code {code}, worst predicted at code {odd[index]}")
        data = post.table(folder / "model_thd.txt", 1)
        thd_35mv = measure.thd(data[:, 0], data[:, 1], TONE_HZ, periods=5)

        # the model as shipped, in a folder of its own so that its THD record stays apart
        defaults = None
        if os.environ.get("SIGNOFF_CORNER") == DEFAULTS_CORNER:
            shipped = folder / "defaults"
            shipped.mkdir(exist_ok=True)
            defaults_db = model_gains(shipped, root, header, None, osdi)
            for index_code, (modelled, measured) in enumerate(zip(defaults_db, transistor_db)):
                print(f"code {index_code}: model with its defaults {modelled:.4f} dB, "
                      f"difference {modelled - measured:+.4f} dB")
            defaults, code = measure.worst_difference(defaults_db, transistor_db)
            print(f"worst difference of the model with its defaults at code {code}")
    except measure.MeasureError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print(f"gain_error_db = {worst:.6g}")
    if defaults is not None:
        print(f"defaults_error_db = {defaults:.6g}")
    print(f"predicted_error_db = {predicted:.6g}")
    print(f"thd_35mv_pct = {thd_35mv:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
