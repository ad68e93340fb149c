"""The wake bench: a transient with the sequencer and the settled operating point, in two ngspice runs.

d_cosim serves one analysis a run, so the settled operating points and .ac of both inputs run apart
from the transient, on the same models, seed and netlist, and so on the same mismatch sample.
Run by signoff as a command bench (SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set).
"""

import os
import re
import sys
from pathlib import Path

from . import measure, ngspice, post

STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TONE_HZ = 2000.0
NOMINAL_DB = 40.5  # code 31
RUNS = {"tran": ((1, 0), (2, 0), (3, 1), (4, 1)),  # (enable edge, input: 0 electret, 1 piezo)
        "hot": ((1, 0), (2, 0)),
        "glitch": ((2, 0),)}

# The sequencer counts only from en to ready, and en low clears it at once, so the transient's clock
# runs in bursts around each enable of wake_tran.spice. Clock edges through the measurement windows
# would only add time steps, more than doubling the run time, though no node of the chain sees them.
CLOCK_BURSTS = {"tran": ((220e-6, 42), (1970e-6, 42), (3720e-6, 42), (5470e-6, 42))}  # first rising edge, ticks
CLOCK_BURSTS["hot"] = CLOCK_BURSTS["tran"][:2]


def run(folder, name, lines):
    return ngspice.run(folder, name, lines, "wake bench")


def clock(bursts, period=10e-6, edge=10e-9):
    """The sequencer's clock as PWL lines: 10 ns edges, high for half the period.

    A PULSE source does not always stop at the end of its edges, and then d_cosim sees the clock
    up to 0.2 us late; every corner of a PWL is a time point.
    """
    points = ["0 0"]
    for first, ticks in bursts:
        for tick in range(ticks):
            rise = first + tick * period
            points += [f"{rise:.9g} 0", f"{rise + edge:.9g} {{vdd}}", f"{rise + period / 2:.9g} {{vdd}}",
                       f"{rise + period / 2 + edge:.9g} 0"]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return ["vclk lclk 0 pwl(" + rows[0]] + ["+ " + row for row in rows[1:]] + ["+ )"]


def value(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({post.NUMBER})\s*$", text) or \
        re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({post.NUMBER})\b", text)
    if not found:
        raise measure.MeasureError(f"no value for {name}")
    return [float(number) for number in found]


def main(argv):
    kind = argv[1] if len(argv) > 1 else "tran"
    if kind not in RUNS:
        print(f"usage: python3 -m palmic.wakebench [{'|'.join(RUNS)}]", file=sys.stderr)
        return 2
    try:
        folder, root = Path(os.environ["SIGNOFF_DIR"]), Path.cwd()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        kit = Path(os.environ["PDK_ROOT"]) / STD_CELLS
    except KeyError as missing:
        print(f"the wake bench needs {missing} in its environment", file=sys.stderr)
        return 2
    common = [f".include {header}", f".include {netlist}", f".include {kit}"]
    try:
        model = folder / "sequencer.vvp"
        model.unlink(missing_ok=True)
        model.symlink_to(root / "build" / "wake_sequencer.vvp")
        if not model.resolve().is_file():
            raise measure.MeasureError("build/wake_sequencer.vvp is missing: run make")
        stimulus = clock(CLOCK_BURSTS[kind]) if kind in CLOCK_BURSTS else []
        tran = run(folder, kind, common + ['.model sequencer d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]',
                                           *stimulus, f".include {root}/benches/wake_{kind}.spice"])
        settled = run(folder, "settled", common + [f".include {root}/benches/wake_settled.spice"])
        dc, amplitude = value(settled, "settled_dc"), value(settled, "settled_amp")
        from_mic, from_pzo = value(settled, "gain_from_mic"), value(settled, "gain_from_pzo")
        if not len(dc) == len(amplitude) == len(from_mic) == len(from_pzo) == 2:
            raise measure.MeasureError("the settled run needs an operating point and .ac on each input")
        settled_gains = [from_mic[0], from_pzo[1]]
        print("settled gain at 2 kHz: " + ", ".join(f"{gain:.3f} dB" for gain in settled_gains))
        data = post.table(folder / "wake.txt", 3)
        dc_errors, amplitude_errors, gain_errors = [], [], []
        for edge, which in RUNS[kind]:
            start = value(tran, f"en{edge}")[-1]
            fast_fall = value(tran, f"fast_fall{edge}")[-1] - start
            dc_error, amplitude_error = measure.wake_window(data[:, 0], data[:, 1], start + 400e-6, start + 1400e-6,
                                                            TONE_HZ, dc[which], amplitude[which])
            gain = measure.tone_gain_db(data[:, 0], data[:, 1], data[:, 2 + which], start + 400e-6, start + 1400e-6,
                                        TONE_HZ)
            dc_errors.append(dc_error * 1e3)
            amplitude_errors.append(amplitude_error)
            gain_errors.append(abs(gain - NOMINAL_DB))
            print(f"wake {edge} ({'piezo' if which else 'electret'}): fast fell {fast_fall * 1e6:.1f} us after enable, "
                  f"dc error {dc_error * 1e3:.3f} mV, amplitude error {amplitude_error:.3f} dB, gain {gain:.3f} dB")
    except measure.MeasureError as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        return 1
    figures = {"gain_error_db": gain_errors, "dc_error_mv": dc_errors}
    figures["amplitude_error_db"] = amplitude_errors
    for name, values in figures.items():
        for number in values:
            print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
