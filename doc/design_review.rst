Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and the locked limits. They worked failing cases by hand and with small numerical models, without simulating a circuit. A second reading of the plan added four cases, and the first transistor cut added one change to the combiner. Each case below held for the plan; the last column names the run or row that covers its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Two equal half-stages per block pay a fanout-of-one gate delay each, so the resistor's share of the delay stays small and the supply sensitivity at ss and −20 C stays near 7 to 9% per 100 mV.
     - serious
     - One inverting RC stage per block, taps at the inverter outputs, slots combined from alternating taps.
     - delay_block bench (own rows delay_sensitivity, delay_step, delay_fastest_code, delay_slowest_code) and the band rows. The sensitivity still misses; see the design notes.
   * - 2
     - At ss, −20 C and 1.9 V, half a code step, the drift of the prediction and the supply push the band's upper edge past 5.0 GHz.
     - serious
     - Trim target 4.04 GHz, the middle of what both band edges allow, kept as one committed parameter; the ±9.4% is shared between supply, half a step, the drift of K, and margin.
     - band_low, band_high and band_width at every corner.
   * - 3
     - The ring's closure path is mostly gate delay that tracks τ poorly, so the prediction drifts by 2 to 3.2% between corners.
     - serious
     - Lead-in and closure are copies of the delay block at the same code, with the same tap load; only the mux is not copied.
     - trim_match at every corner; the trim bench prints the fitted ratio (k_fit) at each corner.
   * - 4
     - Fingers sized for 1.5 pJ at tt give about 0.6 pJ at ss_hot, where their current falls by a third.
     - serious
     - Fingers sized for 1.2 pJ at ss_hot, about 3 pJ at tt.
     - energy at every corner; function_energy at tt.
   * - 5
     - The drain swings about 1 V around the supply, beyond a thin-oxide device's rating, and the simulator does not flag it.
     - serious
     - Fingers are the kit's 5 V NMOS driven at 1.8 V.
     - tx bench, own rows drain_peak and drain_gate.
   * - 6
     - A slot disable built as NOR(slot, disable) and the inversions of the enabled path holds a disabled finger's gate high, so two fingers sit on at six taps.
     - serious
     - The driver's first stage is a NAND of the slot and an active-high enable, followed by an odd number of inverters.
     - tx bench at widths 6, 8 and 10 (own rows width_six, width_eight, rest_gate); the planted fault nor_enable is caught by rest_gate.
   * - 7
     - 200 pF of decap holds a third of one pulse's charge, and a bench that feeds VDD through 0.5 ohm from an ideal source cannot show the droop.
     - moderate
     - At least 560 pF of decap; the board brings VDD and VSS through bond wires onto a 1 nF rail and 0.5 ohm of grid.
     - tx bench, own row pulse_droop.
   * - 8
     - The resistor's corners spread the stage so far that four bits do not span every corner.
     - moderate
     - res_high_po; code 0 must reach 4.15 GHz at the slowest corner and code 15 at most 3.90 GHz at the fastest, with steps of at most 6%.
     - fc_reach under mismatch; delay_block rows delay_fastest_code and delay_slowest_code; make sweep.
   * - 9
     - A drive half-cycle had no definition, and at RFOUT the network rings, so the count depends on a threshold.
     - moderate
     - A half-cycle is a pulse above VDD/2 on a finger's gate, two to a pulse, counted for each trigger edge.
     - function_corners at every corner, both edges.
   * - 10
     - At ff and code 0 the ring runs above the divider's planned 800 MHz.
     - moderate
     - The divider toggles from 150 MHz to 1 GHz at every corner.
     - make testmode CORNER=ff CODE=0; ring_start at code 15.
   * - 11
     - The supply step sits between a 1 nF rail and the IP's own 560 pF, so the port moves only about 64 mV, and 42 mV by the end of the 0.5 ns ramp.
     - serious
     - The band bench drives the step source to 1.9 times the step, so that the port itself moves by the step, and measures the port's movement.
     - Own row band_port_step (at least 100 mV).
   * - 12
     - The band was searched again at each corner's temperature, while a tester trims once at 27 C and the node then runs from −20 to 85 C.
     - serious
     - The band bench trims at 27 C and 1.8 V and then measures that code at −20 and 85 C as well as at the corner's own temperature. Temperature drift takes a share of the band budget.
     - band_low, band_high and band_width.
   * - 13
     - Energy was judged on one trigger edge, although the other edge launches half the pulses with its own slot widths.
     - serious
     - The trim bench simulates an isolated pulse from each edge and reports the worse energy, and compares each pulse of the pair with both isolated pulses. tune and band report the worse edge.
     - energy, pulse_pair, fc_reach, band rows; tx prints both edges.
   * - 14
     - The frequency counter hangs until reset when TEST_OUT does not toggle in its window, so a dead ring is never rejected.
     - serious
     - A timeout in the clock domain after the window closes asserts done with a count of zero and re-arms the handshake.
     - The counter is not built yet; the rule is part of its description and the case is in signoff/pending.
   * - 15
     - A transmission-gate XNOR fed by the RC-shaped taps and a one-inverter complement let both gates conduct, and the slot of one trigger edge never reached the driver's threshold.
     - serious
     - The combiner reads each tap through two balanced inverters and forms each slot as an AOI22 and an inverter, so that both edges of a slot cross the same stack.
     - tx bench, both edges (function_energy, function_corners).
