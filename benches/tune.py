import os

import transmit

TARGET = 4.1

# first code by process, near where the trim lands at its corners; the search then brackets
# the target from measured runs, so a poor guess costs a run and not a figure
FIRST_CODE = {"tt": 7, "ss": 2, "ff": 13}


def worst_fc(pulses):
    """The pulse whose centre lies furthest from the target."""
    return max((p["band"].centre_ghz for p in pulses), key=lambda fc: abs(fc - TARGET))


def main():
    measured = {}

    def run(code):
        pulses = transmit.transmit(f"tune_code{code}", code)
        measured[code] = pulses
        fc = [p["band"].centre_ghz for p in pulses]
        print(f"# code {code}: rising {fc[0]:.4f} GHz, falling {fc[1]:.4f} GHz")
        return sum(fc) / 2

    # the centre moves about 1/(1 + a code); the first run predicts the code, the next brackets it
    first = FIRST_CODE.get(os.environ["SIGNOFF_PROCESS"], 8)
    fc_first = run(first)
    a = 0.06
    guess = round(((fc_first / TARGET) * (1 + first * a) - 1) / a)
    code = min(15, max(0, guess))
    fc = fc_first if code == first else run(code)
    for _ in range(4):
        neighbour = code + 1 if fc > TARGET else code - 1
        if not 0 <= neighbour <= 15:
            break
        if neighbour in measured:
            break
        fc_next = run(neighbour)
        if (fc_next - TARGET) * (fc - TARGET) <= 0:
            break
        code, fc = neighbour, fc_next

    best = min(measured, key=lambda c: abs(sum(p["band"].centre_ghz for p in measured[c]) / 2 - TARGET))
    print(f"code = {best}")
    print(f"runs = {len(measured)}")
    print(f"fc_ghz = {worst_fc(measured[best]):.5g}")


if __name__ == "__main__":
    transmit.run(main, "tune")
