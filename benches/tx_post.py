import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scuwa import MeasureError, pulse, waveform  # noqa: E402

RUN = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])

# trigger edges at 2 and 12 ns; at code 15 and ss the last finger closes about 3.5 ns after
# its edge and the match rings down within 2 ns more, so each window holds its whole pulse
EDGES = {"rise": (2e-9, 11.5e-9), "fall": (12e-9, 20.9e-9)}
REST = [(0.5e-9, 1.9e-9), (10.5e-9, 11.9e-9), (20.5e-9, 20.9e-9)]
GATES = [f"v(xdut.gate{k})" for k in range(5)]


def gate(data, k):
    return data[GATES[k]] - data["v(vss)"]


def half_cycles(data, start, stop):
    # each finger's gate pulse is two half-cycles of the drain
    return 2 * sum(pulse.half_cycles(data["time"], gate(data, k), VDD / 2, start, stop) for k in range(5))


def rest_gate(data):
    t = data["time"]
    return max(pulse.peak(t, gate(data, k), start, stop) for k in range(5) for start, stop in REST)


def show(name, compute, failures):
    """Prints one figure; one that cannot be measured is left out, so that its row fails, and named on stderr."""
    try:
        value = compute()
    except MeasureError as error:
        failures.append(f"{name}: {error}")
        return
    print(f"{name} = {value:.6g}")


def main():
    runs = {width: waveform.read(RUN / f"tx{width}") for width in (2, 1, 0)}
    failures = []

    # a finger held on between pulses fails here, whatever the other figures do
    show("rest_gate_v", lambda: max(rest_gate(data) for data in runs.values()), failures)

    # ten taps
    data = runs[2]
    t = data["time"]
    port = data["v(vdd_port)"] - data["v(vss)"]
    gates = [gate(data, k) for k in range(5)]
    for edge, (start, stop) in EDGES.items():
        print(f"# {edge} edge")
        show("fc_ghz", lambda: pulse.pulse_band(t, data["v(antenna)"], start, stop)[0].centre_ghz, failures)
        show("low_ghz", lambda: pulse.pulse_band(t, data["v(antenna)"], start, stop)[0].low_ghz, failures)
        show("high_ghz", lambda: pulse.pulse_band(t, data["v(antenna)"], start, stop)[0].high_ghz, failures)
        show("width_mhz", lambda: pulse.pulse_band(t, data["v(antenna)"], start, stop)[0].width_mhz, failures)
        show("energy_pj", lambda: pulse.energy_pj(t, data["v(antenna)"], start=start, stop=stop), failures)
        show("half_cycles", lambda: half_cycles(data, start, stop), failures)
        show("gate_width_min_ps", lambda: 1e12 * min(pulse.slot_widths(t, gates, VDD / 2, start, stop)[0]), failures)
        show("gate_width_max_ps", lambda: 1e12 * max(pulse.slot_widths(t, gates, VDD / 2, start, stop)[0]), failures)
        show("tau_ps", lambda: 1e12 * pulse.slot_widths(t, gates, VDD / 2, start, stop)[1], failures)
        settled = float(np.mean(port[(t > start - 1e-9) & (t < start - 0.1e-9)]))
        show("droop_mv", lambda: 1e3 * pulse.droop(t, port, settled, start, start + 4e-9), failures)
        show("drain_peak_v", lambda: pulse.peak(t, data["v(drain)"], start, stop), failures)
        show("drain_gate_v", lambda: max(pulse.peak(t, data["v(drain)"] - data[GATES[k]], start, stop) for k in range(5)),
             failures)

    # eight and six taps
    for width, suffix in ((1, "_w8"), (0, "_w6")):
        data = runs[width]
        t = data["time"]
        for start, stop in EDGES.values():
            band = lambda: pulse.pulse_band(t, data["v(antenna)"], start, stop)[0]
            show(f"fc{suffix}_ghz", lambda: band().centre_ghz, failures)
            show(f"low{suffix}_ghz", lambda: band().low_ghz, failures)
            show(f"high{suffix}_ghz", lambda: band().high_ghz, failures)
            show(f"width{suffix}_mhz", lambda: band().width_mhz, failures)
            show(f"energy{suffix}_pj", lambda: pulse.energy_pj(t, data["v(antenna)"], start=start, stop=stop), failures)
            show(f"half_cycles{suffix}", lambda: half_cycles(data, start, stop), failures)

    for failure in failures:
        print(f"tx_post: {failure}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        # a missing or garbled trace: no figure at all
        print(f"tx_post: {error}", file=sys.stderr)
        sys.exit(1)
