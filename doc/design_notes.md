# Design notes

Each entry is a failure met while designing, with its cause and the fix or the next step. Figures name the run that made them. Until the delay block was drawn they come from the schematic with estimated wire loads; since then every transmitter figure simulates the block's extraction (capacitance only) with the other blocks as netlists, and an entry says where it used the schematic. Runs are `signoff sim signoff/scuwa.toml BENCH --corner C` on the project at the commit that adds the entry.

## RC delay stage against its budgets

The plan stands on one balanced inverter per block driving res_high_po into a node with a switched MIM bank. Its budgets are at most 4% per 100 mV at every corner's trimmed code, code 0 at 4.15 GHz or more at the slowest corner (τ at most 120.5 ps), code 15 at 3.90 GHz or less at the fastest (τ at least 128.2 ps), and steps of at most 6%. The delay_block bench runs a lead-in block and the ten-block chain with the combiner as tap load, and reads τ as the mean stage delay from tap 2 to tap 8 over both edges. The sensitivity is (τ at 1.7 V − τ at 1.9 V) / (their sum) × 100.

First cut (svt inverter, wn 4 um, wp 16 um, 1.31 kohm, transmission-gate combiner as tap load), run delay_block at tt, ss, ss_hot and ff:

| Corner | τ code 0 (ps) | τ code 8 (ps) | τ code 15 (ps) | sens. code 0 / 8 / 15 (%/100 mV) | step 0→1 (%) | skew at code 8 (ps) |
|---|---|---|---|---|---|---|
| tt | 77.0 | 122.0 | 163.7 | 5.9 / 5.3 / 4.9 | 6.6 | −4.0 |
| ss | 96.3 | 166.9 | 229.9 | 7.0 / 7.2 / 7.0 | 7.6 | −35.7 |
| ss_hot | 96.0 | 158.9 | 218.3 | 5.7 / 4.9 / 4.4 | 6.8 | 0.7 |
| ff | 63.7 | 96.8 | 127.6 | 4.5 / 3.5 / 3.1 | 6.1 | 7.1 |

Attempt 1 (hvt inverter PMOS, wn 4 um, wp 32 um, 670 ohm, 1 × 1 um bank units, AOI combiner as tap load), delay_block in the sign-off run of the commit that added it, at each corner:

| Corner | τ code 0 (ps) | τ code 8 (ps) | τ code 15 (ps) | sens. code 0 / 8 / 15 (%/100 mV) | step 0→1 (%) | skew at code 8 (ps) |
|---|---|---|---|---|---|---|
| tt | 87.2 | 121.3 | 151.4 | 6.7 / 7.1 / 7.3 | 4.7 | −4.9 |
| ss | 108.2 | 163.4 | 211.0 | 8.0 / 8.8 / 8.9 | 5.9 | −30.5 |
| ss_hot | 109.5 | 159.4 | 203.8 | 6.6 / 7.0 / 7.1 | 5.1 | −6.1 |
| ff | 74.7 | 98.0 | 118.6 | 5.7 / 5.8 / 5.8 | 3.9 | 6.0 |

Against the budgets, attempt 1 meets code 0 at the slow corners (108 and 110 ps against 120.5) and the 6% step (5.9% at ss, the largest). It misses the sensitivity at every corner, by 1.7 to 4.9 points (7.1% at tt's code 8, 8.0% at ss near its trimmed code 1, 5.8% at ff near code 15), and code 15 at ff by 9.6 ps (118.6 against 128.2 ps, about 4.2 GHz against 3.90). The first cut missed the sensitivity by less (5.3% at tt, 7.2% at ss) but leaked 20 µW at idle. Attempt 1 also cannot be drawn: its resistor is 1 um wide with 0.9 squares of body, and its units are under the kit's 2 um minimum (Design review, case 21).

Cause. The stage's gate share is about a third of τ. With an RC-shaped input the inverter switches when its input passes its threshold, which is set by the absolute thresholds and not by a fixed fraction of VDD, and its on-resistance adds to the stage resistor. Both move with the overdrive. The hvt PMOS that the idle budget needs has the smaller overdrive, so attempt 1 is worse, most of all at ss and −20 C. Exploratory runs at τ near 500 ps with ideal R and C gave 7.4%, 4.3% and 2.9% per 100 mV for inverter widths of 1, 4 and 8 um, and a run with kit parts at τ = 287 ps gave 2.75%. The sensitivity follows the ratio of the gate's intrinsic delay to τ, and at 122 ps that ratio is too large with this inverter.

Next cut. The stage NMOS moves to nfet_01v8_lvt (0.1 nA/um at ff, inside the chain's leakage budget), the PMOS is tried as svt at 0.25 um length against hvt, with its leakage at ff taken from the tables, and the node's fixed capacitance moves from the next gate to MIM by a smaller inverter with a proportionally larger resistor. The range gets two more bank units so that code 15 at ff reaches 128 ps. The attempt and its figures go in this note; the band rows carry the miss until then.

Attempts 2 and 3 keep the topology and the port list, and use only devices that can be drawn: a res_high_po of one of the kit's widths written as its fixed-width subcircuit with at least two squares of body, at most two in parallel, and one MIM unit of 2 × 2 um (9.2 fF at nominal) for the whole node. Both were run with their own netlist as `signoff sim signoff/scuwa.toml delay_block --corner tt,ss,ss_hot,ff -j 2`. The bench's edge now has a half-period of 3.8 ns, because ten blocks at code 15 at ss take about 2.7 ns and the earlier 2.5 ns read the falling edge while the rising one was still in the chain (τ at code 15 read 65 ps at ss_hot).

### Attempt 2

The stage NMOS is nfet_01v8_lvt (8 um), the PMOS stays hvt (96 um), the resistor is two res_high_po_5p73 of l = 11.46 um in parallel (361 ohm, the lowest value that the drawable widths give), two units are fixed on the node, and the bank has lvt transmission gates of 1 um per unit. An svt PMOS of 0.25 um length leaks less than hvt at ff (0.002 against 0.08 nA/um at 1.9 V and 85 C in the currents table), but at ss and −20 C it carries hardly more current at half the supply (0.09 against 0.05 µA/um at 0.85 V). In a shortened copy of the bench (six blocks, each tap loaded by the reader inverter and 30 fF) it gave about the same sensitivity at ss and code 0 (6.1 against 6.4%) with a stage 35% slower. A smaller inverter with more fixed units raised the sensitivity in the same copy (7.6% at ss and code 0 with wn 6 um and four units, against 7.1% with wn 8 um and two), so the fixed part is mostly the next inverter's gate.

| Corner | τ code 0 (ps) | τ code 8 (ps) | τ code 15 (ps) | sens. code 0 / 8 / 15 (%/100 mV) | step 0→1 (%) | skew at code 8 (ps) |
|---|---|---|---|---|---|---|
| tt | 102.3 | 152.3 | 196.7 | 5.7 / 5.9 / 6.0 | 5.6 | −9.2 |
| ss | 130.5 | 206.0 | 270.3 | 7.1 / 7.6 / 7.6 | 6.8 | −39.4 |
| ss_hot | 133.2 | 202.8 | 266.2 | 5.6 / 5.8 / 5.9 | 5.6 | −11.7 |
| ff | 85.8 | 122.1 | 154.8 | 4.4 / 4.4 / 4.4 | 5.0 | 5.2 |

Code 15 at ff is met with range to spare, and the sensitivity falls at every corner (7.6% at ss against 8.9%), but the stage is too slow. Code 8 at tt is 152 ps, code 0 at ss_hot 133 ps, and the step at ss is 6.8%, because the MIM units are 22% larger at ss (cap high) while the gate part of the node is not.

Cause. The waveforms of the shortened copy show that the next tap crosses VDD/2 only when the node has covered 75 to 85% of its swing (attempt 3 at tt and code 0, 1.7 V: 1.41 V on a rising node, 0.39 V on a falling one). At that moment the inverter must drive VDD/(2R), about 2.4 mA, into the resistor, and the hvt PMOS conducts 0.05 µA/um at 0.85 V at ss and −20 C (currents table), so a falling node must drop to a fixed distance below VDD instead of a fixed fraction of it. The tap-to-node part of the stage moves by 2 ps at most from 1.7 to 1.9 V at code 0, and the supply dependence sits in the node-to-tap part (at ss and code 0, 81 to 60 ps on a falling node and 61 to 51 ps on a rising one). The late crossing also makes every femtofarad on the node cost 0.5 to 0.6 ps, twice the 0.25 ps that 0.69 R gives, so that a 9.2 fF unit behind its switch adds 5.7 ps in attempt 2 although the resistor is at its lowest. A larger inverter does not help much, because its gate adds to the node in proportion to its current: wn from 4 to 16 um (wp 8 to 12 times wn) gave at best 4.6% at tt and 6.1% at ss, at τ near 120 ps at code 0.

### Attempt 3

The fixed units are removed, and the bank's switches are cut to 0.52 um per unit (about 1.3 kohm at full drive, from 790 and 4540 ohm um in the gm/ID tables). Each unit is then partly hidden behind its switch during an edge, so that the step and the delay at code 8 fall together while code 15 keeps enough range at ff. The inverter and the resistor are those of attempt 2. This attempt was the first drawn cut, and the retune below replaces it.

| Corner | τ code 0 (ps) | τ code 8 (ps) | τ code 15 (ps) | sens. code 0 / 8 / 15 (%/100 mV) | step 0→1 (%) | skew at code 8 (ps) |
|---|---|---|---|---|---|---|
| tt | 89.2 | 127.2 | 164.8 | 5.5 / 6.2 / 6.2 | 4.3 | −2.8 |
| ss | 110.4 | 174.5 | 233.4 | 6.8 / 8.5 / 8.5 | 5.1 | −36.9 |
| ss_hot | 113.8 | 164.5 | 217.0 | 5.4 / 6.0 / 6.0 | 4.0 | 2.4 |
| ff | 76.8 | 103.5 | 129.7 | 4.3 / 4.2 / 4.3 | 3.8 | 8.3 |

Code 8 at tt (127.2 ps), code 0 at the slow corners (113.8 ps at ss_hot), code 15 at ff (129.7 ps) and the step (5.1% at ss) are met. Code 8 and code 15 leave about 1% each, 0.9 ps under 128.1 ps and 1.5 ps over 128.2 ps, and they move in opposite directions with the switch width. A change of the tap load by the combiner, or extraction, can use that up. The narrower switches cost sensitivity at codes 8 and 15 (8.5% at ss, against 7.6% in attempt 2), because their resistance carries the supply as the inverter's does. At ss the two edges' stage delays still differ by 37 ps at code 8.

The supply sensitivity is still missed after attempt 3, with 4.3% at ff, 6.0% at ss_hot, 6.2% at tt and 8.5% at ss as its best figures against 4%. The cause is the PMOS threshold at ss and −20 C, which lies near VDD/2 for every PMOS that fits the idle budget (0.05, 0.15 and 0.09 µA/um at 0.85 V for hvt, svt at 0.2 um and svt at 0.25 um in the currents table). The lvt PMOS carries 11.7 µA/um there but leaks 390 nA/um at ff, 1.9 V and 85 C. With the node fixed near 120 fF by the 6% step and 9.2 fF units, and τ fixed at 122 ps, the resistor current at the crossing cannot be lowered, so the row needs a change of topology or of the idle budget.

The lvt NMOS model leaks 3.7 nA/um at ff, 1.9 V and 85 C at a width of 8 um, against 0.9 nA/um at 4 um and 0.4 nA/um at 5 um, so the block's idle current depends on how the drawn device is extracted. The idle and power benches were not run on this netlist.

### Retune against the extraction

Attempt 3 was sized on the schematic, and its extraction is slow and costly. Run as `signoff sim signoff/scuwa.toml delay_block --corner tt` on the commit that drew it (with this entry's bench), its τ at code 8 is 150.2 ps (127.2 ps on the schematic), with 5.9 / 6.7 / 6.8% per 100 mV at codes 0, 8 and 15, and each block takes 0.719 pJ per edge at code 15. The drawn wiring adds about 24 ps, mostly tap-to-VDD coupling along the 96 um PMOS (about 12 ps) and the wiring of the node and the next input (about 9 ps). The power bench at tt gives 441.4 µW with that block, against the specification's 400 µW.

The retune keeps the topology, the port list and the drawing rules of attempt 3, and is sized on its own extraction. The inverter is halved to an hvt PMOS of 48 um (four fingers of 12 um) and an lvt NMOS of 4 um, because its gate and its tap wiring were the largest energy outside the bank. The resistor is four res_high_po_1p41 of two squares in parallel (232 ohm), whose narrow bodies carry much less poly capacitance than the 5.73 um width. The bank switches are lvt devices of 0.42 um per unit with lengths of 0.25 um (n) and 0.5 um (p), which hide each unit further during an edge and so hold the step at ss under 6% while code 15 keeps its range at ff. The met1 on the inverter's source and drain strips is narrowed to 0.23 um and the array's tracks to 0.3 um. The block measures 26.40 × 48.52 µm (1281 µm²), against 35.42 × 51.03 µm.

| Device | Size |
|---|---|
| inverter PMOS, pfet_01v8_hvt | w 48 um (4 × 12 um), l 0.15 um |
| inverter NMOS, nfet_01v8_lvt | w 4 um (4 × 1 um), l 0.15 um |
| stage resistor, res_high_po_1p41 | 4 in parallel, l 2.82 um each, 232 ohm together |
| bank switch of bit k, nfet_01v8_lvt and pfet_01v8_lvt | w 0.42 × 2^k um, l 0.25 um (n) and 0.5 um (p) |
| bank units, cap_mim_m3_1 | 15 of 2 × 2 um in one array with 21 dummies |

Extracted block, run as `signoff sim signoff/scuwa.toml delay_block --corner tt,ss,ss_hot,ff -j 2`:

| Corner | τ code 0 (ps) | τ code 8 (ps) | τ code 15 (ps) | sens. code 0 / 8 / 15 (%/100 mV) | step 0→1 (%) | skew at code 8 (ps) |
|---|---|---|---|---|---|---|
| tt | 80.0 | 120.4 | 170.9 | 7.2 / 8.6 / 9.1 | 4.9 | 0.6 |
| ss | 100.7 | 170.9 | 255.6 | 8.6 / 11.7 / 11.9 | 5.6 | −22.7 |
| ss_hot | 105.1 | 158.0 | 228.1 | 7.3 / 8.4 / 9.1 | 4.4 | 5.6 |
| ff | 68.4 | 96.7 | 130.6 | 5.9 / 6.4 / 6.5 | 4.5 | 9.9 |

Code 8 at tt (120.4 ps, and 120.7 ps in the block's own row), code 0 at the slow corners (105.1 ps at ss_hot against 120.5 ps), code 15 at ff (130.6 ps against 128.2 ps) and the step (5.6% at ss) are met. The block takes 0.532 pJ per edge at code 15 and 0.389 pJ at code 8 at tt (energy15_pj and energy8_pj of the same bench, read from the chain's own supply). Twelve blocks at 10 MHz then draw about 64 µW at code 15, against about 86 µW for attempt 3. The power bench at tt, run as `signoff sim signoff/scuwa.toml power --corner tt` with the other blocks as they stand in the commit that adds this entry, gives 406.9 µW, so the rest of the transmitter takes about 343 µW and the 400 µW row is still missed by 6.9 µW.

The energy is bought with supply sensitivity. At tt it rises from 6.7 to 8.6% at code 8, and at ss to 11.9%. With a smaller inverter the fixed loads (the reader, the tap wiring and the bank's wiring) take a larger share of the stage, so the inverter drives the resistor with less margin and the node must travel further before the next tap crosses VDD/2. The longer switches add their own supply dependence at codes 8 and 15. The bank and its wiring hold about 165 fF at code 15 whatever the inverter, so about half of the 0.53 pJ cannot be removed in this topology, and a smaller inverter would trade more sensitivity for a few percent of energy.

The row reads the step from code 0 to 1, which is no longer the largest step. The narrow bit 0 switch hides its unit more than the wider switches hide theirs, and every unit is hidden less once the node slows at the higher codes. An exploratory deck outside the project (a seven-block copy of this bench's chain with its readers and edge copies, which gives the same τ as the bench at every corner, run at codes 0 to 4, 7 to 9, 14 and 15) gave steps at ss of 6.9, 6.1 and 7.4% from code 1 to 4, where the trimmed code lies, and 6.9% from 8 to 9. The largest steps were 5.8% at tt (8 to 9), 5.7% at ss_hot and 5.1% at ff. The half-step share of the band budget is therefore exceeded at ss. The off-state leakage from the currents table is 3.9 nA for the PMOS and 1.5 nA for the NMOS at ff, 1.9 V and 85 C, and the idle bench was not run.

### Two fingers and a larger inverter

The retune's extraction held every drawn finger as its own transistor, 24 in each block against 10 in the schematic, and twelve blocks run in every transmitter simulation. The block is now drawn with the inverter's PMOS and NMOS as two fingers each around a shared drain and every bank switch device as one finger, so that its extraction holds 12 transistors, 3 resistors and 36 MIM units (15 and 21 dummies). The PMOS fingers of 36 um are longer than the 15 um that Magic's LU.3 allows from a well tie, so an n-tap runs beside them and another over the switches. The block measures 26.40 × 72.95 µm (1926 µm²), against 26.40 × 48.52 µm, because the inverter's column is now 36 um tall.

The same redraw gave the inverter room to grow. The energy that the power bench could still spend went on a larger inverter, which lowers the supply sensitivity most at the slow corners, and the resistor was raised to keep τ at code 8. A larger inverter drives the node faster, so each unit is hidden more behind its switch and the range shrinks, and code 15 at ff sets the limit of this trade. The bit 0 switch was widened from 0.42 to 0.5 um, because the narrowest device hid its unit more than the others.

| Device | Size |
|---|---|
| inverter PMOS, pfet_01v8_hvt | w 72 um (2 × 36 um), l 0.15 um |
| inverter NMOS, nfet_01v8_lvt | w 7.2 um (2 × 3.6 um), l 0.15 um |
| stage resistor, res_high_po_1p41 | 3 in parallel, l 3.6 um each |
| bank switch of bit 0, nfet_01v8_lvt and pfet_01v8_lvt | w 0.5 um, l 0.25 um (n) and 0.5 um (p) |
| bank switch of bit k from 1 to 3, nfet_01v8_lvt and pfet_01v8_lvt | w 0.42 × 2^k um as one finger, l 0.25 um (n) and 0.5 um (p) |
| bank units, cap_mim_m3_1 | 15 of 2 × 2 um in one array with 21 dummies |

The delay_block bench now also runs codes 2, 3, 4 and 9. It prints the skew at code 3 (skew3_ps), where the slow corners trim, and the largest step among codes 0 to 1, 1 to 2, 2 to 3, 3 to 4 and 8 to 9 (step_max_pct). The skew is the stage delay of block 4 on the rising trigger edge less the mean of both edges, so the two edges of one block differ by twice that figure. Codes up to 4 run on a shorter edge (a half-period of 2.4 ns) to save CPU time.

Extracted block, run as `signoff sim signoff/scuwa.toml delay_block --corner tt,ss,ss_hot,ff -j 2`:

| Corner | τ code 0 (ps) | τ code 8 (ps) | τ code 15 (ps) | sens. code 0 / 8 / 15 (%/100 mV) | step 0→1 (%) | largest step (%) | skew at code 3 / 8 (ps) |
|---|---|---|---|---|---|---|---|
| tt | 87.1 | 123.0 | 166.0 | 5.9 / 7.0 / 7.5 | 4.7 | 5.5 | 3.8 / 2.2 |
| ss | 107.1 | 174.2 | 249.5 | 7.2 / 10.3 / 10.7 | 5.6 | 6.9 | −7.4 / −23.4 |
| ss_hot | 109.4 | 154.6 | 209.6 | 5.8 / 6.5 / 7.0 | 4.3 | 5.1 | 6.8 / 6.5 |
| ff | 75.5 | 100.5 | 129.6 | 4.7 / 4.7 / 4.6 | 4.3 | 4.8 | 9.3 / 10.0 |

Code 8 at tt (123.0 ps, and 123.2 ps in the block's own row), code 0 at the slow corners (109.4 ps at ss_hot against 120.5 ps), code 15 at ff (129.6 ps against 128.2 ps) and the step from code 0 to 1 (5.6% at ss) are met. The block takes 0.633 pJ per edge at code 15 and 0.484 pJ at code 8 at tt (energy15_pj and energy8_pj). The power bench at tt, run as `signoff sim signoff/scuwa.toml power --corner tt`, gives 381.3 µW. One delay_block run at tt takes 48 s of CPU time (user time of `signoff sim signoff/scuwa.toml delay_block --corner tt`), and the four corners take 215 s together.

The trade was run on copies of the project with only the inverter, the resistor and the bit 0 switch changed, each as `signoff sim signoff/scuwa.toml delay_block --corner tt,ss,ss_hot,ff -j 2`. The first row is the retune's devices in the new drawing.

| Inverter PMOS / NMOS (um), resistor | τ code 8 at tt (ps) | τ code 15 at ff (ps) | sens. code 8 at tt / ss / ss_hot / ff (%/100 mV) | energy code 15 at tt (pJ) |
|---|---|---|---|---|
| 48 / 4, 4 × 2.82 um | 123.0 | 132.8 | 8.4 / 11.5 / 8.2 / 6.1 | 0.548 |
| 72 / 6, 3 × 2.82 um | 120.4 | 126.0 | 7.3 / 10.5 / 6.9 / 5.1 | 0.626 |
| 72 / 7.2, 3 × 3.6 um, bit 0 at 0.5 um | 123.0 | 129.6 | 7.0 / 10.3 / 6.5 / 4.7 | 0.633 |
| 84 / 8.4, 3 × 4.0 um, bit 0 at 0.5 um | 128.9 | 134.4 | 6.5 / 9.7 / 6.0 / 4.3 | 0.676 |

The 72 um inverter takes 0.085 pJ per edge more than the retune's devices, about 10 µW for twelve blocks at 10 MHz, and lowers the sensitivity at code 8 by 1.4 points at tt, 1.2 at ss and 1.7 at ss_hot. The 84 um inverter lowers it by another 0.5 points at each corner for 0.043 pJ more, but its code 8 lies over 128.1 ps at tt, and a lower resistor would shorten code 15 at ff, which the 72 um inverter leaves 1.4 ps above its limit. An svt PMOS of 0.2 um length at 48 um gave the same sensitivity as the hvt device (8.3% at tt and 10.6% at ss at code 8) with τ at 138.9 ps. The supply sensitivity therefore stays missed after three attempts, with 4.7% at ff, 6.5% at ss_hot, 7.0% at tt and 10.3% at ss at code 8 as its best figures.

The skew at the codes where the corners trim is 2.2 ps at tt (code 8), −7.4 ps at ss and 6.8 ps at ss_hot (code 3), and about 9 to 10 ps at ff, where it hardly moves with the code. The spread between ss and ss_hot comes from the hvt PMOS, whose overdrive at −20 C is small, so the rising-input stage is the faster one at ss and the slower one at ss_hot. A change of the NMOS width moves every corner together (8 um gave −8.8, 5.0 and 8.0 ps at code 3 at ss, ss_hot and ff), so the spread of about 17 ps between ss and ff at code 3 stays, and it was not reduced in this cut. At ss the skew grows with the code (−23.4 ps at code 8), because the p switches of 0.5 um length couple the units less to a rising node, which does not matter while ss trims near code 3.

The largest step is still the one from code 8 to 9 at ss (6.9%, and about 6.6% from 3 to 4), so the half-step share of the band budget is still exceeded at ss. The lvt NMOS leaks 10 nA as two fingers of 3.6 um at ff, 1.9 V and 85 C in a single-device operating point, against 11 nA for one finger of 3 um and 3.5 nA for one of 4 um, so the finger width is chosen away from the 3 um bin. The PMOS leaks 0.4 nA there.

## Transmission-gate XNOR lost the slot

With the combiner as five transmission-gate XNORs fed by each tap and its complement, the slot reached only 0.7 to 1.4 V on one trigger edge and no finger fired (tx at tt: one edge gave 1.2e-7 pJ). Cause: the taps' edges last 60 to 100 ps, because the inverter's input is the RC node, and the gate complement came one inverter later than the tap, so both gates conducted together for most of the slot. Sharpening the taps with one and two inverters kept the pulse but made one edge's slot 40 to 76 ps narrower, because the slot's rising and falling edges crossed different paths.

Fix. Every tap drives two balanced inverters, and the slot is an AOI22 and an inverter, slot = (odd and even) or (not odd and not even). On either trigger edge a slot opens and closes on the same pull-down stack, whose two inputs have passed the same number of inverters. With this combiner, tx at tt gave 4.061 and 4.065 GHz, 3.89 and 2.77 pJ on the two edges, and 10, 8 and 6 half-cycles at widths 10, 8 and 6.

The two edges' slot widths then still differed, by 36 ps at the gates (141.5 to 144.9 ps on the rising trigger edge, 105.0 to 110.8 ps on the falling one, tx at tt). The cause is where the first combiner inverter reads the slow tap edges: its threshold moves the crossing of a rising tap one way and of a falling tap the other. With the first inverter's wp/wn at 3.3, 4, 4.5 and 8, the rising and falling edges' slots at tt were 140 and 89 ps, 128 and 107 ps, 120 and 113 ps, and lost and 156 ps (a copy of the tx deck that saves the slot nodes, widths at VDD/2). At 4.5 the gate pulses are 119 to 135 ps at tt, the two edges' energies are 3.32 and 3.55 pJ, and every corner gives 10, 8 and 6 half-cycles (tx at tt, ss, ss_hot and ff). The steepness of this dependence is a hazard under mismatch; at ff and code 8 (τ near 97 ps) the gate pulses shrink to 47 to 62 ps in the driver.

## Slots lost at the slow corners' trimmed codes

At ss and ss_hot the trim lands on code 1 (τ near 110 ps), and there the combiner's slots collapse: at ss_hot and code 1 the first slot peaks at 0.47 V on the rising trigger edge and is 22 to 41 ps wide on the falling one, and no finger fires (tx at ss_hot with code 1, and a copy of the tx deck that saves the slots). At ss one edge still gives 0.72 pJ. The same slots are 146 ps wide at code 8 (τ 159 ps). The trim, energy, pair, band and fc_reach rows at ss and ss_hot fail on these lost pulses (sign-off run: trim error 31.9% at ss_hot, energy 1.1e-7 pJ at ss_hot; at ss the trim, with K refitted, lands on code 2 where the pulses survive, 1.37 pJ).

Cause. The combiner passes each tap through two inverters, an AOI22 and an output inverter, all with hvt pull-ups, and then the driver's six stages. At ss_hot each stage is slow enough that a pulse of about 110 ps does not swing fully, and every stage takes more off it. The logic depth was added to make the two edges' widths equal; its cost at the slow corner was not checked before the sign-off run.

Fix. The slot path was rebuilt so that edges, not pulses, pass the buffers, and the slot is formed in the last two stages before each finger (next entry).

## Slot path carrying edges

Every tap drives one reader inverter and nothing else. From the reader, an edge copy (pa_driver, the same for every tap) makes a complement copy through two inverters and a true copy through three. The slot stage next to each finger is an AOI22, s = not(a.b + a_c.b_c) over the true copies a, b and the complement copies a_c, b_c of taps 2j+1 and 2j+2, followed by the finger gate driver. Each stack has its own enable foot, a small PMOS keeper holds s high when the slot is disabled, and the pull-up is built as two mirrored halves. On a rising trigger edge both edges of a slot come through true copies, and on a falling one through complement copies, so a delay difference between the two kinds of copy only shifts that edge's whole pulse. The plan was read against the specification by a reviewer who had no part in it before it was sized (Design review, cases 24 to 28).

Sizing was done in a short deck (lead-in and six extracted blocks, readers and copies on two taps, one slot stage and a finger on a DC drain) and checked in the whole transmitter. The findings that set the present sizes:

- An svt stack at ss and code 2 gave a gate top of 0.08 V; lvt stacks pull s down inside the slot at ss_hot and 1.7 V. At a length of 0.15 um the ten lvt stacks leaked 1.0 µA at ff, 1.9 V and 85 C and the idle bench read 3.56 µW; at 0.18 um the combiner and its drivers leak 80 nA, and the stacks are widened from 35 to 45 um to keep the drive.
- The pull-up fights the stack while a slow copy edge opens the slot, so its width is a knife edge at the slow corners: with 50 um stacks, 50 um of pull-up gave gate tops of 1.71 V or more at ss, ss_hot and 1.65 V, 60 um dropped them to 1.43 V and 70 um lost the pulse. It is 35 um against 45 um stacks.
- Sharper final copy stages (30 um hvt against 28 um) shorten that fight at ss; wider ones (60 um) widened every pulse by about 40 ps.
- The reader's threshold and the copies' rise and fall delays add with opposite signs on the two trigger edges. With the first drawn delay block a 19 um reader PMOS balanced them; the block drawn with two fingers has sharper tap edges, and 13.5 um now evens the two copies' overlaps within 10 ps at tt, ss and ss_hot and 20 ps at ff (19 um left 34 ps at tt and 44 ps at ff).
- The finger gate driver has a 68 um hvt PMOS, for a gate top of at least 0.95 VDD at ss_hot and 1.7 V (1.005 VDD in the sign-off run) within the 400 µW row (80 um drew 402 µW at tt), and a 24 um NMOS against the drain's Miller kick.

The two trigger edges' pulses still differ by the delay block's own rise and fall skew, which the stage amplifies about twice: at ss_hot and code 2 the tap spacing is 123 ps on one edge and 108 ps on the other, and the gate pulses 157 and 134 ps in the short deck. The gate_width and gate_top rows and edge_ratio_db of the trim bench watch this at every corner's trimmed code.

## PA driver and fingers

The first cut's driver (a NAND and five inverters carrying the slot as a pulse) is gone with the slot path above. Its notes stand for the record: a NAND and three inverters lost the slot at ss_hot (gate peak 0.48 V in a driver bench), and five stages amplified the combiner's width asymmetry at the slow corner.

Fingers of 110 um gave 1.9 to 2.2 pJ at ss_hot once the new slot stage swung the gates fully, and the power bench at tt read 436 µW. The energy goes with about the square of the width and the PA's share of the power with the width: 80 um gave 2.19 pJ at tt, and 90 um gives 2.7 pJ at tt and 1.25 to 1.41 pJ at ss_hot and code 2 with the present slot stage. L_x of 1.5 and 1.7 nH gave 1.25 and 1.24 pJ on the weaker edge at ss_hot and code 2 (tx at ss_hot, `--at code=2 --at lx=1.5e-9,1.7e-9`, on the commit that adds this entry), and on an earlier cut of the slot stage 2.98 and 3.08 pJ at tt and code 7, so L_x stays at 1.5 nH. The drain stays within the 5 V device's ratings (own rows drain_peak and drain_gate).

## Idle power

The first transistor cut idled at 20.2 µW at ff (idle bench), ten times the limit. Cause: svt PMOS leak 12 to 16 nA/um at 1.9 V and 85 C; the chain held 190 um and the combiner 360 um of them. Fix: hvt PMOS in the stage inverters, the combiner and the receiver (1.6 pA/um in the gm/ID table). Idle at ff is now 0.79 µW. The chain's PMOS was then widened from 20 to 32 um, because the hvt device left the stage delays alternating at 108 and 135 ps.

The idle bench first read the second resting state 80 ns after the edge and found 2.45 µW. The rail's 1 nF and the bond wires were still ringing, about a decade per 20 ns. The second state is now read 460 ns after the edge.

With the new slot path the idle bench at ff read 3.56 µW, over the 2 µW row. A deck of the combiner, its drivers and the fingers in one resting state gave 1014 nA with lvt stacks of 0.15 um length, 11 nA with svt stacks and 80 nA with lvt stacks of 0.18 um, which the combiner now uses (idle at ff 1.78 µW). The two resting states differ: 0.85 µW before the trigger edge and 1.78 µW 460 ns after it. One extracted block leaks 10 nA with its tap high and 0.6 nA with it low, so the difference is not the stage's steady leakage; most of it is the bank units behind off switches, which the edge leaves at the old node voltage and which relax through the lvt switches' leakage over microseconds. The bench reads that second state as it is, so the figure is an upper bound on the steady idle.

## Time step at the start of a transient

A bank capacitor behind an off switch has no DC path, and the transient's first step failed with "timestep too small" at the board's VDD bond wire once the combiner changed. Every simulation now has rshunt of 1 Tohm, which adds about 2 nA over the whole circuit, below the idle figure's last digit. At ss the PA's first step still stalled in some band runs and in the planted fault's run at ss_hot. A pivot tolerance of 1e-15 with a relative pivot of 1e-5 cleared those, a step run at ss and 85 C then stalled again, and the KLU solver with the same pivots cleared every case tried; tx at tt gave the same figures to the fourth digit with and without KLU. The first run of the whole sign-off on a clean clone still stalled tx at ss in the same way; a minimum conductance of 1e-11 S (gmin, ten times the default) cleared it and every earlier case. It adds at most about 40 nA of junction shunt over the circuit at 1.9 V; the idle figure moved from 0.79 to 0.78 µW. The second clean run still stalled one band run at ss (band at ss, 1.7 V, −20 C, first step). That deck ran with the decap's 22 devices of 1000 um split into 44 of 500 um, but in the third clean run the split moved the stall to another band run at ss and to the tx runs of the planted fault, so it was taken back. The stall is still open: it leaves the band rows at ss without a value (listed in signoff/pending), and its cause at the first time point has not been found. These options stand in [spice] of signoff/scuwa.toml and in the command benches' decks, which also run with the same ngspice front-end settings (hsa) as the decks. Without hsa the kit's models stalled the first step of a trim run at ss.

A shunt capacitance of 0.01 fF on every node (cshunt=1e-17) ran the stalled deck at ss, −20 C and 1.7 V through, and stands in [spice] with the other options; the command benches include the same header and no longer repeat the options. A zero-volt source put in series with a block's supply, to read its current, brought the stall back at the first step (at vtrig's branch) in the power and ring decks; a 1 mohm resistor in its place does not, so block currents are read that way.

## Band budget with temperature

The trim runs at 27 C and 1.8 V, and the node then runs at any temperature from −20 to 85 C with that static code. The band's ±9.4% around the trim target is therefore shared as 4% for supply, 3% for half a code step, 1.5% for the drift of K, 0.5% for temperature and 0.4% of margin. The band bench trims at 27 C and 1.8 V and measures the trimmed code at −20 and 85 C and at the corner's own temperature, so the temperature share is measured with the supply and the step, not assumed. In the band run at tt (code 7), the centre at 1.7 V moved from 3.906 GHz at 27 C to 3.888 GHz at −20 C, 0.5%.

The first band run put the supply step in the wrong direction: the series source was written from the grid to the port, so a positive step lowered the port. The source now runs from the port to the grid, and the power and idle benches take the port current with the matching sign.

With the drawn delay block the temperature share is far larger than its 0.5%. In the sign-off run of the commit that adds this paragraph (band at tt, code 8 trimmed at 27 C and 1.8 V), the centre at 1.7 V is 3.72 to 3.75 GHz at 27 C and 3.55 to 3.58 GHz at −20 C, 4.5% lower, and the stage moves 7.5% per 100 mV. The lower edge then falls to 3.059 GHz at −20 C and 1.7 V against 3.1 GHz. The other corners keep both edges (lower edges 3.17 to 3.32 GHz, upper 4.78 to 4.91 GHz). Moving the trim target does not help at tt: its codes 7 and 8 predict 4.160 and 3.992 GHz, the band spans a ratio of 1.568 between its worst upper and lower edges against the 1.613 that 3.1 to 5.0 GHz allows, and half of the 4.2% step is more than the 2.9% left. The target stays at 4.04 GHz and the row is listed; the cause is the stage's sensitivity to supply and temperature (RC delay stage against its budgets).

## Ring at its fastest

The ring at ff and code 0 runs at 553 MHz, and the divider divides it (testmode at ff with code 0, first divided edge 1.4 ns after the mode change). At ss and code 15 it runs at 203 MHz (testmode at ss). Both lie inside the divider's 150 MHz to 1 GHz. The first testmode deck stopped at 320 ns, which held only three of the four divided periods at ss; it now runs to 420 ns. The ring search in trim and band had the same fault at ss (the first rising divided edge can come a whole divided period after the mode change) and now runs five divided periods and a margin.

The first cut's ring search recorded a failed measure as the previous code's frequency, because a failed meas keeps its vector's old value and its error reaches stderr only (Design review, case 19). The search now clears both crossings before each measure and echoes them, the bench checks them in Python and fails on any other error in stderr, and the search must end on two neighbouring codes (or an end of the range). A copy of the trim bench's ring search at tt with TEST_EN held low echoed `ring_code 8 -1 -1` and ended without a bracket; its output is kept as tests/cases/ring_dead.txt, which the search's parser must refuse.

The search measures code 8, then the code that the slope predicts, then moves by the measured slope between the last two codes until the highest code at or above the target and the lowest below it are neighbours: two or three codes in the runs at every corner. Each trial runs in pieces of one divided period from the shortest plausible period and stops once the ninth crossing of the divided output after 10 ns is in, so that it costs about what the code needs; the longest period the code can have (code 8 under 5 ns, and 7% of code 8's period more for each code above it) caps it. Crossings 1 and 9 are four divided periods apart whatever the divider's duty cycle.

The testmode bench now stops at 210 ns, which holds the ring_start row's 200 ns, and reads the ring over the two divided periods after the first edge.

## Corner crossings

Each block's shortest bench ran once outside CI at the crossings of the specification's ranges that the sign-off corners leave out, with `make crossings` (scripts/crossings.py writes a configuration with these corners and no rows, then runs `signoff sim` on delay_block, tx, testmode and idle) on the commit that adds this entry. The delay block stands for itself, tx for the combiner, edge copies, fingers and decap at code 8, testmode for the trigger's closure and the divider at code 15, and idle for leakage.

| Crossing | τ code 0 / 8 / 15 (ps) | largest step (%) | sens. (%/100 mV) | tx at code 8: fc (GHz), energy (pJ), half-cycles | ring at code 15 (MHz), first divided edge (ns) | idle (µW) |
|---|---|---|---|---|---|---|
| ss, −20 C, 1.7 V, typical passives | 101.1 / 157.7 / 219.0 | 6.3 | 10.5 | 3.14 to 3.18, 0.62, 10 / 8 / 6 | 194.8, 3.5 | 0.03 |
| ff, 85 C, 1.7 V, low passives | 82.5 / 110.2 / 142.4 | 4.9 | 4.7 | 4.41 to 4.44, 1.83, 10 / 8 / 6 | 296.6, 2.3 | 1.30 |
| ff, −20 C, 1.9 V, low passives | 70.4 / 99.4 / 132.6 | 5.7 | 7.3 | 4.85 to 4.88, 3.07, 10 / 8 / 6 | 323.5, 2.0 | 0.04 |
| ff, 85 C, 1.9 V, high passives | 85.7 / 123.0 / 170.4 | 6.1 | 4.3 | 3.99 to 4.01, 2.95, 10 / 8 / 6 | 253.2, 2.4 | 1.94 |
| ss, −20 C, 1.7 V, low passives | 95.0 / 141.3 / 189.4 | 5.6 | 10.3 | 3.52 to 3.55, 0.77, 10 / 8 / 6 | 223.7, 3.2 | 0.03 |

Every block works at every crossing: each trigger edge gives 10, 8 and 6 half-cycles, the finger gates rest below 1 µV, the ring starts within 4 ns and runs inside the divider's range, and code 0 and code 15 still bracket the delay that the trim needs (code 0 at most 101.1 ps at the slow crossings, code 15 at least 132.6 ps at the fast ones). Three figures miss a limit there. The largest step reaches 6.3% (ss, typical passives) and 6.1% (ff, high passives), and the sensitivity 10.5%, both already listed in signoff/pending as delay_step and delay_sensitivity. The energy at code 8 is under 1 pJ at the two ss crossings, where code 8 puts the centre at 3.1 to 3.6 GHz, off the match; the energy row holds at the trimmed code, which this bench does not run. Idle at ff with high passives is 1.94 µW, inside its 2 µW but with little margin, most of it the bank units relaxing after the edge (Idle power).

## Real-number model

model/scuwa_model.sv is one SystemVerilog module. Each trigger edge puts tap k at LEAD + (k - 1) τ with τ = TAU0 + TAU1 · code + KV · (VDD - 1.8), and opens finger j's gate at tap 2j+1 plus an opening delay and closes it at tap 2j+2 plus a closing delay, both by trigger edge, as a ramp of the fitted 10 to 90% edge time. A finger then draws kp (vg - vt)^α tanh(vd / vk). The match (drain capacitance, the bond wire and L_x to the board supply, the series MIM, the output pad, the output bond wire and 50 ohm) is integrated by fourth-order Runge-Kutta at 0.5 ps from each edge until it has settled again, and rests at the supply in between. In test mode TEST_OUT toggles every 16 (10 + KC) τ, which is eight ring periods.

The model bench fits the parameters at every corner from short runs at that corner. The ring search finds the trimmed code and the ring period there, which sets KC. A chain run simulates the whole top level from the trigger pin to the finger gates with the drain held at the supply, at the trimmed code and its neighbours at the corner's supply and at the trimmed code at 1.7, 1.8 and 1.9 V; τ is the slope of the ten taps, and the gate delays are the mean offsets of the five gates' crossings from those taps. A PA run sweeps one finger's gate from 0 to VDD and its drain from 0.2 to 3.0 V for the finger law, and drives the drain and the output at 4.1 GHz for the capacitances of the fingers and the MIM. The model then runs in Icarus with the same two edges 10 ns apart as one transmit run of the transistors, and the centre frequencies of both edges are compared. The bench also runs a train of 16 pulses at 2 MHz for the stretch rows.

| Corner | Trimmed code | Model fc, rising / falling (GHz) | Transistors (GHz) | model_fc | Model / transistor energy (pJ) | PSD at 2 MHz (dBm/MHz) | Side lobe (dB) |
|---|---|---|---|---|---|---|---|
| tt | 8 | 4.0018 / 4.0000 | 4.0110 / 3.9852 | 0.37% | 2.36 / 2.74 | -50.6 | 17.1 |
| ss | 2 | 4.1263 / 4.1184 | 4.1189 / 4.1024 | 0.39% | 1.69 / 2.02 | -51.2 | 18.1 |
| ss_hot | 2 | 4.1479 / 4.1607 | 4.1417 / 4.1500 | 0.26% | 1.22 / 1.25 | -52.3 | 17.9 |
| ff | 14 | 3.9995 / 3.9998 | 3.9957 / 3.9806 | 0.48% | 2.51 / 2.70 | -50.6 | 14.7 |

(The clean CI run of commit 3a6dbfc; the energies are the weaker edge's.) The side lobe ratio misses the stretch row's 16 dB at ff, where the trim lands on code 14 (signoff/pending).

The model's energy is 2 to 20% under the transistors'. It leaves out the PA's own ground bond wires, the supply's droop and the gates' overshoot above VDD (up to 1.06 VDD, trim bench), and the finger law's worst error is 5 to 6.4% of the peak current. These move the pulse's amplitude more than its spectrum, so the centre frequency agrees within 0.6%. τ is a straight line fitted over three codes about the trimmed one, so the model's ring is within a few percent of the transistors' far from that code (doc/ring_code.png: at ss, code 8 reads 260.0 MHz on the model against 239.1 MHz measured). The fits are committed as model/fit_CORNER.svh by `make fits` and used by `make spectrum`. One run of the bench takes 4.1 to 8.2 CPU minutes (clean CI run of commit 3a6dbfc), most of it the ring search.

## Frequency counter

The counter's bench found a count carried over from an earlier measurement. When a measurement timed out because the ring had stopped, the ring domain never saw that measurement's epoch, and the next start flipped the one-bit epoch back to the ring domain's own value. A ring that then started inside the window added its edges to the old count (1819 read where 1284 edges came, counter bench on the counter of commit adfc061). Fix. A new count also starts when the ring domain sees the gate rise, and the epoch is a two-bit Gray count, so a ring that misses up to three measurements still sees a new one. The self-checking bench checks 26 cases around the model's TEST_OUT (codes 0 to 15, windows of 16 to 32768 cycles, 10 and 1 MHz clocks, a stopped ring, a ring that stops inside the window or starts late, repeated measurements without reset, and overflow), every count within 2 of the model's ring frequency and within 1 of the edges that the bench counts itself. The planted window_short fault fails 19 of them with the model's present defaults (fault run of the clean CI run of commit e648bf7).

## Counter flow

benches/flow.py runs the stock OpenROAD flow on the counter for sky130hd, from read_slang synthesis through detailed routing, in the run's own folder. The flow repairs at two corners together, the ss library at -40 C and 1.6 V and the ff library at -40 C and 1.95 V. These cold views bind at both ends, because at this supply the ss cells are slower at -40 C than at 100 C, and the ff cells leave less hold slack at -40 C. The routed design is then timed with one corner loaded at a time, with its own extraction (maximum RC at the slow corner, minimum at the fast one) and a 5% early and late derate.

clk is constrained at 50 MHz, for margin over the 10 MHz tester clock, and ring_div at 62.5 MHz, the divided output of a 1 GHz ring. The two clocks are asynchronous, since every crossing passes a two-flop synchroniser or carries a count held stable under the handshake. The other ports are timed against clk with 4 ns of external delay. After routing the worst setup slack is 4.15 ns at the slow corner and 12.70 ns at the fast one, the worst hold slack 0.26 ns and 0.11 ns, and detailed routing and the antenna check end with no violation (the clean CI run of commit 3a6dbfc). The counter takes 822 cells, 184 of them taps, and 7117 um2 of cells in a 14754 um2 core. A run takes about three CPU minutes. rst_n resets the clock domain directly, so its release must come with clk, as a tester's reset does.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/bank_via.patch | a missing via on a bank switch of the drawn delay block | LVS of signoff/delay_block.toml |
| tests/faults/disable_clamp.patch | the slot stage's disable clamp driven by the enable of the wrong sense | rest_gate at every corner |
| tests/faults/mim_length.patch | the series MIM typed 1.22 um long in place of 12.2 um | energy at every corner |
| tests/faults/window_short.patch | the counter's window loaded one cycle short | counter_bench |

The MIM fault moves the model's figures as well, since the model's capacitances are fitted from the PA block: with the patch the model bench at tt (`signoff sim signoff/scuwa.toml model --corner tt` on a copy of commit 8e69ee6 with the patch applied) reads a centre frequency of 5.93 GHz and 0.035 pJ on the model, against 7.99 GHz and 0.062 pJ on the transistors (model_fc 25.7%). The model misses the transistors there, because a drain resonance near 8 GHz that the model's network leaves out takes over once the MIM no longer loads the drain.

## Bench CPU time

Time of each bench in the clean CI run of commit 3a6dbfc (`.ci/run` on a fresh clone beside a copy of the shared files, with an empty HOME, on 8 cores; one ngspice thread a run, so a run's time from its first to its last file is its CPU time), summed over its runs. The flow bench copies its design folder with the files' own times, so its time is taken from its first written file.

| Bench | Runs | CPU | Architecture's budget a run |
|---|---|---|---|
| band | 4 | 26.7 min | 10 min |
| model | 4 | 24.5 min | 9 min |
| trim | 4 | 22.1 min | 8 min |
| tune | 20 (5 samples at 4 corners) | 14.3 min | 3 min |
| testmode | 4 | 5.6 min | 2 min |
| delay_block | 4 | 3.7 min | none set |
| flow | 1 | 3.2 min | 10 min |
| tx | 4 | 3.0 min | 2 min |
| power | 1 | 1.5 min | 2 min |
| idle | 1 | 0.7 min | 1 min |
| counter | 1 | 0.1 min | 1 min |
| all benches | 48 | 105.4 min | |

The planted faults rerun their rows at every corner: disable_clamp (tx) 1.8 minutes, mim_length (trim) 12.0 minutes and window_short (counter) 0.2 minutes. signoff/delay_block.toml (DRC, LVS, extraction and the block's row) takes under a minute. The whole `.ci/run` of that clone took 130.2 CPU minutes (user and system time from `/usr/bin/time -v`, with the package installs and the tests) and 27.9 minutes of wall time, within the 200 CPU minutes that two cores allow in CI's 120 minutes. The analog benches with extraction take 77.6 CPU minutes of their 150, and the model, the counter and the flow 27.8 of their 50. The ring searches take most of trim, band and model; before their runs were cut into pieces that stop at the ninth divided crossing, a trim at tt took 8.6 minutes. With every drawn finger as its own transistor (24 a block) a ring simulation took twice the CPU of the same extraction with its fingers merged, so the block is drawn with two fingers a device (12 a block).
