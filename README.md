# Scuwa

Scuwa is an impulse-radio UWB transmitter IP for SKY130, made for a sensor-node chip. Every edge on its trigger pin, rising or falling, sends one pulse of at least 1 pJ centred near 4.1 GHz into a 50 ohm antenna. The edge runs down ten RC delay blocks of 122 ps each; the alternating taps are combined into five half-cycle slots, each of which drives one finger of a 5 V NMOS power amplifier. An off-chip inductor and an on-chip MIM capacitor match the common drain to 50 ohm. In test mode the chain is closed into a ring, divided by 16 and brought out on TEST_OUT, so that a tester can count it and trim the 4-bit delay code.

```
TRIG ──▶ receiver ──▶ lead-in ──▶ mux ──N0──▶ D1 ─T1─▶ D2 ─T2─▶ ··· ─T9─▶ D10 ─T10─┐
                      block        ▲                                              │
                                   └─────────── closure block ◀─── N10 ───────────┤
                                                     │ ring tap                   │
                                                     ▼                            │
                                            TSPC ÷16 ──▶ TEST_OUT                 │
         T1..T10 ──▶ combiner (5 XNOR slots) ──▶ 5 PA drivers ──▶ 5 PA fingers ───┘
                                                                   │ DRAIN ── L_x ── 1.8 V (board)
                                                                   └─ C_s ── RFOUT ── 50 ohm
```

Every delay block, the lead-in and the closure get the same TUNE code; the width code enables six, eight or ten taps.

## Results

Figures from the schematic with estimated wire loads, taken from the `signoff run signoff/scuwa.toml` of this commit (printed by `make test`). None comes from an extracted layout or from the model yet. Rows not yet met are listed with their figures in signoff/pending.

| Figure | Value | Limit | Bench, corner |
|---|---|---|---|
| Centre frequency, code 8, rising / falling edge | 4.029 / 4.032 GHz | 3.9 to 4.3 GHz | tx, tt |
| −10 dB band, code 8 | 3.50 to 4.56 GHz | | tx, tt |
| Pulse energy, code 8, rising / falling edge | 3.32 / 3.55 pJ | at least 1 pJ | tx, tt |
| Drive half-cycles at widths 10, 8, 6 | 10, 8, 6 | 10 at width 10 | tx, every corner |
| Finger gate at rest | 12 nV or less | at most 0.1 V (own row) | tx, every corner |
| VDD droop at the port during a pulse | 8.7 mV | at most 20 mV (own row) | tx, worst corner tt |
| Drain peak, largest drain-to-gate | 3.01 V, 3.25 V | 10.5 V, 5 V (own rows) | tx, worst corner tt |
| Average power at 10 MHz, code 15 | 281 µW | at most 400 µW | power, tt |
| Idle power | 0.79 µW | at most 2 µW | idle, ff |
| First divided edge in test mode, code 15 | 3.4 ns | at most 200 ns | testmode, worst corner ss |
| Ring frequency in test mode, code 15 | 282 MHz | | testmode, tt |
| Trimmed code, prediction, transmitted fc | 8, 4.033 GHz, 4.032 / 4.033 GHz | within 3% | trim, tt |
| Pulse pair against isolated pulses | 0.29 dB | at most 1 dB | trim, tt |
| −10 dB band at the code trimmed at 1.8 V, −20 to 85 C, 1.7 to 1.9 V and steps | 3.27 to 4.90 GHz | 3.1 to 5.0 GHz | band, tt |
| Stage delay at code 8 | 121.3 ps | 122 ps | delay_block, tt |
| Supply sensitivity of the stage, worst code | 7.3% per 100 mV | at most 4% (own row) | delay_block, tt |

![Pulse at the antenna and its energy spectral density at tt, both trigger edges](doc/pulse_tt.png)

At ss_hot the pulses are lost at the trimmed code, so trim, energy, band and fc_reach fail there (band at ss too, where the code trimmed at 27 C loses a pulse at 85 C); at every corner the stage's supply sensitivity is above 4% per 100 mV. The design notes give the causes and the next steps.

## Use

On a fresh clone, these two commands set up what they need (a Python virtual environment with the packages in requirements.txt) and run:

    make tx CORNER=tt CODE=8 WIDTH=10
    make test

`make tx` simulates the whole transmitter from the trigger pin to 50 ohm for both trigger edges and prints the centre frequency, the −10 dB band and the energy of the chosen width. `make test` runs the measurement tests, then `signoff run signoff/scuwa.toml` on every row and corner, and prints signoff/pending. CI runs `make test` through .ci/run.

| Target | Does |
|---|---|
| `make tx CORNER= CODE= WIDTH=` | whole transmitter, centre frequency, band and energy (defaults tt, 8, 10) |
| `make testmode CORNER= CODE=` | ring closed and divided, first divided edge and ring frequency |
| `make trim CORNER=` | production trim on the transistor ring: chosen code and its predicted centre frequency |
| `make trim COUNTS=file` | the same choice from tester counts (lines `code count`, with `window_cycles = N` and `f_clk_hz = X`) |
| `make tables` | gm/ID and stage-delay tables in tables/ from kit sweeps |
| `make fit-k` | refits the ratio K of centre to ring frequency at tt into tables/k_ratio.txt |
| `make sweep` | delay_block at every corner and the ring at codes 0 and 15 at ss and ff, for the design notes |
| `make plot` | doc/pulse_tt.png from the last sign-off run's tx at tt |
| `make test` | pytest, then the whole sign-off |
| `make signoff` | the whole sign-off alone |

## Trim

The tester sets TEST_EN with TX_EN low, counts TEST_OUT over a window of its clock at a few codes, and predicts the centre frequency as K times the ring frequency. K is fitted at tt by `make fit-k` and kept in tables/k_ratio.txt. The code whose prediction is nearest 4.04 GHz is chosen; 4.04 GHz is the middle of the range that both band edges allow and is kept as the one committed parameter in scuwa/trim.py.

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

The counter is not built yet. It counts TEST_OUT edges in TEST_OUT's own domain while a gate, opened for 2^(W+4) cycles of the tester clock and brought over by a two-flop synchroniser, is high, and returns the count under a toggle handshake (ports clk, rst_n, start, window[3:0], ring_div, count[19:0], done, overflow). When TEST_OUT does not toggle, the gate and the handshake never move in the TEST_OUT domain, so the counter must also time out in the clock domain a fixed number of cycles after the window closes, assert done with a count of zero, and re-arm the handshake, so that a dead ring is reported and the next measurement runs without a reset.

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one subcircuit a file: delay_block, delay_chain, combiner, trigger, pa_driver, pa, divider, decap and the top level scuwa_tx |
| benches/ | board model and the benches: decks with post scripts, and the command benches tune, trim and band |
| scuwa/ | measurement package (energy, spectrum, band, half-cycles, ring frequency, trim) |
| scripts/ | table generator, K fit, small front ends of the Make targets |
| tables/ | generated gm/ID, stage-delay and K tables, each naming its generator |
| tests/ | pytest tests, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |

## Tools

ngspice 45, Python 3 with numpy, scipy and pytest (installed by the Makefile into .venv), GNU make, and signoff, the sign-off command installed on the machine. signoff is the project's sign-off: it judges every row of signoff/scuwa.toml at every corner, and its last line is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is listed in signoff/pending.
