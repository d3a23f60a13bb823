import os

import transmit
from transmit import pulse, trim

# a production trim runs at 27 C and 1.8 V; the node then runs anywhere in -20 to 85 C
TRIM_TEMP = 27
ENDS = (-20, 85)
CASES = [("1v7", 1.7, 0), ("1v8", 1.8, 0), ("1v9", 1.9, 0), ("1v7_up", 1.7, 100), ("1v9_down", 1.9, -100)]


def temperatures():
    """The corner's own temperature, and both ends of the range where the process has one corner.

    ss and ss_hot share their process and passives and sit at -20 and 85 C, so each measures
    its own end only; tt and ff measure both ends as well as their own temperature.
    """
    own = float(os.environ["SIGNOFF_TEMP"])
    if os.environ["SIGNOFF_PROCESS"] == "ss":
        return [own]
    return sorted(set(ENDS) | {own})


def main():
    k = trim.K_RATIO
    rings = transmit.ring_search("band_ring", k, supply=1.8, temp=TRIM_TEMP)
    code = trim.choose_code({c: trim.predict_ghz(r, k) for c, r in rings.items()})
    print(f"code = {code}")

    lows, highs, widths, steps = [], [], [], []
    for temp in temperatures():
        for label, supply, step in CASES:
            name = f"band_{label}_{temp:g}c".replace("-", "m")
            if step:
                # a step lands in the first pulse only, so each edge leads once
                pulses = [transmit.transmit(f"{name}_{edge}", code, supply=supply, temp=temp,
                                            first=edge, step_mv=step)[0] for edge in ("rise", "fall")]
            else:
                pulses = transmit.transmit(name, code, supply=supply, temp=temp)
            for p in pulses:
                band = p["band"]
                print(f"# {temp:g} C {label} {p['edge']}: {band.low_ghz:.4f} to {band.high_ghz:.4f} GHz, "
                      f"centre {band.centre_ghz:.4f}, {p['energy_pj']:.3f} pJ")
                lows.append(band.low_ghz)
                highs.append(band.high_ghz)
                widths.append(band.width_mhz)
                if step:
                    steps.append(p["port_step_mv"])

    print(f"low_ghz = {pulse.worst(lows, 'min'):.5g}")
    print(f"high_ghz = {pulse.worst(highs, 'max'):.5g}")
    print(f"width_mhz = {pulse.worst(widths, 'min'):.5g}")
    print(f"port_step_mv = {pulse.worst(steps, 'min'):.4g}")


if __name__ == "__main__":
    transmit.run(main, "band")
