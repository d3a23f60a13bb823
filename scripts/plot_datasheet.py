import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scuwa import MeasureError, model, ring  # noqa: E402

CORNERS = ("tt", "ss", "ss_hot", "ff")
BAND_LINE = re.compile(r"^# (-?\d+) C 1v(\d)(_up|_down)? (rise|fall): (\S+) to (\S+) GHz", re.M)


def text(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path.read_text()


def finish(figure, axis, xlabel, ylabel, label, out, legend_size, columns):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.legend(fontsize=legend_size, ncol=columns)
    axis.set_title(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def spectrum_plot(csv, out, label):
    rows = [line.split(",") for line in text(csv).splitlines() if line and line[0].isdigit()]
    if not rows:
        raise MeasureError(f"{csv}: no spectrum rows")
    f, psd, mask = (np.array(column, dtype=float) for column in zip(*rows))
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(f / 1e9, psd, linewidth=0.6, label="model, 1 MHz resolution bandwidth")
    axis.step(f / 1e9, mask, where="post", color="red", linewidth=0.8, label="indoor mask")
    axis.set_xlim(0, 10)
    axis.set_ylim(-100, -30)
    finish(figure, axis, "frequency (GHz)", "PSD (dBm/MHz)", label, out, legend_size=7, columns=1)


def band_plot(run, out, label):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        log = text(run / "spec" / "band" / f"{corner}_vdd_1.8" / "command.log")
        edges = {}
        for temp, tenths, step, _, low, high in BAND_LINE.findall(log):
            if step:
                continue
            key = (int(temp), 1.0 + int(tenths) / 10)
            low_edge, high_edge = edges.get(key, (np.inf, -np.inf))
            edges[key] = (min(low_edge, float(low)), max(high_edge, float(high)))
        if not edges:
            raise MeasureError(f"{corner}: no band lines in the band bench's log")
        for temp in sorted({key[0] for key in edges}):
            supplies = sorted(vdd for t, vdd in edges if t == temp)
            lows = [edges[(temp, vdd)][0] for vdd in supplies]
            highs = [edges[(temp, vdd)][1] for vdd in supplies]
            line, = axis.plot(supplies, lows, marker="o", markersize=3, label=f"{corner}, {temp} C")
            axis.plot(supplies, highs, marker="o", markersize=3, color=line.get_color())
    axis.axhline(3.1, color="red", linewidth=0.6, linestyle="--")
    axis.axhline(5.0, color="red", linewidth=0.6, linestyle="--")
    finish(figure, axis, "supply (V)", "-10 dB band edges (GHz)", label, out, legend_size=6, columns=2)


def ring_plot(run, out, label):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    codes = np.arange(16)
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        values, supply, _ = model.read_parameter_file(text(folder / "fit.svh"))
        tau = values["TAU0_PS"] + values["TAU1_PS"] * codes + values["KV_PS_V"] * (supply - 1.8)
        line, = axis.plot(codes, 1e6 / (2 * (10 + values["KC"]) * tau), linewidth=0.8,
                          label=f"{corner}, model")
        measured = ring.search_rings(text(folder / "model_ring.log"))
        axis.plot(list(measured), [f / 1e6 for f in measured.values()], "o", markersize=4,
                  color=line.get_color(), label=f"{corner}, transistors")
    finish(figure, axis, "TUNE code", "ring frequency (MHz)", label, out, legend_size=6, columns=2)


def main():
    parser = argparse.ArgumentParser(description="the datasheet's plots from a sign-off run and a make spectrum run")
    parser.add_argument("--run", default="build/signoff/scuwa", help="folder of a signoff run of signoff/scuwa.toml")
    parser.add_argument("--spectrum", required=True, help="csv written by make spectrum")
    parser.add_argument("--name", required=True, help="the run's name for the titles, e.g. a commit")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    run, out = ROOT / args.run, ROOT / args.out
    try:
        spectrum_plot(ROOT / args.spectrum, out / "spectrum_tt.png",
                      f"make spectrum PRR=2e6 at tt, trimmed code, fit of {args.name}")
        band_plot(run, out / "band_supply.png", f"band bench, code trimmed at 27 C and 1.8 V, {args.name}")
        ring_plot(run, out / "ring_code.png", f"model bench: fitted ring and ring search, {args.name}")
    except MeasureError as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
