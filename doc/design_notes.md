# Design notes

Each entry is a failure met while designing, with its cause and the fix or the next step. Figures are from the schematic with estimated wire loads, and name the run that made them. Runs are `signoff sim signoff/scuwa.toml BENCH --corner C` on the project at the commit that adds the entry.

## RC delay stage against its budgets

The plan stands on one balanced inverter per block driving res_high_po into a node with a switched MIM bank. Its budgets are at most 4% per 100 mV at every corner's trimmed code, code 0 at 4.15 GHz or more at the slowest corner (τ at most 120.5 ps), code 15 at 3.90 GHz or less at the fastest (τ at least 128.2 ps), and steps of at most 6%. The delay_block bench runs a lead-in block and the ten-block chain with the combiner as tap load, and reads τ as the mean stage delay from tap 2 to tap 8 over both edges. The sensitivity is (τ at 1.7 V − τ at 1.9 V) / (their sum) × 100.

First cut (svt inverter, wn 4 um, wp 16 um, 1.31 kohm, transmission-gate combiner as tap load), run delay_block at tt, ss, ss_hot and ff:

| Corner | τ code 0 (ps) | τ code 8 (ps) | τ code 15 (ps) | sens. code 0 / 8 / 15 (%/100 mV) | step 0→1 (%) | skew at code 8 (ps) |
|---|---|---|---|---|---|---|
| tt | 77.0 | 122.0 | 163.7 | 5.9 / 5.3 / 4.9 | 6.6 | −4.0 |
| ss | 96.3 | 166.9 | 229.9 | 7.0 / 7.2 / 7.0 | 7.6 | −35.7 |
| ss_hot | 96.0 | 158.9 | 218.3 | 5.7 / 4.9 / 4.4 | 6.8 | 0.7 |
| ff | 63.7 | 96.8 | 127.6 | 4.5 / 3.5 / 3.1 | 6.1 | 7.1 |

Present cut (hvt inverter PMOS, wn 4 um, wp 32 um, 670 ohm, AOI combiner as tap load), delay_block in the sign-off run of this commit at each corner:

| Corner | τ code 0 (ps) | τ code 8 (ps) | τ code 15 (ps) | sens. code 0 / 8 / 15 (%/100 mV) | step 0→1 (%) | skew at code 8 (ps) |
|---|---|---|---|---|---|---|
| tt | 87.2 | 121.3 | 151.4 | 6.7 / 7.1 / 7.3 | 4.7 | −4.9 |
| ss | 108.2 | 163.4 | 211.0 | 8.0 / 8.8 / 8.9 | 5.9 | −30.5 |
| ss_hot | 109.5 | 159.4 | 203.8 | 6.6 / 7.0 / 7.1 | 5.1 | −6.1 |
| ff | 74.7 | 98.0 | 118.6 | 5.7 / 5.8 / 5.8 | 3.9 | 6.0 |

Against the budgets, the present cut meets code 0 at the slow corners (108 and 110 ps against 120.5) and the 6% step (5.9% at ss, the largest). It misses the sensitivity at every corner, by 1.7 to 4.9 points (7.1% at tt's code 8, 8.0% at ss near its trimmed code 1, 5.8% at ff near code 15), and code 15 at ff by 9.6 ps (118.6 against 128.2 ps, about 4.2 GHz against 3.90). The first cut missed the sensitivity by less (5.3% at tt, 7.2% at ss) but leaked 20 µW at idle.

Cause. The stage's gate share is about a third of τ. With an RC-shaped input the inverter switches when its input passes its threshold, which is set by the absolute thresholds and not by a fixed fraction of VDD, and its on-resistance adds to the stage resistor. Both move with the overdrive. The hvt PMOS that the idle budget needs has the smaller overdrive, so the second cut is worse, most of all at ss and −20 C. Exploratory runs at τ near 500 ps with ideal R and C gave 7.4%, 4.3% and 2.9% per 100 mV for inverter widths of 1, 4 and 8 um, and a run with kit parts at τ = 287 ps gave 2.75%. The sensitivity follows the ratio of the gate's intrinsic delay to τ, and at 122 ps that ratio is too large with this inverter.

Next cut. The stage NMOS moves to nfet_01v8_lvt (0.1 nA/um at ff, inside the chain's leakage budget), the PMOS is tried as svt at 0.25 um length against hvt, with its leakage at ff taken from the tables, and the node's fixed capacitance moves from the next gate to MIM by a smaller inverter with a proportionally larger resistor. The range gets two more bank units so that code 15 at ff reaches 128 ps. The attempt and its figures go in this note; the band rows carry the miss until then.

## Transmission-gate XNOR lost the slot

With the combiner as five transmission-gate XNORs fed by each tap and its complement, the slot reached only 0.7 to 1.4 V on one trigger edge and no finger fired (tx at tt: one edge gave 1.2e-7 pJ). Cause: the taps' edges last 60 to 100 ps, because the inverter's input is the RC node, and the gate complement came one inverter later than the tap, so both gates conducted together for most of the slot. Sharpening the taps with one and two inverters kept the pulse but made one edge's slot 40 to 76 ps narrower, because the slot's rising and falling edges crossed different paths.

Fix. Every tap drives two balanced inverters, and the slot is an AOI22 and an inverter, slot = (odd and even) or (not odd and not even). On either trigger edge a slot opens and closes on the same pull-down stack, whose two inputs have passed the same number of inverters. With this combiner, tx at tt gave 4.061 and 4.065 GHz, 3.89 and 2.77 pJ on the two edges, and 10, 8 and 6 half-cycles at widths 10, 8 and 6.

The two edges' slot widths then still differed, by 36 ps at the gates (141.5 to 144.9 ps on the rising trigger edge, 105.0 to 110.8 ps on the falling one, tx at tt). The cause is where the first combiner inverter reads the slow tap edges: its threshold moves the crossing of a rising tap one way and of a falling tap the other. With the first inverter's wp/wn at 3.3, 4, 4.5 and 8, the rising and falling edges' slots at tt were 140 and 89 ps, 128 and 107 ps, 120 and 113 ps, and lost and 156 ps (a copy of the tx deck that saves the slot nodes, widths at VDD/2). At 4.5 the gate pulses are 119 to 135 ps at tt, the two edges' energies are 3.32 and 3.55 pJ, and every corner gives 10, 8 and 6 half-cycles (tx at tt, ss, ss_hot and ff). The steepness of this dependence is a hazard under mismatch; at ff and code 8 (τ near 97 ps) the gate pulses shrink to 47 to 62 ps in the driver.

## Slots lost at the slow corners' trimmed codes

At ss and ss_hot the trim lands on code 1 (τ near 110 ps), and there the combiner's slots collapse: at ss_hot and code 1 the first slot peaks at 0.47 V on the rising trigger edge and is 22 to 41 ps wide on the falling one, and no finger fires (tx at ss_hot with code 1, and a copy of the tx deck that saves the slots). At ss one edge still gives 0.72 pJ. The same slots are 146 ps wide at code 8 (τ 159 ps). The trim, energy, pair, band and fc_reach rows at ss and ss_hot fail on these lost pulses (sign-off run: trim error 31.9% at ss_hot, energy 1.1e-7 pJ at ss_hot; at ss the trim, with K refitted, lands on code 2 where the pulses survive, 1.37 pJ).

Cause. The combiner passes each tap through two inverters, an AOI22 and an output inverter, all with hvt pull-ups, and then the driver's six stages. At ss_hot each stage is slow enough that a pulse of about 110 ps does not swing fully, and every stage takes more off it. The logic depth was added to make the two edges' widths equal; its cost at the slow corner was not checked before the sign-off run.

Next cut. The slot logic reads the taps once (one inverter per tap feeding an AOI22 whose other stack takes the raw taps), the output inverter is merged into the driver's first stage, and the hvt pull-ups are widened for ss_hot; the slot widths at the gates are measured at code 1 at ss and ss_hot and at code 15 at ff, the trimmed codes of those corners.

## PA driver and fingers

A driver of a NAND and three inverters, which the plan names, needs a fanout near 5 behind a 3 fF slot pin and lost the slot at ss_hot (gate peak 0.48 V in a driver bench with the finger as load). The driver has five inverters, with the PMOS that are off at rest as hvt. The hvt stages narrow a slot and the regular ones widen it, so their ratios are skewed to cancel. In the driver bench (slot source matched to the combiner's output, finger and wire loads, L_x 1.5 nH), the gate width minus the slot width was +6 to +13 ps at tt and −13 to −2 ps at ss_hot. A slot of 107 ps came out 85 ps wide at ss_hot and one of 92 ps was lost, so the combiner's asymmetry above is amplified at the slow corner.

Fingers of 100 um gave 1.22 pJ at ss_hot once the wire loads were in, against the 1.2 pJ sizing target with no margin. They are 110 um (3.63 pJ at tt, 1.41 pJ at ss_hot in the driver bench). L_x moved from 1.8 to 1.5 nH, which gave more energy at every corner with these loads. The drain peaks at 3.28 V at ff, above the 2.8 V that the plan expects, and inside the 5 V device's ratings (own rows drain_peak and drain_gate).

## Idle power

The first transistor cut idled at 20.2 µW at ff (idle bench), ten times the limit. Cause: svt PMOS leak 12 to 16 nA/um at 1.9 V and 85 C; the chain held 190 um and the combiner 360 um of them. Fix: hvt PMOS in the stage inverters, the combiner and the receiver (1.6 pA/um in the gm/ID table). Idle at ff is now 0.79 µW. The chain's PMOS was then widened from 20 to 32 um, because the hvt device left the stage delays alternating at 108 and 135 ps.

The idle bench first read the second resting state 80 ns after the edge and found 2.45 µW. The rail's 1 nF and the bond wires were still ringing, about a decade per 20 ns. The second state is now read 460 ns after the edge.

## Time step at the start of a transient

A bank capacitor behind an off switch has no DC path, and the transient's first step failed with "timestep too small" at the board's VDD bond wire once the combiner changed. Every simulation now has rshunt of 1 Tohm, which adds about 2 nA over the whole circuit, below the idle figure's last digit. At ss the PA's first step still stalled in some band runs and in the planted fault's run at ss_hot. A pivot tolerance of 1e-15 with a relative pivot of 1e-5 cleared those, a step run at ss and 85 C then stalled again, and the KLU solver with the same pivots cleared every case tried; tx at tt gave the same figures to the fourth digit with and without KLU. The first run of the whole sign-off on a clean clone still stalled tx at ss in the same way; a minimum conductance of 1e-11 S (gmin, ten times the default) cleared it and every earlier case. It adds at most about 40 nA of junction shunt over the circuit at 1.9 V; the idle figure moved from 0.79 to 0.78 µW. The second clean run still stalled one band run at ss (band at ss, 1.7 V, −20 C, first step). That deck ran with the decap's 22 devices of 1000 um split into 44 of 500 um, but in the third clean run the split moved the stall to another band run at ss and to the tx runs of the planted fault, so it was taken back. The stall is still open: it leaves the band rows at ss without a value (listed in signoff/pending), and its cause at the first time point has not been found. These options stand in [spice] of signoff/scuwa.toml and in the command benches' decks, which also run with the same ngspice front-end settings (hsa) as the decks. Without hsa the kit's models stalled the first step of a trim run at ss.

## Band budget with temperature

The trim runs at 27 C and 1.8 V, and the node then runs at any temperature from −20 to 85 C with that static code. The band's ±9.4% around the trim target is therefore shared as 4% for supply, 3% for half a code step, 1.5% for the drift of K, 0.5% for temperature and 0.4% of margin. The band bench trims at 27 C and 1.8 V and measures the trimmed code at −20 and 85 C and at the corner's own temperature, so the temperature share is measured with the supply and the step, not assumed. In the band run at tt (code 7), the centre at 1.7 V moved from 3.906 GHz at 27 C to 3.888 GHz at −20 C, 0.5%.

The first band run put the supply step in the wrong direction: the series source was written from the grid to the port, so a positive step lowered the port. The source now runs from the port to the grid, and the power and idle benches take the port current with the matching sign.

## Ring at its fastest

The ring at ff and code 0 runs at 553 MHz, and the divider divides it (testmode at ff with code 0, first divided edge 1.4 ns after the mode change). At ss and code 15 it runs at 203 MHz (testmode at ss). Both lie inside the divider's 150 MHz to 1 GHz. The first testmode deck stopped at 320 ns, which held only three of the four divided periods at ss; it now runs to 420 ns. The ring search in trim and band had the same fault at ss (the first rising divided edge can come a whole divided period after the mode change) and now runs five divided periods and a margin.

## Bench CPU time

CPU time of one run at tt (user time of `signoff sim` with its ngspice runs), against the architecture's budget:

| Bench | CPU per run | Budget |
|---|---|---|
| tx, three widths | 40 s | 2 min |
| tune, one sample | 35 s (two transmit runs) | 3 min |
| trim | 356 s (ring search 5 min, two transmit runs) | 8 min |
| band | 530 s (ring search 5 min, fifteen transmit runs) | 10 min |
| power | 99 s | 2 min |
| idle (ff) | 36 s | 1 min |
| testmode | 115 s | 2 min |
| delay_block | 60 s | none set |

The ring search takes most of trim and band: four or five codes of four divided periods each, about 70 s of simulation a code at 50 ps steps.
