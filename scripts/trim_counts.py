import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scuwa import MeasureError, trim  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="delay code from the frequency counter's counts")
    parser.add_argument("counts", help="file of 'code count' lines with window_cycles and f_clk_hz")
    args = parser.parse_args()
    try:
        counts, window, clock = trim.read_counts(args.counts)
        predictions = {code: trim.predict_ghz(trim.ring_from_count(count, window, clock, code=code), trim.K_RATIO)
                       for code, count in counts.items()}
        code = trim.choose_code(predictions)
    except MeasureError as error:
        sys.exit(f"trim: {error}")
    for each in sorted(predictions):
        print(f"code {each:2d}: count {counts[each]}, predicted {predictions[each]:.4f} GHz")
    print(f"code = {code}")
    print(f"predicted_ghz = {predictions[code]:.4f}")


if __name__ == "__main__":
    main()
