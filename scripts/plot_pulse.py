import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scuwa import pulse, waveform  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="pulse and energy spectral density from a tx run")
    parser.add_argument("run", help="a tx run folder, e.g. build/signoff/scuwa/spec/tx/tt")
    parser.add_argument("--out", default="doc/pulse_tt.png")
    parser.add_argument("--title", default="tx at tt, code 8, ten taps, extracted delay blocks, sign-off run; drawn by scripts/plot_pulse.py")
    args = parser.parse_args()
    data = waveform.read(Path(args.run) / "tx2")
    t = data["time"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.2))

    for (start, stop), label in (((2e-9, 11.5e-9), "rising edge"), ((12e-9, 20.9e-9), "falling edge")):
        keep = (t >= start) & (t <= start + 3e-9)
        left.plot((t[keep] - start) * 1e9, data["v(antenna)"][keep], label=label, linewidth=0.8)
        f, s = pulse.esd(t, data["v(antenna)"], start=start, stop=stop)
        band = pulse.band(f, s)
        right.plot(f / 1e9, s / s.max(), label=f"{label}: {band.low_ghz:.2f} to {band.high_ghz:.2f} GHz")

    left.set_xlabel("time after the trigger edge (ns)")
    left.set_ylabel("antenna voltage (V)")
    left.legend(fontsize=7)
    right.axhline(0.1, color="grey", linewidth=0.5)
    right.set_xlim(0, 8)
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("energy spectral density (relative)")
    right.legend(fontsize=7)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)


if __name__ == "__main__":
    main()
