import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/scuwa.toml"
OUT = ROOT / "build/crossings"

# crossings of the specification's ranges that the sign-off corners leave out
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.7, "temp": -20},
    "ff_hot_low": {"process": "ff", "vdd": 1.7, "temp": 85, "res": "low", "cap": "low"},
    "ff_cold_high": {"process": "ff", "vdd": 1.9, "temp": -20, "res": "low", "cap": "low"},
    "ff_passives_high": {"process": "ff", "vdd": 1.9, "temp": 85, "res": "high", "cap": "high"},
    "ss_passives_low": {"process": "ss", "vdd": 1.7, "temp": -20, "res": "low", "cap": "low"},
}

# the shortest bench of each block: delay_block for the stage, tx for the combiner, drivers,
# pa and decap, testmode for the trigger's closure and the divider, idle for leakage
BENCHES = ["delay_block", "tx", "testmode", "idle"]


def configuration():
    """The sign-off configuration with the crossing corners in place of the locked ones and no rows."""
    text = CONFIG.read_text()
    text = re.sub(r'^include = .*\n', "", text, flags=re.M)
    blocks = re.split(r"(?m)^(?=\[\[)", text)
    kept = [block for block in blocks if not block.startswith(("[[spec]]", "[[fault]]"))]
    corners = []
    for name, values in CROSSINGS.items():
        lines = [f'[[corner]]', f'name = "{name}"']
        for key, value in values.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
        corners.append("\n".join(lines) + "\n")
    head = ('kind = "models"\nkit = "sky130"\n\n[models]\n'
            'no_liberty = "the transmitter is an analog block judged by its specification table"\n\n')
    return head + "\n".join(corners) + "\n" + "".join(kept)


def main():
    parser = argparse.ArgumentParser(description="each block's shortest bench at the corner crossings")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "crossings.toml"
    path.write_text(configuration())
    command = ["signoff", "sim", str(path.relative_to(ROOT)), *BENCHES, "--corner", ",".join(CROSSINGS),
               "-j", str(args.j), "--out", str((OUT / "run").relative_to(ROOT))]
    print(" ".join(command), flush=True)
    sys.exit(subprocess.run(command, cwd=ROOT).returncode)


if __name__ == "__main__":
    main()
