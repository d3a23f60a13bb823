#!/usr/bin/env python3

import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# process corner, supply, temperature
CORNERS = [("tt", 1.8, 27), ("ss", 1.7, -20), ("ss", 1.7, 85), ("ff", 1.9, 85)]

# device, polarity, length (um), supply of the sweep
DEVICES = [
    ("nfet_01v8", 1, 0.15, 1.8),
    ("pfet_01v8", -1, 0.15, 1.8),
    ("nfet_01v8_lvt", 1, 0.15, 1.8),
    ("pfet_01v8_lvt", -1, 0.35, 1.8),
    ("pfet_01v8_hvt", -1, 0.15, 1.8),
    ("nfet_g5v0d10v5", 1, 0.5, 1.8),
]

# device and length of the off-current and half-supply table
CURRENT_DEVICES = [
    ("nfet_01v8", 1, 0.15),
    ("nfet_01v8_lvt", 1, 0.15),
    ("pfet_01v8", -1, 0.15),
    ("pfet_01v8", -1, 0.2),
    ("pfet_01v8", -1, 0.25),
    ("pfet_01v8_hvt", -1, 0.15),
    ("pfet_01v8_lvt", -1, 0.35),
]

WIDTH = 5.0


def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"


def ngspice(deck):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "run.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
        table = Path(folder) / "out.txt"
        if done.returncode != 0 or not table.exists():
            sys.exit(f"ngspice failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
        return table.read_text(), done.stdout


def sweep(device, polarity, length, supply, corner):
    process, _, temp = corner
    sign = "" if polarity > 0 else "-"
    deck = f"""* gm/id sweep
.lib {KIT} {process}
.temp {temp}
vd d 0 {sign}{supply / 2}
vg g 0 0
xm d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} {junctions(WIDTH)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vg 0 {sign}{supply} {sign}0.01
let id = abs(i(vd))
let gm = abs(deriv(id))
wrdata out.txt v(g) id gm
.endc
.end
"""
    text, _ = ngspice(deck)
    rows = []
    for line in text.splitlines()[1:]:
        vg, current, gm = (float(word) for word in line.split()[-3:])
        rows.append((abs(vg), current / WIDTH, gm / current if current > 0 else 0.0, gm / WIDTH))
    return rows


def on_resistance(device, polarity, length, supply, corner):
    """Linear-region resistance of a 1 um wide device, gate at the full supply, 50 mV across."""
    process, _, temp = corner
    sign = "" if polarity > 0 else "-"
    deck = f"""* on resistance
.lib {KIT} {process}
.temp {temp}
vd d 0 {sign}0.05
vg g 0 {sign}{supply}
xm d g 0 0 sky130_fd_pr__{device} w=1 l={length} {junctions(1)}
.control
set num_threads=1
op
let r = 0.05 / abs(i(vd))
echo "r $&r" > out.txt
.endc
.end
"""
    text, _ = ngspice(deck)
    return float(text.split()[1])


def currents(device, polarity, length, corner):
    """Off current at 1.9 V, and the current at half of 1.7 and 1.9 V on gate and drain, of a 1 um wide device."""
    process, _, temp = corner
    sign = "" if polarity > 0 else "-"
    bias = {"off": (0, 1.9), "half_1v7": (0.85, 0.85), "half_1v9": (0.95, 0.95), "full": (1.8, 1.8)}
    sources = "\n".join(f"vd_{name} d_{name} 0 {sign}{drain}\nvg_{name} g_{name} 0 {sign}{gate}\n"
                        f"xm_{name} d_{name} g_{name} 0 0 sky130_fd_pr__{device} w=1 l={length} {junctions(1)}"
                        for name, (gate, drain) in bias.items())
    values = " ".join(f"$&i(vd_{name})" for name in bias)
    deck = f"""* device currents
.lib {KIT} {process}
.temp {temp}
{sources}
.options gmin=1e-15
.control
set num_threads=1
op
echo "i {values}" > out.txt
.endc
.end
"""
    text, _ = ngspice(deck)
    return dict(zip(bias, (abs(float(word)) for word in text.split()[1:])))


def stage_delay(corner, supply, width_n, resistor_um, mim_um):
    """Mean tap-to-tap delay and rise-fall skew of five inverting rc stages (wp = 4 wn)."""
    process, _, temp = corner
    width_p = 4 * width_n
    stages = []
    for k in range(5):
        source = f"n{k - 1}" if k else "in"
        stages.append(f"xp{k} t{k} {source} vdd vdd sky130_fd_pr__pfet_01v8 w={width_p} l=0.15 {junctions(width_p)}")
        stages.append(f"xn{k} t{k} {source} 0 0 sky130_fd_pr__nfet_01v8 w={width_n} l=0.15 {junctions(width_n)}")
        stages.append(f"xr{k} t{k} n{k} 0 sky130_fd_pr__res_high_po w=0.5 l={resistor_um}")
        if mim_um:
            stages.append(f"xc{k} n{k} 0 sky130_fd_pr__cap_mim_m3_1 w={mim_um} l={mim_um}")
    body = "\n".join(stages)
    deck = f"""* rc stage delay
.lib {KIT} {process}
.temp {temp}
vdd vdd 0 {supply}
vin in 0 pulse(0 {supply} 0.2n 50p 50p 3n 6n)
{body}
.control
set num_threads=1
tran 1p 6n
meas tran rise trig v(t1) val={supply / 2} cross=1 targ v(t3) val={supply / 2} cross=1
meas tran fall trig v(t1) val={supply / 2} cross=2 targ v(t3) val={supply / 2} cross=2
echo "tau $&rise $&fall" > out.txt
.endc
.end
"""
    text, _ = ngspice(deck)
    rise, fall = (float(word) for word in text.split()[1:3])
    return (rise + fall) / 4, (rise - fall) / 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "tables"))
    parser.add_argument("-j", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(exist_ok=True)
    note = "# generated by scripts/tables.py from the sky130A combined models; do not edit\n"

    with ThreadPoolExecutor(args.j) as pool:
        for device in DEVICES:
            jobs = {corner: pool.submit(sweep, *device, corner) for corner in CORNERS}
            resistances = {corner: pool.submit(on_resistance, *device, corner) for corner in CORNERS}
            with open(out / f"gmid_{device[0]}.csv", "w", newline="") as stream:
                stream.write(note)
                stream.write(f"# w={WIDTH} um l={device[2]} um, |vds| = {device[3] / 2} V; ron_ohm_um at |vgs| = {device[3]} V, |vds| = 50 mV\n")
                table = csv.writer(stream)
                table.writerow(["process", "temp_c", "vgs_v", "id_ua_per_um", "gm_over_id_per_v", "gm_us_per_um", "ron_ohm_um"])
                for corner in CORNERS:
                    ron = resistances[corner].result()
                    for vgs, current, gm_id, gm in jobs[corner].result()[::5]:
                        table.writerow([corner[0], corner[2], f"{vgs:.3f}", f"{current * 1e6:.4g}", f"{gm_id:.4g}", f"{gm * 1e6:.4g}", f"{ron:.5g}"])

        jobs = {(device, corner): pool.submit(currents, *device, corner) for device in CURRENT_DEVICES for corner in CORNERS}
        with open(out / "currents.csv", "w", newline="") as stream:
            stream.write(note)
            stream.write("# w=1 um; ioff at vgs = 0 and |vds| = 1.9 V; ihalf at |vgs| = |vds| = 0.85 and 0.95 V "
                         "(half of 1.7 and 1.9 V); ion at |vgs| = |vds| = 1.8 V\n")
            table = csv.writer(stream)
            table.writerow(["process", "temp_c", "device", "l_um", "ioff_na_per_um", "ihalf_1v7_ua_per_um",
                            "ihalf_1v9_ua_per_um", "ion_ua_per_um"])
            for device in CURRENT_DEVICES:
                for corner in CORNERS:
                    value = jobs[(device, corner)].result()
                    table.writerow([corner[0], corner[2], device[0], device[2], f"{value['off'] * 1e9:.4g}",
                                    f"{value['half_1v7'] * 1e6:.4g}", f"{value['half_1v9'] * 1e6:.4g}",
                                    f"{value['full'] * 1e6:.4g}"])

        cases = [(width_n, resistor, mim) for width_n in (2, 4, 8) for resistor, mim in ((0.95, 0), (2, 0), (0.95, 3))]
        supplies = (1.7, 1.8, 1.9)
        jobs = {(corner, case, supply): pool.submit(stage_delay, corner, supply, *case)
                for corner in CORNERS for case in cases for supply in supplies}
        with open(out / "delay_stage.csv", "w", newline="") as stream:
            stream.write(note)
            stream.write("# five stages of svt inverter (wp = 4 wn), res_high_po (w 0.5) and an optional square mim; "
                         "nominal resistor and capacitor corners\n")
            stream.write("# sens_pct_per_100mv = (tau at 1.7 V - tau at 1.9 V) / (their sum) * 100\n")
            table = csv.writer(stream)
            table.writerow(["process", "temp_c", "wn_um", "wp_um", "r_len_um", "mim_side_um",
                            "tau_ps_1v7", "tau_ps_1v8", "tau_ps_1v9", "skew_ps_1v8", "sens_pct_per_100mv"])
            for corner in CORNERS:
                for case in cases:
                    taus = [jobs[(corner, case, supply)].result() for supply in supplies]
                    low, mid, high = (tau * 1e12 for tau, _ in taus)
                    skew = taus[1][1] * 1e12
                    table.writerow([corner[0], corner[2], case[0], 4 * case[0], case[1], case[2],
                                    f"{low:.2f}", f"{mid:.2f}", f"{high:.2f}", f"{skew:.2f}",
                                    f"{100 * (low - high) / (low + high):.2f}"])


if __name__ == "__main__":
    main()
