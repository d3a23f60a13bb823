import os
import re

import numpy as np

import transmit
from transmit import ROOT, RUN, VDD, SimulationError, pulse, trim, waveform
from scuwa import model, spectrum

CORNER = os.environ["SIGNOFF_CORNER"]

# trigger edges of the chain runs; at code 15 and ss the last gate closes 3.2 ns after its edge
RISE_AT = 0.35e-9
FALL_AT = 4.55e-9
CHAIN_STOP = 8.8e-9

SUPPLIES = (1.7, 1.8, 1.9)
AC_HZ = 4.1e9

# the long train of the stretch rows
TRAIN_PRR = 2e6
TRAIN_PULSES = 16

TAPS = [f"v(xdut.tap{k})" for k in range(1, 11)]
GATES = [f"v(xdut.gate{j})" for j in range(5)]


def header(title):
    return [f"scuwa {title}",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"] + lines + [".endc", ".end"]


# chain runs

def chain_deck(runs):
    """The transmitter from its trigger pin to the finger gates, with the drain held at the supply.

    Taps, slot stages and finger gates carry the transmitter's own loads, because the top
    level is simulated whole; only the match and the board are left out, so that the gate
    edges are read without the pulse's current in the supply.
    """
    lines = header("model chain runs")
    lines += [f".include {ROOT / 'spice/scuwa_tx.spice'}",
              f".param supply={VDD} code=8",
              ".param tb0={code-2*floor(code/2)}",
              ".param tb1={floor(code/2)-2*floor(code/4)}",
              ".param tb2={floor(code/4)-2*floor(code/8)}",
              ".param tb3={floor(code/8)-2*floor(code/16)}",
              "vsupply vdd 0 {supply}",
              "vtune0 tune0 0 {tb0*supply}",
              "vtune1 tune1 0 {tb1*supply}",
              "vtune2 tune2 0 {tb2*supply}",
              "vtune3 tune3 0 {tb3*supply}",
              "vwidth0 width0 0 0",
              "vwidth1 width1 0 {supply}",
              "vtx_en tx_en 0 {supply}",
              "vtest_en test_en 0 0",
              f"vtrig trig_src 0 pwl(0 0 {RISE_AT * 1e9:g}n 0 {RISE_AT * 1e9 + 0.1:g}n {{supply}} "
              f"{FALL_AT * 1e9:g}n {{supply}} {FALL_AT * 1e9 + 0.1:g}n 0)",
              "xtrigbuf trig_src 0 0 vdd vdd trig sky130_fd_sc_hd__buf_4",
              "xdut trig tune0 tune1 tune2 tune3 width0 width1 tx_en test_en test_out drain 0 vdd 0 0 scuwa_tx",
              "vdrain drain 0 {supply}",
              "ctest_out test_out 0 20f"]
    vectors = " ".join(["v(trig)"] + TAPS + GATES)
    body = [f"save {vectors}"]
    for code, supply in runs:
        body += [f"alterparam code = {code}", f"alterparam supply = {supply}", "reset",
                 f"tran 2p {CHAIN_STOP * 1e9:g}n",
                 f"wrdata {chain_name(code, supply)}.txt {vectors}"]
    return "\n".join(lines + control(body)) + "\n"


def chain_name(code, supply):
    return f"chain_code{code}_{supply:.2f}V"


def chain_edges(code, supply):
    """Timing of both trigger edges of one chain run."""
    data = waveform.read(RUN / f"{chain_name(code, supply)}.txt")
    t = data["time"]
    half = supply / 2
    edges = {}
    for edge, start, stop in (("rise", RISE_AT - 0.1e-9, FALL_AT), ("fall", FALL_AT, CHAIN_STOP)):
        trigger = model.edge_times(t, data["v(trig)"], half, start, stop)
        taps = [model.edge_times(t, data[tap], half, start, stop) for tap in TAPS]
        gates = pulse.finger_pulses(t, [data[gate] for gate in GATES], half, start, stop)
        timing = model.chain_timing(trigger, taps, [g[0] for g in gates], [g[1] for g in gates])

        # gate edge from 10 to 90% of the supply, mean of the openings and closings
        rises = [model.transition_ps(t, data[gate], 0.1 * supply, 0.9 * supply, start, g[0] + 0.5 * (g[1] - g[0]))
                 for gate, g in zip(GATES, gates)]
        falls = [model.transition_ps(t, data[gate], 0.9 * supply, 0.1 * supply, g[0] + 0.5 * (g[1] - g[0]), stop)
                 for gate, g in zip(GATES, gates)]
        timing["edge_ps"] = float(np.mean(rises + falls))
        edges[edge] = timing
    return edges


# pa runs

def pa_deck():
    """A finger's drain current over gate and drain, and the match's capacitances at 4.1 GHz.

    Four fingers stay off, as all but one do at any time in a pulse.
    """
    lines = header("model pa runs")
    lines += [f".param supply={VDD} drive_drain=1 drive_out=0",
              "xpa gate0 0 0 0 0 drain rfout 0 pa",
              "vgate gate0 0 0",
              "vdrain drain 0 dc {supply} ac {drive_drain}",
              "vout rfout 0 dc 0 ac {drive_out}"]
    body = ["save v(gate0) v(drain) i(vdrain) i(vout)",
            f"dc vgate 0 {VDD:g} 0.05 vdrain 0.2 3.0 0.2",
            "wrdata pa_dc.txt v(gate0) v(drain) i(vdrain)",
            f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
            "let drain_from_drain = imag(i(vdrain))",
            "let out_from_drain = imag(i(vout))",
            "print drain_from_drain out_from_drain",
            "alterparam drive_drain = 0", "alterparam drive_out = 1", "reset",
            f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
            "let out_from_out = imag(i(vout))",
            "print out_from_out"]
    return "\n".join(lines + control(body)) + "\n"


def printed(out, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", out, re.M)
    if len(found) != 1:
        raise SimulationError(f"pa runs printed {name} {len(found)} times, expected once")
    return float(found[0])


def wire_load(node):
    """The top level's estimated strap capacitance on node, from its netlist."""
    text = (ROOT / "spice/scuwa_tx.spice").read_text()
    found = re.findall(rf"^cwire_{node}\s+\S+\s+\S+\s+(\d+(?:\.\d+)?)f\s*$", text, re.M)
    if len(found) != 1:
        raise SimulationError(f"spice/scuwa_tx.spice has {len(found)} lines cwire_{node}, expected one")
    return float(found[0]) * 1e-15


def pa_fit(out):
    data = waveform.read_sweep(RUN / "pa_dc.txt")
    current = -data["i(vdrain)"]
    (kp, vt, alpha, vk), worst = model.finger_fit(data["v(gate0)"], data["v(drain)"], current)
    print(f"# finger law: kp {kp:.4g} A, vt {vt:.4g} V, alpha {alpha:.4g}, vk {vk:.4g} V, "
          f"worst error {100 * worst:.2g}% of the peak current")

    series = model.capacitance(printed(out, "out_from_drain"), AC_HZ)
    drain = model.capacitance(printed(out, "drain_from_drain"), AC_HZ) - series
    output = model.capacitance(printed(out, "out_from_out"), AC_HZ) - series
    values = {"KP_A": kp, "VT_V": vt, "ALPHA": alpha, "VK_V": vk, "CS_F": series,
              "CD_F": drain + model.PAD_F + wire_load("drain"),
              "CP_F": output + model.PAD_F + wire_load("rfout")}
    print(f"# match: fingers and mim plate {1e15 * drain:.1f} fF at the drain, series {1e15 * series:.1f} fF, "
          f"plate {1e15 * output:.1f} fF at the output")
    return values


def main():
    # trimmed code from the transistor ring
    rings = transmit.ring_search("model_ring", trim.K_RATIO)
    predictions = {code: trim.predict_ghz(ring, trim.K_RATIO) for code, ring in rings.items()}
    code = trim.choose_code(predictions)
    print(f"code = {code}")

    # block runs
    runs = sorted({(c, VDD) for c in (code - 1, code, code + 1) if 0 <= c <= 15}
                  | {(code, supply) for supply in SUPPLIES})
    transmit.ngspice("chain", chain_deck(runs))
    timing = {run: chain_edges(*run) for run in runs}
    for (c, supply), edges in timing.items():
        print(f"# chain at code {c}, {supply:.2f} V: tau {edges['rise']['tau_ps']:.2f} / {edges['fall']['tau_ps']:.2f} ps "
              f"(rising / falling trigger)")
    tau0, tau1, kv = model.tau_fit([(c, supply, np.mean([e["tau_ps"] for e in edges.values()]))
                                    for (c, supply), edges in timing.items()])
    at_code = timing[(code, VDD)]
    tau = tau0 + tau1 * code + kv * (VDD - 1.8)
    values = {"TAU0_PS": tau0, "TAU1_PS": tau1, "KV_PS_V": kv,
              "KC": model.closure_ratio(1.0 / rings[code], tau * 1e-12),
              "LEAD_PS": np.mean([e["lead_ps"] for e in at_code.values()]),
              "OPEN_RISE_PS": at_code["rise"]["open_ps"], "CLOSE_RISE_PS": at_code["rise"]["close_ps"],
              "OPEN_FALL_PS": at_code["fall"]["open_ps"], "CLOSE_FALL_PS": at_code["fall"]["close_ps"],
              "EDGE_PS": np.mean([e["edge_ps"] for e in at_code.values()])}
    values.update(pa_fit(transmit.ngspice("pa", pa_deck())))
    (RUN / "fit.svh").write_text(model.parameter_file(values, CORNER, "benches/model.py", VDD, code))
    for name in model.NAMES:
        print(f"# {name} {values[name]:.6g}")

    # the transistors and the model at the trimmed code, both edges
    pulses = transmit.transmit("model_tx", code)
    data = model.simulate(RUN, "model_pair", VDD, code, 2, transmit.WINDOWS[0][0],
                          transmit.WINDOWS[1][0] - transmit.WINDOWS[0][0])

    # the model rests at zero outside its integrations, which end once the match has settled
    end = max(transmit.WINDOWS[1][1], data["time"][-1] + 1e-12)
    t = np.concatenate(([0.0], data["time"], [end]))
    v = np.concatenate(([0.0], data["v(antenna)"], [0.0]))
    errors, energies = [], []
    for transistor, (start, stop) in zip(pulses, transmit.WINDOWS):
        band, energy = pulse.pulse_band(t, v, start, stop)
        fc = transistor["band"].centre_ghz
        errors.append(100 * abs(band.centre_ghz - fc) / fc)
        energies.append(energy)
        print(f"# {transistor['edge']} edge: model {band.centre_ghz:.4f} GHz {energy:.3f} pJ "
              f"({band.low_ghz:.3f} to {band.high_ghz:.3f} GHz), transistors {fc:.4f} GHz "
              f"{transistor['energy_pj']:.3f} pJ ({transistor['band'].low_ghz:.3f} to {transistor['band'].high_ghz:.3f} GHz)")
    print(f"fc_error_pct = {max(errors):.4g}")
    print(f"energy_pj = {min(energies):.4g}")
    print(f"ring_mhz = {rings[code] / 1e6:.5g}")

    # long train at 2 MHz
    train = spectrum.train_records(model.simulate(RUN, "model_train", VDD, code, TRAIN_PULSES, 1e-9, 1.0 / TRAIN_PRR),
                                   TRAIN_PULSES)
    f, psd = spectrum.train_psd(train, TRAIN_PRR)
    top = int(np.argmax(psd))
    print(f"# train of {TRAIN_PULSES} pulses at {TRAIN_PRR / 1e6:g} MHz: peak {psd[top]:.2f} dBm/MHz at {f[top] / 1e9:.3f} GHz")
    print(f"psd_dbm_mhz = {psd[top]:.4g}")
    f_esd, esd = spectrum.mean_esd(train)
    print(f"msr_db = {spectrum.side_lobe_db(f_esd, esd):.4g}")


if __name__ == "__main__":
    transmit.run(main, "model")
