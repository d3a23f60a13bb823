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


def main():
    runs = {width: waveform.read(RUN / f"tx{width}") for width in (2, 1, 0)}

    # ten taps
    data = runs[2]
    t = data["time"]
    port = data["v(vdd_port)"] - data["v(vss)"]
    for edge, (start, stop) in EDGES.items():
        band, energy = pulse.pulse_band(t, data["v(antenna)"], start, stop)
        widths, tau = pulse.slot_widths(t, [gate(data, k) for k in range(5)], VDD / 2, start, stop)
        settled = float(np.mean(port[(t > start - 1e-9) & (t < start - 0.1e-9)]))
        print(f"# {edge} edge")
        print(f"fc_ghz = {band.centre_ghz:.6g}")
        print(f"low_ghz = {band.low_ghz:.6g}")
        print(f"high_ghz = {band.high_ghz:.6g}")
        print(f"width_mhz = {band.width_mhz:.6g}")
        print(f"energy_pj = {energy:.6g}")
        print(f"half_cycles = {half_cycles(data, start, stop)}")
        print(f"gate_width_min_ps = {1e12 * min(widths):.6g}")
        print(f"gate_width_max_ps = {1e12 * max(widths):.6g}")
        print(f"tau_ps = {1e12 * tau:.6g}")
        print(f"droop_mv = {1e3 * pulse.droop(t, port, settled, start, start + 4e-9):.6g}")
        print(f"drain_peak_v = {pulse.peak(t, data['v(drain)'], start, stop):.6g}")
        drain_gate = max(pulse.peak(t, data["v(drain)"] - data[GATES[k]], start, stop) for k in range(5))
        print(f"drain_gate_v = {drain_gate:.6g}")

    # eight and six taps
    for width, suffix in ((1, "_w8"), (0, "_w6")):
        data = runs[width]
        t = data["time"]
        for start, stop in EDGES.values():
            band, energy = pulse.pulse_band(t, data["v(antenna)"], start, stop)
            print(f"fc{suffix}_ghz = {band.centre_ghz:.6g}")
            print(f"low{suffix}_ghz = {band.low_ghz:.6g}")
            print(f"high{suffix}_ghz = {band.high_ghz:.6g}")
            print(f"width{suffix}_mhz = {band.width_mhz:.6g}")
            print(f"energy{suffix}_pj = {energy:.6g}")
            print(f"half_cycles{suffix} = {half_cycles(data, start, stop)}")

    print(f"rest_gate_v = {max(rest_gate(data) for data in runs.values()):.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        # a pulse cut by its window, lost, or a trace missing: no figure rather than nan
        print(f"tx_post: {error}", file=sys.stderr)
        sys.exit(1)
