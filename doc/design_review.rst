Design review
=============

The plan was reviewed before any circuit was built, again later from the plan and the specification alone, a third time on the first complete circuit and the revised plan for the folded first stage, a fourth time on the plan for the quieter first stage, the bias copies and the power-down mode, a fifth time on the circuit of commit af77143, and a sixth time on the plan for the Verilog-A view and the xschem symbols. Each finding below names its failing case, the fix taken, and the bench or run that now covers it. Figures are from ``signoff run signoff/chatrim.toml`` with the core extracted from its layout, at the corners named, unless a cell says otherwise. Rows that are not met stand on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A search that keeps a bit while det keeps its sign truncates, leaving up to one LSB of residue, so about one part in five misses 0.6 mV at tt.
     - high
     - A half-LSB source in chatrim_trimdac (xpuh) joins the signed bus only in mission mode, so the fused code rounds.
     - trim bench, offset_trimmed, 20 samples at tt: -0.30 to 0.29 mV. The logic bench (trim_logic, row logic_bench) sweeps the offset over 31.5 LSB either way in tenths of an LSB and 1 nV either side of every code boundary, and checks the code and the mission residue within half an LSB: 0 failures in 58,402 checks.
   * - R2
     - An offset referred to out = 0 V carries a Vth/A0 detector term of about 0.19 mV.
     - high
     - The offset is v(inp) - v(inm) at the amplifier's own pins in closed loop with inp at 0.125 V, so out sits near 0.5 V. The first detector inverter switches at 0.50 V at tt.
     - pretrim and trim benches read the offset at the pins. pretrim prints detector_threshold at every corner (0.49 to 0.51 V over the tt samples).
   * - R3
     - At a 100 kHz clock a decision after a rail leaves 0.12 to 0.17 mV unresolved.
     - high
     - The trim clock is 50 kHz, 20 us a decision.
     - trim and function benches run the logic at 50 kHz.
   * - R4
     - A sign read before the opened loop has moved is wrong when start arrives just before an edge.
     - high
     - start is registered, that edge raises trim_en, and the sign is read one full clock later (rtl/chatrim_trim.sv).
     - trim and function benches raise start 0.2 us before the edge at 11 us. The logic bench holds det at its closed-loop value, of the wrong sign, until 1 us before the sign is read: 0 failures. The planted fault det_registered (det registered before the search uses it) gives 15,450 failures.
   * - R5
     - A long second-stage device at the load's density puts C1 at 1 to 3 pF and the UGF near 41 to 45 MHz at ss_hot.
     - high
     - The equal-density rule is dropped. With the folded first stage the second-stage device is 30 um by 0.13 um, and the first circuit's long device (150 um by 1.25 um) is gone (L1).
     - openloop bench at every corner: ugf 66.4 MHz at ss_hot, 67.2 MHz at fs_hot. It prints n1, and the project rows pair_margin, fold_margin and fold_top_margin hold the headroom around it.
   * - R6
     - With only the load cascoded, a 0.5 um pair and a 20 dB second stage give 52 to 57 dB.
     - high
     - The first circuit lengthened the pair to 3 um. The folded first stage now takes its gain from the cascoded resistance at n1 (L1), and the pair is 120 um by 1 um.
     - openloop (dc_gain) and loop (phase_margin) at every corner: 62.4 dB at ff_hot and 72.0 deg at ff_cold, both met.
   * - R7
     - gm/ID rises in the cold while the DAC current does not, so a 16 mV range falls to about 12 mV.
     - medium
     - Full scale is set to about 20 mV at tt (DAC reference 5.4 uA), recomputed for the folded stage's gm1 (F3).
     - pretrim at four corners with 20 samples: smallest range 13.5 mV at ss_cold, trim_range_sigmas at most 0.082.
   * - R8
     - The tap and inm sit inside chatrim, so no deck can open the loop.
     - medium
     - chatrim_amp brings out tap and fb, and chatrim ties them.
     - openloop and loop benches on chatrim_amp at every corner.
   * - R9
     - Faults rerun their rows at every corner, and a 200 us transient with the default step takes minutes.
     - medium
     - The trim and function transients set a 20 ns largest step, and the planted fault aims at function.
     - the CI log's time for each configuration.
   * - R10
     - The noise budget left out the mirror.
     - low
     - The sum and its cost are stated in the plan.
     - noise bench, stretch row: 17.5 nV/rtHz at tt, with the fold sources and the bottom mirror added to the pair.
   * - R11
     - A cascoded second-stage load has 0.28 V for two devices at out 0.8 V and 1.08 V.
     - medium
     - The load is one 288 um by 1 um device.
     - function bench at every corner (inp 0.2 V). The project row load_margin holds vdd less out less 0.21 V at out 0.8 V: at least 0.071 V at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A tester that holds start high after the search could restart it while the fuses are blown, and one that pulses start could drop trim_en in mid-search.
     - high
     - trim_en, code and code_out hold after the sixth decision while start stays high, a new search needs start seen low first, and a start dropped in mid-search does not abort it.
     - trim and function benches hold start three clocks past done. The logic bench holds start 16 clocks past done while the fuses are blown one a clock, pulses start for exactly one clock, and resets in the middle of a search: 0 failures. The reset test (trim_reset, row logic_reset) finds no unknown output.
   * - S2
     - The gain is needed across the output range, but a single operating point reads it only at out = 0.5 V.
     - high
     - openloop and loop run at inp 0.05, 0.125 and 0.2 V in one deck and report the worst gain, unity-gain frequency and phase margin.
     - openloop and loop at every corner. The case holds on the folded stage too: the lowest gain is at out 0.2 V (65.4 dB at tt against 68.9 dB at out 0.5 V).
   * - S3
     - With the NMOS slow and the PMOS fast, the n1 window closes at inp 0.05 V and the pair leaves saturation.
     - high
     - The configuration adds sf and fs corners at 1.08 V, -40 and 85 C, so every all-corner row runs there too.
     - pair_margin row: 0.089 V at sf_cold, the lowest corner. The folded stage met dc_gain there (63.0 dB at sf_hot).

Review of the first circuit and of the folded stage
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The first stage's gain rested on the pair's own output resistance, and the long second-stage device that bought the rest loaded n1: dc_gain 55.3 dB at sf_hot and phase_margin 55.2 deg at ff_cold.
     - high
     - The pair is folded into a cascoded NMOS mirror, and the second-stage device is 30 um by 0.13 um.
     - openloop and loop at nine corners and three inputs: dc_gain at least 62.4 dB (ff_hot), phase_margin at least 72.0 deg (ff_cold).
   * - L2
     - The divider's 15.5 ns pole, not the amplifier, set the settling: 101 ns at tt and 134 ns at ss_hot.
     - high
     - Eight 2 kOhm units (R1 12 kOhm), Cf 0.34 pF set for a flat tap/out ratio, R1 Cf 4 ns. The load reference current was tripled to remove a 25 ns tail from the load gate (design notes, Load gate kicked by the output step).
     - step at every corner: at most 57.9 ns (ss_hot). The design note Step at the worst corner shows a single 7.9 ns exponential, the loop's own crossover.
   * - L3
     - pair_margin and load_margin read device operating points, which the extracted core renames.
     - medium
     - Each headroom row is now a voltage between nets labelled in the core's top cell (tail, n1, cxb, out, vdd) less the largest saturation voltage of its devices over the corners.
     - openloop on the extracted core: pair_margin, fold_margin, fold_top_margin and load_margin, all at least 0.057 V.
   * - L4
     - The crossings of the ranges had not been run.
     - medium
     - ``make crossings`` runs six benches at ss 1.32 V -40 C, ff 1.08 V 85 C, ss with bcs passives and ff with wcs passives. ff at 1.08 V and 85 C missed fold_margin (0.042 V) and is now the corner ff_hot, after the bottom pair and the fold cascodes were widened.
     - doc/crossings.rst; the corner ff_hot of signoff/chatrim.toml.
   * - L5
     - The output error over mismatch, with the divider's own mismatch outside the trim loop, is never measured.
     - medium
     - The model adds the divider's ratio mismatch (0.18 % sigma from the kit's rppd coefficients) and the loop-gain error (0.22 % at tt) to the trimmed offset of every part of its draw.
     - model bench at every corner: 99th percentile of the worst output error 4.1 mV at tt, at most 4.2 mV; ``make trim-lot`` on 20 samples at tt with the divider sampled: every part passes, largest error 4.18 mV (datasheet, Output error over mismatch).
   * - L6
     - A part trimmed at 27 C drifts: -0.54 mV at 85 C with no mismatch in the first circuit.
     - medium
     - The cascode mirror keeps cxa equal to cxb, and the systematic offset is now 0.19, 0.11 and -0.01 mV at -40, 27 and 85 C. The half LSB still grows with temperature because gm1 falls while the DAC current does not.
     - design note Systematic offset over temperature (-0.08, -0.21 and -0.38 mV at the pins with the 27 C code); ``make trim-drift`` on 10 samples trimmed at 27 C: largest excursion 0.34 mV from -40 to 85 C, every part within 0.41 mV (datasheet, Offset drift).
   * - F1
     - The bottom NMOS pair at gm/ID 10 has no saturation margin with cx near 0.2 V.
     - high
     - The bottom pair is 240 um by 2 um at gm/ID near 16. With the cascode mirror its drain sits at its own gate voltage, at least 0.036 V above the model's saturation voltage (ff_hot, the lowest of the nine corners on the schematic), and the cascodes hold cxb equal to cxa.
     - openloop dc_gain at every corner; the operating points in the design notes.
   * - F2
     - At the fast hot corners n1 falls toward the n1-side cascode's knee.
     - high
     - The second-stage device is 0.13 um long, where the kit's threshold peaks, and the cascodes are 200 um wide. The project row fold_margin holds n1 above cxb plus the cascode's knee, and fold_top_margin holds it under the fold ceiling.
     - fold_margin: 0.057 V at ff_hot and 0.069 V at fs_hot; fold_top_margin: 0.079 V at ss_cold.
   * - F3
     - A 9 uA full scale gives 13.8 mV at tt and 10.6 mV at ss_cold.
     - medium
     - The DAC reference is 5.4 uA for the folded stage's gm1 of about 720 uS.
     - pretrim: trim_range_pos 13.6 mV and trim_range_neg -13.5 mV at ss_cold.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Correcting the bias copies lowers n1 under the cascode floor at ff_hot and fs_hot with inp 0.2 V.
     - high
     - The load carries 300 uA from cascoded copies and the driver is 20 um wide, 10 uA/um at out 0.8 V. The bottom mirror is 520 um wide so that cxb sits lower, and the headroom rows subtract the knees measured on the new devices.
     - openloop at every corner: fold_margin 0.074 V at ff_hot, fold_top_margin 0.059 V at ss_cold, dc_gain 63.7 dB at ff_hot (design notes, The n1 window and the load current).
   * - P2
     - Neither a cascode on each copy nor a PMOS diode on each copy's drain fits at 1.08 V.
     - high
     - A low-voltage cascoded reference: a resistor lifts the shared cascode line above the bottom gate line, and every copy is built of 5 um fingers of the reference with a cascode finger each. The vbpc and vbpfc copies stay plain.
     - bias bench at every corner: bias_lines 1.31 % at ff_hot, the worst line (design notes, Cascoded bias reference).
   * - P3
     - Mirror and fold gm/ID held by the headroom leave the noise near 12.2 nV/rtHz at tt.
     - high
     - A 480 um by 1 um pair at a 240 uA tail, fold sources at 150 uA, 1 kOhm divider units, Cc 4.1 pF and Cf 1.0 pF. Three recorded attempts, the third adopted.
     - noise bench at every corner with its breakdown by device group: 9.83 nV/rtHz at tt, 11.39 nV/rtHz at ss_hot (design notes, Quieter first stage).
   * - P4
     - Full scale at 18 mV x gm1 leaves too little range in the cold.
     - medium
     - The DAC reference is 10 uA into sixteen atoms (0.63 uA an atom, three times the old 0.27 uA at a gm1 three times as large), and the steering switches grow with their weight.
     - pretrim with 20 samples: trim_range_pos 14.9 mV and trim_range_neg -14.9 mV at ss_cold (design notes, Trim DAC steering switches).
   * - P5
     - Power-down leaks through the NMOS copies at ff and 85 C.
     - high
     - pd cuts the reference at its pin, pulls ncas, ngate and n1 to vss and every PMOS line to vdd, holds out at vss through a 3 kOhm switch and parks det low. Each copy's cascode is off in power-down.
     - pd_current at every corner (0.37 uA at ff_hot) and at ff, 85 C and 1.32 V in ``make crossings``; wake at every corner (0.64 us at ss_hot); the mode-change bench at tt; the planted fault ``tests/faults/pd_gate_line_left_out.patch``, which no longer reaches the drawn bias block and stands on the pending list.

Review of af77143
-----------------

The fifth review read the circuit and its benches on commit af77143, with the core drawn. Figures in this table are from ``signoff run signoff/chatrim.toml`` on commit e0b9809, every block drawn and extracted, unless a cell names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - A full-scale step (out 0.2 to 0.8 V) overshoots at the cold and fast corners, 87.3 mV at ff_cold, because n1 falls to the cascode floor while the output slews.
     - high
     - The pair drives Cc with its 240 uA, faster than the 300 uA load could lift CL and Cc. The load now carries 375 uA and the driver is 25 um wide, which keeps the n1 window. Six recorded attempts (design notes, Full-scale step overshoot).
     - fullstep bench at every corner, both edges: full_step_overshoot 0.65 mV at ff_cold (89.7 mV on 9fcb557), full_step_settling 75.9 ns at ss_hot.
   * - A2
     - No row holds the gain margin, which is 15.8 dB at ss_hot, while the current buffer's pair lifts the open loop above 0 dB near 280 MHz.
     - medium
     - The loop bench reads the gain margin at every crossing of an odd multiple of -180 deg, and the row gain_margin asks for 10 dB.
     - loop bench at every corner: gain_margin 16.96 dB at ss_hot (15.87 dB on 9fcb557); tests of the measurement in tests/test_measure.py (three equal poles, an inversion past the first, positive feedback, the worst run in both orders).
   * - A3
     - The operating points of the function and pd_current benches converge only by ngspice's transient fallback.
     - medium
     - ibias was driven while the supply was at 0 V. The reference and the inputs now rise with the supply in the function, pd_current, trim, idd and production decks (design notes, Operating points of the benches).
     - The run's log carries no note of a transient fallback (the run on 034ce62 noted it for the function bench); function at every corner, 1.16 mV at sf_cold.
   * - A4
     - The nominal part's search ends on -0, so pd_search_code never has a kept magnitude bit to lose.
     - medium
     - The pd pulse now covers the sign decision, so it disturbs the search. A part with 1.9 mV in series with the core's inp ends its searches on +3, since signoff can pin no mismatch seed (pending, modechange_mismatch_seed).
     - modechange_offset at tt: pd_search_code_offset 0, offset_code_bits 2 (code +3); modechange at tt: pd_search_code 0, pd_mission_recovery 0.81 mV.
   * - A5
     - The model's UGF at ff_hot is 261 MHz against the transistors' 74.7 MHz.
     - medium
     - The open loop crosses unity three times there, and the model's search settled on the last crossing. It now takes the first (design notes, Model's UGF at ff_hot).
     - model bench at every corner: model_ugf_error 0.55 % at ff_cold, 0.22 % at ff_hot; tests in tests/test_model.py.

Review of the views
-------------------

The sixth review read the plan for the Verilog-A view and the xschem symbols against the specification, the netlists, benches and model of commit af77143 and the model bench's fits at tt, with short runs of OpenVAF, ngspice and xschem and no transistor simulation. Figures in this table are from ``signoff run signoff/chatrim.toml`` on commit 39b4157, inside ``.ci/run`` on a fresh clone, every block drawn and extracted, with the committed cards of that commit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A fitted open loop closed through a plain divider is not the transistors' loop: 0.25 H settles 11 to 32 % fast at tt, and leaving out the far doublet adds 5.3 deg.
     - high
     - The view keeps all nine open-loop parameters and holds the divider, Cf, the mission switch and the pair's gate, and also the coupling of inp to the pair's other gate, without which the view's step settled 9 % slow or 18 % fast (design notes, Feedback network of the Verilog-A view). The network is fitted to the transistors' closed loop at the pins, their input and their loop gain.
     - model bench at every corner on the committed cards: vamodel_settle_error 6.86 % at sf_cold (5.28 % at ss_hot), vamodel_pm_error 0.83 deg at ff_cold.
   * - V2
     - Cards at the corners other than tt would ship unchecked, and the model bench's open-loop fit once gave 261 MHz against 74.7 MHz at ff_hot.
     - high
     - The check's loop and step parts run at every corner against the committed cards. views/make_cards.py refuses a corner whose fitted loop misses the transistors' crossover or UGF by more than 10 % or their phase margin by more than 3 deg, and writes no card for it.
     - model bench at every corner: vamodel_crossover_error 1.06 % at ss_cold, vamodel_pm_error 0.83 deg at ff_cold; the refusal in tests/test_make_cards.py (crossover and phase margin past their tolerances either way, and a UGF of 261 MHz).
   * - V3
     - Slewing from the tail current into Cc gives twice the transistors' slope, so a full-scale step would run about 0.3 V ahead after 10 ns.
     - medium
     - The view slews at two limits, rising and falling, which the generator sets by running the view until its full-scale step meets the transistors' 20 to 80 % slopes of the model bench's own run.
     - model bench at every corner: vamodel_slope_error 0.88 % at sf_hot, both edges.
   * - V4
     - A check that fits its own cards cannot fail on the fitted figures.
     - medium
     - The bench loads the committed card of its corner and compares it with the transistors of the same run. A circuit change that moves a figure past its tolerance fails until ``make cards`` is run and the cards are committed.
     - model bench and vamodel_codes on the committed cards (generated from the run of 881b08f): vamodel_noise_error 0.03 %, vamodel_pd_error 0.62 %, vamodel_code_mismatches 0 on five samples at tt. The planted fault tests/faults/va_code_sign_swapped.patch, a sign of the code read the wrong way in a copy of the view, fails vamodel_code_mismatches.
   * - V5
     - Two views under one name collapse into one: ngspice keeps the first subcircuit named chatrim, xschem expands one symbol once, and a deck that probes inside an OSDI device stops.
     - medium
     - The module is named chatrim_va and has its own symbol, each view has its own testbench netlisted into its own deck, and the view's benches read the pins only (views/vamodel.py takes every probe inside chatrim out of a deck, and fails on one that it cannot take out).
     - xschem_chatrim_error and xschem_chatrim_va_error at tt: -0.81 mV on both; tests of the deck conversion in tests/test_vamodel.py and of the decks in tests/test_xschem_views.py.
