import transmit
from transmit import pulse, trim


def main():
    k = trim.K_RATIO
    rings = transmit.ring_search("trim_ring", k)
    predictions = {code: trim.predict_ghz(ring, k) for code, ring in rings.items()}
    for code in sorted(predictions):
        print(f"# code {code}: ring {rings[code] / 1e6:.2f} MHz, predicted {predictions[code]:.4f} GHz")
    code = trim.choose_code(predictions)

    # each edge first, so that both isolated pulses and both orders of the pair are simulated
    rising = transmit.transmit("trim_rise_first", code, first="rise")
    falling = transmit.transmit("trim_fall_first", code, first="fall")
    isolated = [rising[0], falling[0]]
    pair = rising + falling

    fc = [p["band"].centre_ghz for p in isolated]
    errors = [trim.error_pct(predictions[code], value) for value in fc]
    print(f"code = {code}")
    print(f"predicted_ghz = {predictions[code]:.5g}")
    print(f"fc_rise_ghz = {fc[0]:.5g}")
    print(f"fc_fall_ghz = {fc[1]:.5g}")
    print(f"k_fit = {sum(fc) / 2 / (rings[code] / 1e9):.5g}")
    print(f"error_pct = {pulse.worst([abs(e) for e in errors], 'max'):.4g}")
    print(f"energy_pj = {pulse.worst([p['energy_pj'] for p in isolated], 'min'):.4g}")
    print(f"pair_db = {pulse.pair_db([p['energy_pj'] for p in pair], [p['energy_pj'] for p in isolated]):.4g}")


if __name__ == "__main__":
    transmit.run(main, "trim")
