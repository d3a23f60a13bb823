import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scuwa import MeasureError, pulse, trim, waveform  # noqa: E402

RUN = Path(os.environ.get("SIGNOFF_DIR", "."))
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))

# pulses from the first and second trigger edge, 10 ns apart
WINDOWS = ((2e-9, 11.5e-9), (12e-9, 20.9e-9))

# the fingers drive from about 0.8 to 1.9 ns after a trigger edge, so a step ramping from
# 1.1 ns after the edge crosses the middle of the pulse
STEP_AT = 3.2e-9


class SimulationError(RuntimeError):
    pass


def run(main, name):
    """Runs a bench's main and exits non-zero with the reason when a simulation or a measure fails."""
    try:
        main()
    except (MeasureError, SimulationError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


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
    # off bank switches leave their capacitors floating and the pa's first step is stiff, both of
    # which stall the first time step; the same options stand in [spice] for the decks
    lines.append(".options rshunt=1e12 pivtol=1e-15 pivrel=1e-5 klu gmin=1e-11")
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
    return done.stdout


def transmit(name, code, supply=None, temp=None, first="rise", step_mv=0):
    """Two pulses 10 ns apart from opposite edges, the first edge as given.

    With a supply step the run stops after the first pulse, in whose middle the step lands,
    and only that pulse is returned.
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
    body += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save v(antenna) v(vdd_port) v(vss)",
             f"tran 5p {stop}",
             f"wrdata {name}.txt v(antenna) v(vdd_port) v(vss)",
             ".endc"]
    ngspice(name, deck(name, params, body, temp))
    data = waveform.read(RUN / f"{name}.txt")
    t = data["time"]
    port = data["v(vdd_port)"] - data["v(vss)"]
    pulses = []
    for start, stop_time in windows:
        f, s = pulse.esd(t, data["v(antenna)"], start=start, stop=stop_time)
        band = pulse.band(f, s)
        energy = pulse.energy_pj(t, data["v(antenna)"], start=start, stop=stop_time)
        moved = 1e3 * abs(np.interp(STEP_AT + 0.5e-9, t, port) - np.interp(STEP_AT, t, port)) if step_mv else 0.0
        pulses.append({"band": band, "energy_pj": energy, "port_step_mv": moved})
    return pulses


def _measure_ring(code_expression):
    """Control lines that set the code, run the ring for four divided periods and echo its frequency.

    The first rising divided edge can come a whole divided period after the mode change, so the
    run lasts five divided periods (80 ring periods) and a margin, sized from code 8's period.
    """
    return [f"  let trial = {code_expression}",
            "  set trial = \"$&trial\"",
            "  alterparam code = $trial",
            "  reset",
            "  let stop = 30e-9 + 100 * period8 * (0.6 + 0.05 * trial)",
            "  set stop = \"$&stop\"",
            "  tran 50p $stop",
            "  meas tran first when v(test_out)=half rise=1 from=5n",
            "  meas tran last when v(test_out)=half rise=5 from=5n",
            "  let ring = 64 / (last - first)",
            "  let predicted = ratio * ring / 1e9",
            "  echo ring_code $trial $&ring"]


def ring_search(name, k, supply=None, temp=None):
    """Successive approximation on the ring inside one ngspice run; returns the ring frequency by code.

    The search ends on the highest code whose prediction is at or above the target and also
    measures its upper neighbour, so that the nearest code can be chosen from measured values.
    """
    supply = VDD if supply is None else supply
    params = {"code": 8, "width": 2, "tx_en": 0, "test_en": 1, "vdd": supply}
    body = ["vtrig trig_src 0 0", ".control", "set num_threads=1", "save v(test_out)",
            f"let target = {trim.TARGET_GHZ}", f"let ratio = {k}", "let code = 0", "let period8 = 3e-9",
            f"let half = {supply / 2}", "let lsb_taken = 0",
            "foreach bit 8 4 2 1"]
    body += _measure_ring("code + $bit")
    body += ["  if trial = 8", "    let period8 = 1 / ring", "  end",
             "  if predicted >= target", "    let code = trial",
             "    if $bit = 1", "      let lsb_taken = 1", "    end",
             "  end",
             "end",
             "if code = 0"]
    body += _measure_ring("0")
    body += ["end",
             "if lsb_taken = 1",
             "  if code < 15"]
    body += _measure_ring("code + 1")
    body += ["  end", "end", ".endc"]
    out = ngspice(name, deck(name, params, body, temp))
    rings = {}
    for code, value in re.findall(r"^ring_code (\d+) (\S+)", out, re.M):
        rings[int(code)] = float(value)
    if len(rings) < 4:
        raise SimulationError(f"ring search {name} measured only {len(rings)} codes")
    return rings
