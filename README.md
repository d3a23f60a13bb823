# Scuwa

Scuwa is an impulse-radio UWB transmitter IP for SKY130, made for a sensor-node chip. Every edge on its trigger pin, rising or falling, sends one pulse of at least 1 pJ centred near 4.1 GHz into a 50 ohm antenna. The edge runs down ten RC delay blocks of 122 ps each. Every tap is read once and carried as an edge, in a true and a complement copy, to five slot stages beside the power amplifier; slot j is tap 2j+1 XNOR tap 2j+2, formed in the last two stages before the gate of finger j of a 5 V NMOS amplifier. An off-chip inductor and an on-chip MIM capacitor match the common drain to 50 ohm. In test mode the chain is closed into a ring, divided by 16 and brought out on TEST_OUT, so that a tester can count it and trim the 4-bit delay code.

```
TRIG ──▶ receiver ──▶ lead-in ──▶ mux ──N0──▶ D1 ─T1─▶ D2 ─T2─▶ ··· ─T9─▶ D10 ─T10─┐
                      block        ▲                                              │
                                   └─────────── closure block ◀─── N10 ───────────┤
                                                     │ ring tap                   │
                                                     ▼                            │
                                            TSPC ÷16 ──▶ TEST_OUT                 │
  T1..T10 ──▶ readers ──▶ edge copies (true, complement) ──▶ 5 slot stages ──▶ 5 PA fingers
                                                                   │ DRAIN ── L_x ── 1.8 V (board)
                                                                   └─ C_s ── RFOUT ── 50 ohm
```

Every delay block, the lead-in and the closure get the same TUNE code; the width code enables six, eight or ten taps. The delay block is drawn (scripts/layout_delay_block.py, `make layout`), and every transmitter simulation uses its extraction (capacitance only); the other blocks are hand-written netlists with estimated wire loads.

![Layout of the delay block: inverter and switches below, stage resistor, MIM array with its dummy ring above](doc/delay_block_layout.png)

## Results

Figures from `signoff run signoff/scuwa.toml` and `signoff run signoff/delay_block.toml` in the clean CI run of commit 3a6dbfc (printed by `make test`), each at its worst corner. Every figure simulates the extracted delay block with the other blocks as netlists ("extracted chain"). Rows not yet met are listed with their figures and causes in signoff/pending. The model's rows come from the real-number model fitted at each corner, and the counter's from its Icarus benches and its routed layout. doc/datasheet.md gives every row at every corner.

| Figure | Value | Limit | Bench, worst corner |
|---|---|---|---|
| Centre frequency at the code nearest 4.1 GHz, five mismatch samples | 4.06 to 4.17 GHz | 3.9 to 4.3 GHz | tune, tt sample 2 |
| Test-mode prediction against the transmitted centre frequency | 1.53% | at most 3% | trim, ss |
| −10 dB band at the code trimmed at 27 C and 1.8 V, −20 to 85 C, 1.7 to 1.9 V and steps: lower edge | 3.059 GHz (missed) | at least 3.1 GHz | band, tt |
| the same, upper edge | 4.906 GHz | at most 5.0 GHz | band, ss |
| the same, width | 966 MHz | at least 500 MHz | band, tt |
| Pulse energy at the trimmed code | 1.25 pJ | at least 1 pJ | trim, ss_hot |
| Pulse pair against isolated pulses | 0.52 dB | at most 1 dB | trim, ss_hot |
| Average power at 10 MHz, code 15 | 393 µW | at most 400 µW | power, tt |
| Idle power | 1.78 µW | at most 2 µW | idle, ff |
| Centre frequency, code 8, rising / falling edge | 4.011 / 3.985 GHz | 3.9 to 4.3 GHz | tx, tt |
| Pulse energy, code 8, rising / falling edge | 2.76 / 2.74 pJ | at least 1 pJ | tx, tt |
| Drive half-cycles at widths 10, 8, 6 | 10, 8, 6 | 10, 8, 6 (own rows) | tx, every corner |
| Finger gate at rest | 12 nV | at most 0.1 V (own row) | tx, ff |
| VDD droop at the port during a pulse | 15.6 mV | at most 20 mV (own row) | tx, ff |
| Drain peak, largest drain-to-gate | 3.03 V, 3.31 V | 10.5 V, 5 V (own rows) | tx, ff |
| First divided edge in test mode, code 15 | 3.85 ns | at most 200 ns | testmode, ss |
| Narrowest finger gate pulse over the slot pitch, trimmed code | 1.08 τ | at least 0.8 τ (own row) | trim, ff |
| Lowest finger gate top, trimmed code | 1.005 VDD | at least 0.95 VDD (own row) | trim, ss_hot |
| Port movement in the band bench's 0.5 ns step | 102.3 mV | at least 100 mV (own row) | band, ff |
| Stage delay at code 8 | 123.2 ps | 115.9 to 128.1 ps (own row) | delay_block, tt |
| Stage delay at code 8, block alone | 123.4 ps | 115.9 to 128.1 ps | delay_block configuration, tt |
| Stage delay at code 0, slow corners | 109.0 ps | at most 120.5 ps (own row) | delay_block, ss_hot |
| Stage delay at code 15, fast corner | 130.1 ps | at least 128.2 ps (own row) | delay_block, ff |
| Largest step of codes 0 to 4 and 8 to 9 | 7.0% (missed) | at most 6% (own row) | delay_block, ss |
| Supply sensitivity of the stage, worst code | 10.7% per 100 mV (missed) | at most 4% (own row) | delay_block, ss |
| Model against the transistors, centre frequency at the trimmed code | 0.48% | at most 3% | model, ff |
| Main-to-side-lobe ratio, model (stretch) | 14.7 dB (missed) | at least 16 dB | model, ff |
| Peak PSD at 2 MHz pulse rate, model (stretch) | −50.6 dBm/MHz | at most −41.3 dBm/MHz | model, tt |
| Counter's self-checking bench around the model, failed checks | 0 | 0 | counter |
| Counter outputs unknown after reset, Icarus | 0 | 0 | counter |
| Counter's worst setup / hold slack, routed, slow and fast corners with 5% derate | 4.15 / 0.11 ns | at least 0 | flow |
| Counter's routing and antenna violations | 0 | 0 | flow |

The drawn delay block is 26.40 × 72.95 µm, with zero DRC errors in KLayout and Magic and an LVS match in netgen (signoff/delay_block.toml).

![Pulse at the antenna and its energy spectral density at tt, code 8, both trigger edges](doc/pulse_tt.png)

The band's lower edge misses at tt at −20 C and 1.7 V: the stage's supply sensitivity and its drift from the 27 C trim to −20 C take more than the band budget's shares. The design notes give the causes and the attempts.

## Use

On a fresh clone, these two commands set up what they need (a Python virtual environment with the packages in requirements.txt) and run:

    make tx CORNER=tt CODE=8 WIDTH=10
    make test

`make tx` simulates the whole transmitter from the trigger pin to 50 ohm for both trigger edges and prints the centre frequency, the −10 dB band and the energy of the chosen width. `make test` runs the measurement tests, builds the delay block's GDS, then runs `signoff run` on signoff/scuwa.toml (every row and corner) and on signoff/delay_block.toml (DRC, LVS, extraction and the block's row), and prints signoff/pending. CI runs `make test` through .ci/run.

| Target | Does |
|---|---|
| `make tx CORNER= CODE= WIDTH=` | whole transmitter, centre frequency, band and energy (defaults tt, 8, 10) |
| `make testmode CORNER= CODE=` | ring closed and divided, first divided edge and ring frequency |
| `make trim CORNER=` | production trim on the transistor ring: chosen code and its predicted centre frequency |
| `make trim COUNTS=file` | the same choice from tester counts (lines `code count`, with `window_cycles = N` and `f_clk_hz = X`) |
| `make tables` | gm/ID and stage-delay tables in tables/ from kit sweeps |
| `make fit-k` | refits the ratio K of centre to ring frequency at tt into tables/k_ratio.txt |
| `make sweep` | delay_block at every corner and the ring at codes 0 and 15 at ss and ff, for the design notes |
| `make crossings` | each block's shortest bench at the corner crossings that the sign-off corners leave out, for the design notes |
| `make layout` | build/layout/delay_block.gds from scripts/layout_delay_block.py |
| `make plot` | doc/pulse_tt.png from the last sign-off run's tx at tt |
| `make spectrum PRR=2e6 [CORNER= PULSES= CODE=]` | the model on a long pulse train: spectrum in dBm/MHz with the mask, and the main-to-side-lobe ratio, in build/spectrum |
| `make fits` | copies the model bench's fits of the last sign-off run into model/fit_CORNER.svh |
| `make datasheet NAME=` | the datasheet's tables and plots from the last sign-off run and `make spectrum`, titled with the run's name |
| `make test` | pytest, then the whole sign-off |
| `make signoff` | the whole sign-off alone |

## Trim

The tester sets TEST_EN with TX_EN low, counts TEST_OUT over a window of its clock at a few codes, and predicts the centre frequency as K times the ring frequency. K is fitted at tt by `make fit-k` and kept in tables/k_ratio.txt (11.8). The code whose prediction is nearest 4.04 GHz is chosen; 4.04 GHz is the middle of the range that both band edges allow and is kept as the one committed parameter in scuwa/trim.py. A count file with fewer than 300 counts at any code is refused, with the count, the code and the window named and a longer window asked for: one count is then at most 0.33% of the ring frequency, a ninth of the 3% trim budget.

## Ports

| Port | Kind | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, shared with the node's logic; everything but the PA |
| VSS_PA | ground | PA sources, on their own bond wires |
| TRIG | input | each edge sends one pulse; edges at least 10 ns apart |
| TUNE[3:0] | static input | delay code of every block, 8 nominal |
| WIDTH[1:0] | static input | taps combined: 00 six, 01 eight, 10 and 11 ten |
| TX_EN | static input | enables the slots; rises at least 20 ns after a change of TEST_EN, WIDTH or TUNE |
| TEST_EN | static input | closes the ring, starts the divider, holds the slots off |
| TEST_OUT | output | ring frequency divided by 16 |
| DRAIN | RF | PA drain, to the off-chip inductor whose far end is at the board's 1.8 V |
| RFOUT | RF | series MIM output, to the 50 ohm antenna |

## Frequency counter

rtl/freq_counter.sv counts TEST_OUT for the tester. It counts TEST_OUT's rising edges in TEST_OUT's own domain while a gate, opened for 2^(W+4) cycles of the tester clock and brought over by a two-flop synchroniser, is high, and returns the count under a toggle handshake tagged with a two-bit epoch.

| Port | Direction | Function |
|---|---|---|
| clk | input | tester clock; everything but the count runs on it |
| rst_n | input | asynchronous reset, active low; count, done and overflow are 0 in reset |
| start | input | taken at a rising edge of clk while no measurement runs; opens the gate, clears done, count and overflow |
| window[3:0] | input | W: the gate is open for 2^(W+4) clk cycles, 16 to 524288; hold it from start to done |
| ring_div | input | TEST_OUT |
| count[19:0] | output | TEST_OUT rising edges in the window, valid while done is high |
| done | output | high from the end of a measurement to the next start |
| overflow | output | the count saturated at 2^20 − 1, valid while done is high |

The count is the number of TEST_OUT rising edges within the window's 2^(W+4) cycles, within one count for the synchronisers. done rises about three TEST_OUT periods and three clk cycles after the window closes. More than 2^20 − 1 edges hold the count at 1048575 with overflow high. When TEST_OUT does not toggle, or stops inside the window, no count comes back; 2^(W+1) + 16 cycles after the window closes the counter times out and raises done with count 0 and overflow low, and the next start measures without a reset. A ring that starts inside the window gives the edges after its start.

The tester holds TEST_EN high with TX_EN low, and at each code sets TUNE, waits a few TEST_OUT periods, pulses start and reads count when done is high. The ring frequency is count · 16 · f_clk / 2^(W+4). The counts go into a file of `code count` lines with `window_cycles = 2^(W+4)` and `f_clk_hz = ` the clock, and `make trim COUNTS=file` chooses the code (see tests/cases/counts.txt). Every code needs at least 300 counts (see Trim): at 10 MHz a TEST_OUT near 20 MHz gives about two counts a cycle, so W = 4 (256 cycles, about 500 counts) is the shortest window that clears 300 with margin; the bench's count file uses W = 6 (1024 cycles, about 2000 counts).

benches/counter.py (the sign-off bench counter) runs two Icarus benches in the run's folder: benches/counter_tb.sv, the counter on the real-number model's TEST_OUT, which checks every count against the model's ring frequency and against the edges that it sees in the window, and the stopped ring, a ring that starts late, repeated measurements after a timeout and after a count, a 1 MHz clock and overflow (counter.failures); and benches/counter_reset_tb.sv, which counts outputs that are X or Z after the reset is applied (counter.unknown_outputs). It writes the counts that it measured at codes 6 to 10 as a count file and prints the code that scripts/trim_counts.py chooses from it. tests/faults/window_short.patch, a window one cycle short, must fail counter_bench.

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one subcircuit a file: delay_block, delay_chain, combiner, trigger, pa_driver, pa, divider, decap and the top level scuwa_tx |
| benches/ | board model and the benches: decks with post scripts, the command benches tune, trim, band and model, the counter's command bench with its two Icarus benches, and the counter's flow bench |
| model/ | the real-number SystemVerilog model, its bench top and its committed fits, one a corner (generated by benches/model.py) |
| rtl/ | the frequency counter |
| flow/ | the counter's configuration and constraints for the stock OpenROAD flow |
| scuwa/ | measurement package (energy, spectrum, band, half-cycles, finger gate pulses, ring frequency and ring search output, trim, the model's fits, the train spectrum) |
| scripts/ | table generator, K fit, the delay block's gdstk layout and its plot, the corner crossings, small front ends of the Make targets |
| tables/ | generated gm/ID, stage-delay and K tables, each naming its generator |
| tests/ | pytest tests, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | sign-off configurations (the transmitter, and the drawn delay block), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and the plots |

## Tools

ngspice 45, Icarus Verilog 13 (iverilog -g2012, for the model and the counter's benches), OpenROAD with the stock flow in $FLOW_HOME and Yosys with its built-in read_slang (for the counter's flow), Python 3 with numpy, scipy, matplotlib, pytest and gdstk (installed by the Makefile into .venv), GNU make, KLayout (for the layout plot), and signoff, the sign-off command installed on the machine, which runs Magic, netgen and KLayout for the drawn block's DRC, LVS and extraction. signoff is the project's sign-off: it judges every row of every configuration in signoff/ at every corner, and its last line is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is listed in signoff/pending.
