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
    isolated = {rising[0]["edge"]: rising[0], falling[0]["edge"]: falling[0]}
    pair = rising + falling

    fc = [isolated[edge]["band"].centre_ghz for edge in ("rise", "fall")]
    errors = [trim.error_pct(predictions[code], value) for value in fc]
    energies = {edge: isolated[edge]["energy_pj"] for edge in ("rise", "fall")}
    print(f"code = {code}")
    print(f"predicted_ghz = {predictions[code]:.5g}")
    print(f"fc_rise_ghz = {fc[0]:.5g}")
    print(f"fc_fall_ghz = {fc[1]:.5g}")
    print(f"k_fit = {sum(fc) / 2 / (rings[code] / 1e9):.5g}")
    print(f"error_pct = {pulse.worst([abs(e) for e in errors], 'max'):.4g}")
    print(f"energy_pj = {pulse.worst(list(energies.values()), 'min'):.4g}")
    print(f"pair_db = {pulse.pair_db([p['energy_pj'] for p in pair], list(energies.values())):.4g}")

    # the pair against the isolated pulse of its own edge, and the two edges against each other
    print(f"pair_same_edge_db = {pulse.pair_same_edge_db([(p['edge'], p['energy_pj']) for p in pair], energies):.4g}")
    print(f"edge_ratio_db = {pulse.ratio_db(energies['rise'], energies['fall']):.4g}")

    # finger gate pulses at VDD/2 against the slot pitch, every pulse of both runs
    for p in pair:
        print(f"# {p['edge']} edge: gate widths {', '.join(f'{w:.1f}' for w in p['gate_widths_ps'])} ps, "
              f"tau {p['tau_ps']:.1f} ps")
    print(f"gate_width_ps = {min(min(p['gate_widths_ps']) for p in pair):.4g}")
    print(f"tau_ps = {min(p['tau_ps'] for p in pair):.4g}")
    print(f"gate_width_tau = {min(min(p['gate_widths_ps']) / p['tau_ps'] for p in pair):.4g}")
    print(f"gate_top_vdd = {min(p['gate_top'] for p in pair):.4g}")


if __name__ == "__main__":
    transmit.run(main, "trim")
