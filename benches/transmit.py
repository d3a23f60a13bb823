import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scuwa import MeasureError, pulse, ring, trim, waveform  # noqa: E402
import bench  # noqa: E402

RUN = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])

# pulses from the first and second trigger edge, 10 ns apart; at code 15 and ss the last
# finger closes about 3.5 ns after its edge and the match rings down within 2 ns more, so
# each window holds its whole pulse at any code and ends before the next edge
WINDOWS = ((2e-9, 11.5e-9), (12e-9, 20.9e-9))
GATES = [f"v(xdut.gate{k})" for k in range(5)]

# the fingers drive from about 0.8 to 1.9 ns after a trigger edge, so a step ramping from
# 1.1 ns after the edge crosses the middle of the pulse
STEP_AT = 3.2e-9


class SimulationError(RuntimeError):
    pass


def run(main, name):
    """Runs a bench's main and exits non-zero with the reason when a simulation or a measure fails."""
    bench.run(main, name, (MeasureError, SimulationError))


def deck(title, params, body, temp=None):
    """A deck on the sign-off header and netlist, the board and the top level."""
    lines = [f"scuwa {title}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'benches/board.sp'}",
             f".include {ROOT / 'spice/scuwa_tx.spice'}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines.append("xdut trig tune0 tune1 tune2 tune3 width0 width1 tx_en test_en test_out drain rfout "
                 "vdd_port vss vss_pa scuwa_tx")
    lines += body
    lines.append(".end")
    return "\n".join(lines) + "\n"


# the same front-end settings as the sign-off's own decks; without hsa the kit's models
# stall the first time step at the slow corners
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def ngspice(name, text):
    (RUN / ".spiceinit").write_text(SPICEINIT)
    path = RUN / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=RUN, capture_output=True, text=True)
    (RUN / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Simulation interrupted", done.stdout, re.M):
        raise SimulationError(f"ngspice failed on {name}, see {name}.log")
    # measure errors reach stderr only; a ring search's probe of a piece of its run may miss
    errors = [line for line in re.findall(r"^.*\berror\b.*$", done.stderr, re.M | re.I) if "probe_last" not in line]
    if errors:
        raise SimulationError(f"ngspice on {name}: {errors[0].strip()} (see {name}.log)")
    return done.stdout


def transmit(name, code, supply=None, temp=None, first="rise", step_mv=0):
    """Two pulses 10 ns apart from opposite edges, the first edge as given.

    With a supply step the run stops after the first pulse, in whose middle the step lands,
    and only that pulse is returned. A second step in the same run would land on a rail that
    still rings from the first (1 nF on 1 nH bond wires), and moved the port by 82 mV only.
    """
    supply = VDD if supply is None else supply
    low, high = (0, supply) if first == "rise" else (supply, 0)
    params = {"code": code, "width": 2, "tx_en": 1, "test_en": 0, "vdd": supply}
    body = [f"vtrig trig_src 0 pwl(0 {low} 2n {low} 2.1n {high} 12n {high} 12.1n {low})"]
    windows = WINDOWS
    stop = "21n"
    if step_mv:
        params.update({"step_v": step_mv / 1000, "step_at": f"{STEP_AT * 1e9:g}n"})
        windows = WINDOWS[:1]
        stop = "11.6n"
    vectors = " ".join(["v(antenna)", "v(vdd_port)", "v(vss)"] + GATES)
    body += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"save {vectors}",
             f"tran 5p {stop}",
             f"wrdata {name}.txt {vectors}",
             ".endc"]
    ngspice(name, deck(name, params, body, temp))
    data = waveform.read(RUN / f"{name}.txt")
    t = data["time"]
    port = data["v(vdd_port)"] - data["v(vss)"]
    gates = [data[gate] - data["v(vss)"] for gate in GATES]
    edges = (first, "fall" if first == "rise" else "rise")
    pulses = []
    for edge, (start, stop_time) in zip(edges, windows):
        band, energy = pulse.pulse_band(t, data["v(antenna)"], start, stop_time)
        widths, tau = pulse.slot_widths(t, gates, supply / 2, start, stop_time)
        top = min(pulse.peak(t, gate, start, stop_time) for gate in gates) / supply
        moved = 1e3 * abs(np.interp(STEP_AT + 0.5e-9, t, port) - np.interp(STEP_AT, t, port)) if step_mv else 0.0
        pulses.append({"edge": edge, "band": band, "energy_pj": energy, "port_step_mv": moved,
                       "gate_widths_ps": [1e12 * w for w in widths], "tau_ps": 1e12 * tau, "gate_top": top})
    return pulses


# ring search
# the chain's delay grows about 5% of tau0 a code, so the first guess from code 8 takes
# tau(code) = tau0 (1 + SLOPE code), and later guesses the slope between the last two codes
SLOPE = 0.05
# the ring's period at code 8 stays under 5 ns at every corner, temperature and supply; a
# longer one leaves the first measure without its ninth crossing, and the search fails
PERIOD8_BOUND = 5e-9
# the shortest period at code 8, where a run may first stop to look for its last crossing
PERIOD8_GUESS = 2.5e-9
# a code adds at most 6% of tau0 to every stage (delay_step), so code c's period is at most
# period8 (1 + 0.07 (c - 8)), and a code under 8 at most period8
STEP_BOUND = 0.07
# the ring and the divider run within this time after the mode change
SETTLE = 10e-9
LONGEST_SEARCH = 6


def _measure_ring(half):
    """Control lines that run the ring at code $trial until four divided periods are in.

    Crossings 1 and 9 of the divided output after SETTLE are four divided periods apart
    whatever its duty cycle. The transient runs in pieces of one divided period from the
    expected end ($guess is a period at or under the expected one) and stops once the ninth
    crossing is in; $bound, the longest period the code can have, caps it. Both crossings
    are cleared to -1 first, so a failed measure shows as -1 and not as the last code's.
    """
    return ["  alterparam code = $trial",
            "  reset",
            "  delete all",
            f"  let stopat = {SETTLE} + 4.5 * 16 * $guess",
            f"  let stop = {SETTLE} + 4.6 * 16 * $bound",
            "  set stop = \"$&stop\"",
            "  set stopat = \"$&stopat\"",
            "  stop when time > $stopat",
            "  tran 50p $stop",
            "  let probe_last = -1",
            f"  meas tran probe_last when v(test_out)={half} cross=9 from={SETTLE}",
            "  while probe_last < 0 and stopat < stop",
            "    delete all",
            "    let stopat = stopat + 16 * $guess",
            "    set stopat = \"$&stopat\"",
            "    stop when time > $stopat",
            "    resume",
            "    let probe_last = -1",
            f"    meas tran probe_last when v(test_out)={half} cross=9 from={SETTLE}",
            "  end",
            "  delete all",
            "  let first = -1",
            "  let last = -1",
            f"  meas tran first when v(test_out)={half} cross=1 from={SETTLE}",
            f"  meas tran last when v(test_out)={half} cross=9 from={SETTLE}",
            "  echo ring_code $trial $&first $&last",
            "  let period = (last - first) / 64",
            "  set period = \"$&period\"",
            "  setplot const"]


def ring_search(name, k, supply=None, temp=None):
    """Ring frequency by code from a search inside one ngspice run.

    The prediction K f_ring falls as the code rises. The search keeps the highest code
    measured at or above the target (above) and the lowest below it (below), and measures
    the code that the slope predicts between them until they are neighbours or an end of
    the range is reached: code 8, the predicted code and usually one neighbour.
    """
    supply = VDD if supply is None else supply
    params = {"code": 8, "width": 2, "tx_en": 0, "test_en": 1, "vdd": supply}
    target_period = k / (trim.TARGET_GHZ * 1e9)
    body = ["vtrig trig_src 0 0", ".control", "set num_threads=1", "save v(test_out)",
            "setplot const",
            f"let target_period = {target_period:.9e}",
            "let above = -1", "let below = 16", "let tries = 0",
            "let code = 8", "let last_code = -1", "let last_period = 0", "let period8 = 0",
            f"let bound = {PERIOD8_BOUND}", f"let guess = {PERIOD8_GUESS}", "let slope = 0",
            f"while below - above > 1 and tries < {LONGEST_SEARCH}",
            "  let tries = tries + 1",
            "  set trial = \"$&code\"",
            "  set bound = \"$&bound\"",
            "  set guess = \"$&guess\""]
    body += _measure_ring(supply / 2)
    body += ["  let period = $period",
             "  if period <= 0",
             "    echo ring_failed $trial",
             f"    let tries = {LONGEST_SEARCH}",
             "  else",
             # a period shorter than the target's predicts above the target
             "    if period <= target_period",
             "      let above = code",
             "    else",
             "      let below = code",
             "    end",
             "    if tries = 1",
             "      let period8 = period",
             f"      let slope = period * {SLOPE} / (1 + 8 * {SLOPE})",
             "    else",
             "      let measured = (period - last_period) / (code - last_code)",
             "      if measured > 0",
             "        let slope = measured",
             "      end",
             "    end",
             "    let last_code = code",
             "    let last_period = period",
             "    let next = floor(code + (target_period - period) / slope + 0.5)",
             "    if next < above + 1",
             "      let next = above + 1",
             "    end",
             "    if next > below - 1",
             "      let next = below - 1",
             "    end",
             # a slope measured between two codes may be off by a code, so the guess is a code early
             "    let guess = period + slope * (next - code - 1)",
             "    if guess < 0.5 * period8",
             "      let guess = 0.5 * period8",
             "    end",
             "    let bound = 1.1 * period8",
             "    if next > 8",
             f"      let bound = 1.1 * period8 * (1 + {STEP_BOUND} * (next - 8))",
             "    end",
             "    let code = next",
             "  end",
             "end",
             "echo ring_bracket $&above $&below",
             ".endc"]
    out = ngspice(name, deck(name, params, body, temp))
    try:
        rings = ring.search_rings(out)
    except MeasureError as error:
        raise SimulationError(f"ring search {name}: {error}") from error
    bracket = re.findall(r"^ring_bracket (\S+) (\S+)", out, re.M)
    if len(bracket) != 1:
        raise SimulationError(f"ring search {name} gave no bracket, see {name}.log")
    above, below = (int(float(value)) for value in bracket[0])
    if below - above != 1:
        raise SimulationError(f"ring search {name} ended with codes {above} and {below}, not neighbours")
    return rings
