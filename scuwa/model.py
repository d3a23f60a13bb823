"""Parameters of the real-number model from block runs, and the file that carries them."""

import math
import subprocess
from pathlib import Path

import numpy as np
import scipy.optimize

from scuwa import MeasureError
from scuwa.ring import crossings
from scuwa.waveform import finite, numbers, read, trace

# the model's parameters, in the order of its parameter file
NAMES = ("TAU0_PS", "TAU1_PS", "KV_PS_V", "KC", "LEAD_PS",
         "OPEN_RISE_PS", "CLOSE_RISE_PS", "OPEN_FALL_PS", "CLOSE_FALL_PS", "EDGE_PS",
         "KP_A", "VT_V", "ALPHA", "VK_V", "CD_F", "CS_F", "CP_F")

# pads of the board model, at the drain and at the output
PAD_F = 50e-15

SOURCES = [Path(__file__).resolve().parent.parent / "model" / name for name in ("scuwa_model.sv", "model_tb.sv")]


def edge_times(t, v, threshold, start, stop):
    """The one crossing of threshold, either way, inside start..stop."""
    t, v = trace(t, v)
    found = [time for rising in (True, False) for time in crossings(t, v, threshold, rising, start)
             if time < stop]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} crossings of {threshold:g} from {start:.6g} to {stop:.6g} s, expected one")
    return found[0]


def transition_ps(t, v, low, high, start, stop):
    """Time from low to high crossing (or back) of the one edge inside start..stop, in ps."""
    first = edge_times(t, v, low, start, stop)
    second = edge_times(t, v, high, start, stop)
    return 1e12 * abs(second - first)


def chain_timing(trigger, taps, opens, closes):
    """Stage delay, lead and gate offsets of one trigger edge, all in ps.

    trigger is the time of the trigger pin's edge, taps the ten tap crossings in order, opens
    and closes the finger gates' crossings at half the supply. The stage delay is the slope
    of a line through the taps, and each gate offset is the mean over the fingers of its
    crossing less the tap time that the line gives.
    """
    taps = numbers(taps, "tap times")
    if taps.size < 3:
        raise MeasureError(f"{taps.size} tap times, need three or more")
    opens = numbers(opens, "gate openings")
    closes = numbers(closes, "gate closings")
    if opens.size != closes.size or 2 * opens.size > taps.size:
        raise MeasureError(f"{opens.size} openings and {closes.size} closings for {taps.size} taps")
    trigger = finite(trigger, "trigger")

    index = np.arange(taps.size)
    tau, first = np.polyfit(index, taps, 1)
    if tau <= 0:
        raise MeasureError("taps do not follow each other")
    fingers = np.arange(opens.size)
    open_offset = np.mean(opens - (first + 2 * fingers * tau))
    close_offset = np.mean(closes - (first + (2 * fingers + 1) * tau))
    return {"tau_ps": 1e12 * tau, "lead_ps": 1e12 * (first - trigger),
            "open_ps": 1e12 * open_offset, "close_ps": 1e12 * close_offset}


def tau_fit(runs):
    """tau0, tau1 and kv of tau = tau0 + tau1 code + kv (vdd - 1.8) from (code, vdd, tau) runs."""
    if len(runs) < 3:
        raise MeasureError(f"{len(runs)} runs, need three or more")
    rows = numbers(runs, "runs").reshape(len(runs), -1)
    if rows.shape[1] != 3:
        raise MeasureError("each run is (code, vdd, tau)")
    codes, supplies, tau = rows.T
    if np.unique(codes).size < 2 or np.unique(supplies).size < 2:
        raise MeasureError("runs need two codes and two supplies at least")
    design = np.column_stack((np.ones_like(codes), codes, supplies - 1.8))
    (tau0, tau1, kv), *_ = np.linalg.lstsq(design, tau, rcond=None)
    return float(tau0), float(tau1), float(kv)


def closure_ratio(period, tau):
    """KC of a ring whose half period is (10 + KC) tau."""
    period = finite(period, "period")
    tau = finite(tau, "tau")
    if period <= 0 or tau <= 0:
        raise MeasureError("period and tau must be positive")
    return period / (2 * tau) - 10.0


def finger_current(vg, vd, kp, vt, alpha, vk):
    """The model's finger law kp (vg - vt)^alpha tanh(vd / vk), zero below threshold."""
    drive = np.maximum(np.asarray(vg, dtype=float) - vt, 0.0)
    return kp * drive ** alpha * np.tanh(np.maximum(np.asarray(vd, dtype=float), 0.0) / vk)


def finger_fit(vg, vd, current):
    """kp, vt, alpha and vk of the finger law from a swept finger's drain current."""
    vg = numbers(vg, "gate voltages")
    vd = numbers(vd, "drain voltages")
    current = numbers(current, "currents")
    if not vg.size == vd.size == current.size:
        raise MeasureError("gate, drain and current sweeps differ in length")
    top = float(np.max(current))
    if top <= 0:
        raise MeasureError("the finger never conducts")
    keep = current > 1e-3 * top
    if np.count_nonzero(keep) < 8:
        raise MeasureError(f"{np.count_nonzero(keep)} conducting points, need eight or more")

    def residual(p):
        return (finger_current(vg, vd, *p) - current) / top

    vmax = float(np.max(vg))
    start = (top / (0.5 * vmax) ** 1.5, 0.5 * vmax, 1.5, 0.3)
    fit = scipy.optimize.least_squares(residual, start, bounds=((0, 0, 0.5, 0.01), (np.inf, vmax, 3.0, 3.0)),
                                       x_scale="jac", max_nfev=2000)
    if not fit.success:
        raise MeasureError(f"finger fit did not converge ({fit.message})")
    worst = float(np.max(np.abs(residual(fit.x))))
    return tuple(float(value) for value in fit.x), worst


def capacitance(imag_current, frequency):
    """Capacitance from the imaginary part of the current that a 1 V ac source drives."""
    imag_current = finite(imag_current, "imaginary current")
    frequency = finite(frequency, "frequency")
    if frequency <= 0:
        raise MeasureError("frequency must be positive")
    value = abs(imag_current) / (2 * math.pi * frequency)
    if value <= 0:
        raise MeasureError("no capacitance seen")
    return value


def parameter_file(values, corner, source, supply, code):
    """SystemVerilog localparams for the model bench, one a parameter, in the order of NAMES."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    lines = [f"// generated by {source} at corner {corner}; do not edit",
             f"// supply {finite(supply, 'supply'):g} V",
             f"// trimmed code {int(code)}"]
    for name in NAMES:
        lines.append(f"localparam real {name} = {finite(values[name], name):.6e};")
    return "\n".join(lines) + "\n"


def read_parameter_file(text):
    """Values, supply and trimmed code of a parameter file written by parameter_file."""
    values = {}
    supply = code = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("// supply "):
            supply = _comment_number(line, number, float)
            continue
        if line.startswith("// trimmed code "):
            code = _comment_number(line, number, int)
            continue
        if not line or line.startswith("//"):
            continue
        parts = line.rstrip(";").split()
        if len(parts) != 5 or parts[:2] != ["localparam", "real"] or parts[3] != "=" or not line.endswith(";"):
            raise MeasureError(f"line {number}: expected 'localparam real NAME = value;', got {line!r}")
        try:
            values[parts[2]] = float(parts[4])
        except ValueError as error:
            raise MeasureError(f"line {number}: {error}") from error
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    if supply is None or code is None:
        raise MeasureError("the file names no supply or no trimmed code")
    return values, supply, code


def _comment_number(line, number, kind):
    field = line.split()[-2] if line.endswith(" V") else line.split()[-1]
    try:
        return kind(field)
    except ValueError as error:
        raise MeasureError(f"line {number}: {error}") from error


def simulate(folder, name, vdd, code, pulses, first, period):
    """The model's antenna over a run of pulses in Icarus, from folder/fit.svh.

    Edges alternate from a rising one at first seconds, period seconds apart. The run's
    output stays in folder as NAME.txt and NAME.log.
    """
    folder = Path(folder)
    steps = [("iverilog", ["iverilog", "-g2012", "-I", str(folder), "-o", "model.vvp"] + [str(path) for path in SOURCES]),
             (name, ["vvp", "-n", "model.vvp", f"+vdd={finite(vdd, 'vdd'):g}", f"+code={int(code)}",
                     f"+pulses={int(pulses)}", f"+first_ps={1e12 * finite(first, 'first'):.6f}",
                     f"+period_ps={1e12 * finite(period, 'period'):.6f}", f"+out={name}.txt"])]
    for log, command in steps:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / f"{log}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise MeasureError(f"{command[0]} failed on the model, see {folder / log}.log")
    if "pulses done" not in done.stdout:
        raise MeasureError(f"the model's run {name} did not finish its pulses, see {folder / name}.log")
    return read(folder / f"{name}.txt")
