"""Delay-code trim from the test-mode ring."""

import math
from pathlib import Path

from scuwa import MeasureError
from scuwa.waveform import finite, read_text

# middle of the range that both band edges allow, moved only with a recorded band run
TARGET_GHZ = 4.04

# ratio of the centre frequency to the ring frequency, fitted at tt by scripts/fit_k.py
K_FILE = Path(__file__).resolve().parent.parent / "tables" / "k_ratio.txt"


def read_k(path=K_FILE):
    """The committed ratio K from its table."""
    lines = [line for line in read_text(path).splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) != 1 or not lines[0].startswith("k ="):
        raise MeasureError(f"{path}: expected one line 'k = number'")
    try:
        value = float(lines[0].split("=", 1)[1])
    except ValueError as error:
        raise MeasureError(f"{path}: {lines[0]!r} is not 'k = number'") from error
    return finite(value, "k")


K_RATIO = read_k()

LOWEST_CODE = 0
HIGHEST_CODE = 15

# predictions within 1 Hz count as a tie, so that float rounding cannot split one
TIE_GHZ = 1e-9

# fewest counts at a code that a trim takes: one count is then at most 0.33% of the ring
# frequency, a ninth of the 3% trim budget (design review, case 23: 40 counts make one 2.5%)
MIN_COUNT = 300


def ring_from_count(count, window_cycles, f_clk, divide=16, code=None):
    """Ring frequency in Hz from a count of divided edges over window_cycles clock cycles.

    A count under MIN_COUNT is refused: the window is too short to trim on.
    """
    count = _integer(count, "count")
    window_cycles = _integer(window_cycles, "window_cycles")
    divide = _integer(divide, "divide")
    f_clk = finite(f_clk, "f_clk")
    where = "" if code is None else f"code {code}: "
    if count <= 0:
        raise MeasureError(f"{where}count is {count}, the ring is dead")
    if window_cycles <= 0 or divide <= 0 or f_clk <= 0:
        raise MeasureError(f"window_cycles ({window_cycles}), divide ({divide}) and f_clk ({f_clk:g}) must be positive")
    if count < MIN_COUNT:
        raise MeasureError(too_few(count, window_cycles, code))
    return count * divide * f_clk / window_cycles


def too_few(count, window_cycles, code=None):
    """Why a count under MIN_COUNT is refused, and the window that would give enough."""
    where = "" if code is None else f" at code {code}"
    needed = window_cycles * MIN_COUNT / count
    cycles = 16
    while cycles < needed:
        cycles *= 2
    return (f"count {count}{where} over a window of {window_cycles} cycles is fewer than {MIN_COUNT}; "
            f"one count is {100 / count:.2g}% of the ring frequency, so count again over a longer window "
            f"(at least {cycles} cycles)")


def predict_ghz(f_ring_hz, k):
    """Predicted centre frequency in GHz."""
    return finite(k, "k") * finite(f_ring_hz, "f_ring_hz") / 1e9


def choose_code(predictions, target=TARGET_GHZ):
    """Code whose prediction is nearest target, the lower code on a tie."""
    target = finite(target, "target")
    if not predictions:
        raise MeasureError("no predictions to choose from")
    distance = {}
    for code, ghz in predictions.items():
        distance[_integer(code, "code")] = abs(finite(ghz, f"prediction at code {code}") - target)
    nearest = min(distance.values())
    return min(code for code, gap in distance.items() if gap <= nearest + TIE_GHZ)


def next_code(code, predicted_ghz, step_pct=5.0, target=TARGET_GHZ, lo=LOWEST_CODE, hi=HIGHEST_CODE):
    """Next code of a ring search, at least one code towards target and within lo..hi."""
    code = _integer(code, "code")
    lo = _integer(lo, "lo")
    hi = _integer(hi, "hi")
    predicted_ghz = finite(predicted_ghz, "predicted_ghz")
    step_pct = finite(step_pct, "step_pct")
    target = finite(target, "target")
    if not lo <= code <= hi:
        raise MeasureError(f"code {code} is outside {lo}..{hi}")
    if step_pct <= 0 or target <= 0 or predicted_ghz <= 0:
        raise MeasureError("step_pct, target and predicted_ghz must be positive")
    error = 100.0 * (predicted_ghz - target) / target
    if error == 0:
        return code

    # a higher code is a slower chain, so a high prediction moves the code up
    moves = max(1, math.floor(abs(error) / step_pct + 0.5))
    step = moves if error > 0 else -moves
    return min(hi, max(lo, code + step))


def error_pct(predicted_ghz, measured_ghz):
    """Signed error of a prediction against the measured centre frequency, in percent."""
    predicted_ghz = finite(predicted_ghz, "predicted_ghz")
    measured_ghz = finite(measured_ghz, "measured_ghz")
    if measured_ghz == 0:
        raise MeasureError("measured centre frequency is zero")
    return 100.0 * (predicted_ghz - measured_ghz) / measured_ghz


def read_counts(path):
    """Counts by code, window_cycles and f_clk_hz from a tester count file."""
    path = Path(path)
    text = read_text(path)

    counts = {}
    settings = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path}:{number}"

        # settings
        if "=" in line:
            name, _, value = (part.strip() for part in line.partition("="))
            if name not in ("window_cycles", "f_clk_hz"):
                raise MeasureError(f"{where}: unknown setting {name!r}")
            if name in settings:
                raise MeasureError(f"{where}: {name} given twice")
            settings[name] = _setting(name, value, where)
            continue

        # counts
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{where}: expected 'code count', got {line!r}")
        try:
            code, count = int(fields[0]), int(fields[1])
        except ValueError as error:
            raise MeasureError(f"{where}: {error}") from error
        if not LOWEST_CODE <= code <= HIGHEST_CODE:
            raise MeasureError(f"{where}: code {code} is outside {LOWEST_CODE}..{HIGHEST_CODE}")
        if code in counts:
            raise MeasureError(f"{where}: code {code} given twice")
        if count < 0:
            raise MeasureError(f"{where}: negative count {count}")
        counts[code] = count

    if not counts:
        raise MeasureError(f"{path}: no counts")
    for name in ("window_cycles", "f_clk_hz"):
        if name not in settings:
            raise MeasureError(f"{path}: {name} is missing")

    # a zero count is a dead ring, which ring_from_count reports as such; of the short counts
    # the lowest is named, since its window is the one needed
    short = {code: count for code, count in counts.items() if 0 < count < MIN_COUNT}
    if short:
        code = min(short, key=lambda each: (short[each], each))
        others = "" if len(short) == 1 else f" (codes {', '.join(str(each) for each in sorted(short))} are short)"
        raise MeasureError(f"{path}: {too_few(short[code], settings['window_cycles'], code)}{others}")
    return counts, settings["window_cycles"], settings["f_clk_hz"]


def _setting(name, value, where):
    try:
        number = int(value) if name == "window_cycles" else float(value)
    except ValueError as error:
        raise MeasureError(f"{where}: {error}") from error
    if not math.isfinite(number) or number <= 0:
        raise MeasureError(f"{where}: {name} must be positive and finite, got {value!r}")
    return number


def _integer(value, name):
    if isinstance(value, bool):
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    try:
        number = int(value)
    except (TypeError, ValueError, OverflowError) as error:
        raise MeasureError(f"{name} must be an integer, got {value!r}") from error
    if number != value:
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    return number
