import argparse
import re
import sys

SUFFIX = {10: "", 8: "_w8", 6: "_w6"}
NAMES = ["fc", "low", "high", "width", "energy"]
UNITS = {"fc": "ghz", "low": "ghz", "high": "ghz", "width": "mhz", "energy": "pj"}


def main():
    parser = argparse.ArgumentParser(description="centre frequency, band and energy of one width from signoff sim tx")
    parser.add_argument("--width", type=int, choices=sorted(SUFFIX), default=10)
    args = parser.parse_args()
    text = sys.stdin.read()
    sys.stdout.write(text)
    found = dict(re.findall(r"(\w+)=([-+\d.e]+(?:\.\.[-+\d.e]+)?)", text))
    missing = []
    print(f"\n{args.width} taps, both trigger edges (lowest..highest):")
    for name in NAMES:
        key = f"{name}{SUFFIX[args.width]}_{UNITS[name]}"
        if key not in found:
            missing.append(key)
            continue
        print(f"  {key:16s} {found[key]}")
    if missing:
        sys.exit(f"no value for {', '.join(missing)}")


if __name__ == "__main__":
    main()
