import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scuwa import MeasureError, pulse, ring, waveform  # noqa: E402

RUN = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])

# trigger edges at 2 and 12 ns; each pulse and its ringing settle within 9 ns
EDGES = {"rise": (2e-9, 11.5e-9), "fall": (12e-9, 20.9e-9)}
REST = [(0.5e-9, 1.9e-9), (10.5e-9, 11.9e-9), (20.5e-9, 20.9e-9)]
GATES = [f"v(xdut.gate{k})" for k in range(5)]


def show(name, compute):
    try:
        value = compute()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        value = float("nan")
    print(f"{name} = {value:.6g}")
    return value


def gate(data, k):
    return data[GATES[k]] - data["v(vss)"]


def half_cycles(data, start, stop):
    # each finger's gate pulse is two half-cycles of the drain
    return 2 * sum(pulse.half_cycles(data["time"], gate(data, k), VDD / 2, start, stop) for k in range(5))


def gate_widths_ps(data, start, stop):
    """Width of every finger's gate pulse at VDD/2."""
    widths = []
    for k in range(5):
        rises = ring.crossings(data["time"], gate(data, k), VDD / 2, rising=True, start=start)
        falls = ring.crossings(data["time"], gate(data, k), VDD / 2, rising=False, start=start)
        if len(rises) == 0 or len(falls) == 0 or rises[0] > stop or falls[0] < rises[0]:
            raise MeasureError(f"gate {k} has no whole pulse in the window")
        widths.append(1e12 * (falls[0] - rises[0]))
    return widths


def rest_gate(data):
    t = data["time"]
    return max(pulse.peak(t, gate(data, k), start, stop) for k in range(5) for start, stop in REST)


runs = {width: waveform.read(RUN / f"tx{width}") for width in (2, 1, 0)}

# ten taps
data = runs[2]
t = data["time"]
for edge, (start, stop) in EDGES.items():
    f, s = pulse.esd(t, data["v(antenna)"], start=start, stop=stop)
    band = pulse.band(f, s)
    print(f"# {edge} edge")
    show("fc_ghz", lambda: band.centre_ghz)
    show("low_ghz", lambda: band.low_ghz)
    show("high_ghz", lambda: band.high_ghz)
    show("width_mhz", lambda: band.width_mhz)
    show("energy_pj", lambda: pulse.energy_pj(t, data["v(antenna)"], start=start, stop=stop))
    show("half_cycles", lambda: half_cycles(data, start, stop))
    show("gate_width_min_ps", lambda: min(gate_widths_ps(data, start, stop)))
    show("gate_width_max_ps", lambda: max(gate_widths_ps(data, start, stop)))

    port = data["v(vdd_port)"] - data["v(vss)"]
    settled = float(np.mean(port[(t > start - 1e-9) & (t < start - 0.1e-9)]))
    show("droop_mv", lambda: 1e3 * pulse.droop(t, port, settled, start, start + 4e-9))
    show("drain_peak_v", lambda: pulse.peak(t, data["v(drain)"], start, stop))
    show("drain_gate_v", lambda: max(pulse.peak(t, data["v(drain)"] - data[GATES[k]], start, stop) for k in range(5)))

# eight and six taps
for width, suffix in ((1, "_w8"), (0, "_w6")):
    data = runs[width]
    t = data["time"]
    for start, stop in EDGES.values():
        f, s = pulse.esd(t, data["v(antenna)"], start=start, stop=stop)
        band = pulse.band(f, s)
        show(f"fc{suffix}_ghz", lambda: band.centre_ghz)
        show(f"low{suffix}_ghz", lambda: band.low_ghz)
        show(f"high{suffix}_ghz", lambda: band.high_ghz)
        show(f"width{suffix}_mhz", lambda: band.width_mhz)
        show(f"energy{suffix}_pj", lambda: pulse.energy_pj(t, data["v(antenna)"], start=start, stop=stop))
        show(f"half_cycles{suffix}", lambda: half_cycles(data, start, stop))

show("rest_gate_v", lambda: max(rest_gate(data) for data in runs.values()))
