Design notes
============

Each entry is a failure met while the circuit was built, with its cause and the fix. Figures come from ``signoff sim signoff/chatrim.toml BENCH --corner CORNER`` on the schematic, or from operating-point decks made from the same netlists and run by hand with ngspice, as each entry says. The entries of the first circuit (a PMOS pair into a cascoded NMOS mirror, unfolded) come first, and those of the folded first stage follow.

First-stage load crushed
------------------------

The first complete core gave 58.2 dB of open-loop gain at tt with inp at 0.05 V, with a first-stage gain of only 35 dB. The operating point showed cxa and cxb at 0.17 V with n1 at 0.34 V, so the mirror devices sat at the edge of triode (gds 44 uS at 45 uA) and the cascoded load fell to 340 kOhm, below the pair's own output resistance. The mirror was widened to gm/ID near 20 (80 um by 2 um) so that it saturates at 0.12 V, the cascode gate bias was lowered to match, and the second-stage device was widened so that n1 sits near 0.32 V.

Second stage limited by the NMOS intrinsic gain
-----------------------------------------------

The sizing tables show NMOS gm/gds of 22 at L = 0.5 um and only 34 at L = 2 um, almost independent of gm/ID, while PMOS reaches 160 at L = 2 um. The second stage therefore gives 23 to 25 dB against the divider, and the first stage has to carry the rest. The input pair was lengthened from 1 um to 3 um (150 um wide) and the load cascodes from 0.5 um to 1 um, which raised the first-stage gain to about 40 dB.

Tap pole of the larger pair
---------------------------

With the 150 um by 3 um pair the loop bench gave 34 degrees of phase margin at tt, crossing at 12.7 MHz, because the 0.16 pF MIM across the divider's top leg was sized for a 0.45 pF gate. The pair gate and the rppd bottom capacitance are near 2.5 pF. The MIM was retuned on the loop bench to 0.86 pF (24 um square). It was the best of 0.38, 0.60 and 0.86 pF on the core of attempt 1 below (55 degrees), and again of 0.66, 0.86, 1.09 and 1.35 pF on the adopted core (59.6 degrees at tt).

Second pole against gain
------------------------

A long second-stage device raises the gain but its gate capacitance at n1 lowers the second pole. The review plan asked for L of 0.3 to 0.5 um, which misses the gain row. The attempts below were run on the loop and openloop benches (worst of inp 0.05, 0.125 and 0.2 V) with the sizing scan in the design work area; the adopted sizing is attempt 4.

======= ==================================================== ============ ============ ============ ============
attempt change from the previous core                        gain tt      gain ss_hot  PM tt        UGF ss_hot
======= ==================================================== ============ ============ ============ ============
1       pair 150/3 um, second stage 180/1.5 um, Cc 1.0 pF     63.7 dB      60.2 dB      54.7 deg     51.6 MHz
2       second stage 120/1 um, Cc 1.3 pF                      62.2 dB      58.4 dB      66.2 deg     46.8 MHz
3       attempt 2 with a 120 uA tail                          60.5 dB      56.9 dB      61.0 deg     59.4 MHz
4       second stage 150/1.25 um, Cc 1.2 pF, 100 uA tail      62.3 dB      58.8 dB      59.6 deg     55.2 MHz
5       attempt 4 with 400 uA in the second stage             60.8 dB      55.6 dB      61.0 deg     52.6 MHz
======= ==================================================== ============ ============ ============ ============

Attempt 4 misses dc_gain at ss_hot (58.7 dB at out 0.2 V) and phase_margin at ff_cold (55.2 degrees). Both stay on the pending list. The lowest gain is always at out 0.2 V, where the second-stage device has 0.2 V across it and the pair's source-drain voltage is smallest, so a cascoded input pair or a level shift between n1 and the second-stage gate is the next step. Either changes the architecture and needs its own review.

Trim range after the gm1 change
-------------------------------

The larger pair and the 100 uA tail raised gm1 to about 650 uS, and the 9 uA full scale then gave a range of only 14.5 mV at tt. The DAC reference was raised from 3 uA to 3.75 uA, which restores 18 mV at tt and gives 13.2 mV at ss_cold, the smallest of the four corners.

trim_en one clock late
----------------------

The first trim bench sampled the offset at 225 us and found trim_en still high. start is registered, so trim_en falls on the edge after the one that samples start low. The bench now drops start at 215 us, three clocks after done, trim_en falls at 251 us, and the offset is read at 265 us.

ngspice traps
-------------

A parameter named ``ln`` is read as the logarithm inside the kit's model expressions and stops ngspice with an expression error, so sizing parameters use whole names. ``wrdata openloop_$level.txt`` is read as the variable ``level.txt``, so the bench files carry no extension. wrdata writes a complex vector under its name twice, and the measurement script names the two columns ``.re`` and ``.im``. ``meas`` does not run on a noise plot, so the noise bench writes the spectrum and the script interpolates it.

Folded first stage
------------------

The pair now feeds the sources of the NMOS cascodes (cxa, cxb), two cascoded PMOS sources put I0 = 100 uA into a and n1, and the bottom NMOS pair is the mirror. The sizings tried are listed below with the figures that decided each one, from the openloop bench at the eight corners of the configuration (worst of inp 0.05, 0.125 and 0.2 V) and from operating-point decks of the same netlist at the worst input.

======= ================================================================= ========== ========== =====================================================
attempt change from the previous one                                      gain tt    worst gain what decided it
======= ================================================================= ========== ========== =====================================================
1       plan sizes: wide-swing mirror (bottom gates on a, cascode gate     54.3 dB               cxa and cxb at 0.11 V, the bottom pair in triode
        vbnc from a long diode), second stage 30/0.25 um
2       vbnc raised from 0.42 to 0.58 V                                    63.6 dB    48.5 dB    fs_hot at inp 0.2 V: n1 0.37 V, cxb 0.28 V, the n1-side
                                                                                      fs_hot     cascode at 83 mV and in triode (the case of F2)
3       second stage 24/0.18 um, cascodes 120/1 um, fold 192/2 um          62.6 dB    53.0 dB    n1 still 10 mV under the cascode knee at fs_hot
                                                                                      fs_hot
4       second stage 20/0.13 um, the highest threshold in the kit          62.5 dB    60.1 dB    gain met, but the a-side cascode of the wide-swing
                                                                                      sf_hot     mirror sits at 45 mV vds at tt, see below
5       cascode mirror (bottom gates on diode cxa, cascode gates on a)     62.6 dB    59.9 dB    systematic offset 0.2 mV at every corner, gain short
                                                                                      ss_hot     by 0.1 dB at the hot corners at out 0.2 V
6       cascodes 160/1.5 um, pair 120/1 um, fold reference set to 100 uA   65.8 dB    63.1 dB    fold cascode in triode at ss_hot with out 0.2 V
                                                                                      sf_hot     (vds 0.15 V, knee 0.18 V), supply 0.87 mA
7       second stage 240 uA (load 288 um), driver 30 um, cascodes 200 um,  65.4 dB    62.4 dB    adopted, every project margin 50 mV or more at the
        bottom pair 240 um, fold cascodes 120 um, fold cascode gate moved             ff_hot     nine corners and the four crossings
======= ================================================================= ========== ========== =====================================================

Attempt 7 is measured on the nine corners of the configuration, which include ff_hot from the crossings. A further try with 260 um by 2 um cascodes gave 0.8 dB more at tt and at the hot corners and 1.9 deg less phase margin at ff_cold (schematic), for 73 % more cascode area, and was not adopted. The design goal of 66 dB at every corner is missed by 0.6 dB at tt and by about 3 to 3.6 dB at the hot corners, where the limit of 60 dB is met. The loss is at out 0.2 V, where the second-stage device has 0.2 V across it and sits at its knee: at tt its gds is 450 uS there against 220 uS at out 0.5 V, which costs 4 dB. A wider device would lower its knee but also n1, and n1 already lies within 55 to 80 mV of the floor at the fast hot corners and of the fold ceiling at ss_cold.

The wide-swing mirror of the plan is refuted
--------------------------------------------

The plan gates the bottom pair from a, with the cascodes on a fixed bias, so that cx can sit at the bottom pair's knee. That needs the bottom pair's gate-source voltage to exceed its own knee plus the a-side cascode's knee. The kit's NMOS at L = 2 um has a threshold near 0.25 V, so the bottom pair at gm/ID 15 has 0.29 V of gate-source voltage and 0.145 V of knee, and the a-side cascode was left with 45 mV at tt (attempt 4). The mirror then ran with 0.24 V on cxa against 0.28 V on cxb, and the openloop bench read a systematic input offset of 5 mV at tt and 14 mV at fs_hot with inp 0.2 V, a third of the trim range and strongly dependent on temperature. The mirror is now a plain cascode mirror: the bottom gates hang on the diode cxa and the cascode gates on a, so cxa equals cxb at every corner, and the systematic offset fell to 0.1 to 0.2 mV. The price is the floor of n1, which rises by the bottom pair's threshold (cxb near 0.29 V at tt instead of 0.2 V). The second stage at L = 0.13 um, where the kit's threshold peaks, lifts n1 enough to clear it (attempt 4 onwards). The plan's intent, a first stage whose gain is the cascoded resistance at n1, is kept.

Load gate kicked by the output step
-----------------------------------

With the divider balanced, the tt step still showed a tail of +0.3 mV at 50 ns that decayed with a time constant of about 25 ns. A transient of the bias nodes during the step showed vbpl, the gate line of the second-stage load, rising by 10.6 mV and recovering with that time constant: the 0.4 V output step couples through the load's gate-drain capacitance into a 2.7 pF gate line held by a 10 uA diode. The load reference now carries 30 uA (three times the current for the same load ratio), which moves the recovery under 10 ns, and the tail at 50 ns fell to 0.05 mV.

Divider balance
---------------

The divider is eight 2 kOhm units, six above the tap and two below, so R1 is 12 kOhm against the first circuit's 18 kOhm. Cf was set by the closed-loop ratio v(tap)/v(out) from an AC run at ff_cold: with a 14 um square MIM the ratio fell to 0.2488 at 10 MHz, with 16 um it rose to 0.2525, and 15 um (0.34 pF) keeps it within 0.3 % of 0.25 to 10 MHz. R1 Cf is then 4 ns. Cf does lend the loop phase (74 deg at ff_cold with 15 um against 68 deg with 12 um), but it is sized for balance, and a smaller Cf only trades phase margin for a faster tap pole that the step does not need.

Step at the worst corner
------------------------

The slowest step is at ss_hot (60 ns, against 30 to 50 ns elsewhere). Its error shrinks by a factor of 3.5 every 10 ns from 30 ns to the end, which is a single exponential of 7.9 ns. The loop bench gives a crossover of 21 MHz at ss_hot, and 1/(2 pi 21 MHz) is 7.6 ns, so the last part of the settling is the amplifier's own loop. The divider's time constant R1 Cf is 4 ns, and no tail of that size or of the divider's imbalance is visible at the 0.1 mV level.

Systematic offset over temperature
----------------------------------

With no mismatch at tt the search finds code -0 (sign 1, magnitude 0) at 27 C, and the offset at the pins with that code held is -0.08 mV at -40 C, -0.21 mV at 27 C and -0.38 mV at 85 C (about -2.3 uV/C). The same deck at code +0 gives +0.46, +0.44 and +0.36 mV. Half the difference of the two is the half LSB, which grows from 0.27 to 0.37 mV because the DAC current is fixed while gm1 falls with temperature. Half the sum is the amplifier's own systematic offset, +0.19, +0.11 and -0.01 mV. It comes from the cascode mirror's two sides seeing different drain voltages (a near 0.57 V against n1 near 0.54 V at tt), which the cascodes reduce by their gain of about 24. Both terms stay under 0.2 mV of drift from 27 C. A part trimmed with a large code drifts more, by the code's share of the same gm1 change, and this is left to the datasheet's drift figure.

Trim range after the fold
-------------------------

The wider pair raised gm1 to about 720 uS, and the 3.75 uA DAC reference gave 13.8 mV of range at tt and 10.5 mV at ss_cold. The reference is now 5.4 uA, which gives about 20 mV at tt and 12.7 to 14 mV over the ss_cold samples.

Extracted core against the schematic
------------------------------------

``signoff extract signoff/chatrim.toml chatrim_core`` gives 881 fF of wiring capacitance in all. The nets that matter carry the following, against the schematic's estimates (the core's own 10 fF on n1 is dropped once it is drawn, and the estimates between the blocks in chatrim_amp stay):

======= ============ ======================================================
net     extracted    largest parts
======= ============ ======================================================
n1      45 fF        13 fF to a, 8 fF to fmidb, 8 fF to cxb
cxb     102 fF       33 fF to cxa (the two trunks run side by side), 16 fF to vss
cxa     238 fF       159 fF to vss along the bottom pair's diode wiring
a       146 fF       74 fF to vss, 25 fF to cxa
out     51 fF        20 fF to vdd, 13 fF to vbpl
tail    58 fF        15 fF to vdd, 12 fF to tmid
======= ============ ======================================================

n1 carries 4.5 times the old estimate, but it is small against the second-stage gate and the cascode drains, and cxa and a carry 5 % of the bottom pair's 5 pF of gate. Against ``signoff sim ... --schematic`` on the same tree, the extracted core lowers the UGF by 1.6 % (67.5 to 66.4 MHz at ss_hot), the phase margin by 0.7 deg (72.7 to 72.0 deg at ff_cold) and the ss_hot settling moves from 58.5 to 57.9 ns. The DC rows do not move, since the extraction adds capacitance only.

The pre-trim sigma read 0.72 mV on the schematic and 1.13 mV on the extracted core over the 20 samples at tt. The extracted netlist has one device a finger, so its samples draw other numbers. Over 80 samples at tt the two give 0.99 and 1.02 mV, so the difference is the scatter of a 20-sample sigma (about 16 %), not the layout.

Open loop of the model
----------------------

The plan gives the model a dominant pole, the complex pair that current-buffer compensation leaves and one left-half-plane zero, and says that no right-half-plane zero appears. Fitted to the open-loop run at tt (inp 0.125 V, up to 2.5 times the UGF), that form left a pole in the right half plane, whatever the span of the fit. A rational fit with two zeros and four poles matched the run within 2.6 % to 200 MHz. It has the dominant pole at 37 kHz, a real pole at 59 MHz with a left-half-plane zero at 94 MHz, the complex pair at 369 MHz with a damping of 0.36, and a right-half-plane zero at 279 MHz. The same run with Cc 22 % larger moved the dominant pole to 30 kHz and left the 59 and 94 MHz pair and the 279 MHz zero in place (60 and 94 MHz, 276 MHz), so the zero is not the Miller capacitor's feedforward, and the real pole and zero behave as the doublet of the mirror side. The model takes this form (model/chatrim_model.py, OpenLoop). The right-half-plane zero sits at ten times the loop's 26 MHz crossover and costs about 5 deg of phase margin. Its origin was not traced further.

Feedback factor of the loop
---------------------------

With the open loop above and a flat feedback factor of 0.25, the model settled in 32.1 ns at tt against 42.1 ns for the transistors (24 % short), and its phase margin of 74 deg missed the loop bench's 77 deg. The ratio of the loop bench's loop gain to the open-loop gain rises from 0.250 at 1 MHz to 0.29 between 40 and 80 MHz. Cf lifts the feedback factor above the loop's crossover because the tap's load is smaller than the divider's balance needs. Fitted with one zero and one pole up to 0.7 times the UGF (25 and 29 MHz at tt), the ratio gave 48.5 ns (15 % long), and the fit failed at ff_cold, where the ratio falls again above 60 MHz. Fitted up to the UGF with one zero and two poles (34 and 44 MHz, and a third pole at 609 MHz, at tt), it gives the model 77.0 deg against the loop bench's 77.4 deg at inp 0.125 V, and the settling figures of the model row. From the fitted doublet, about 0.24 pF of Cf instead of 0.34 pF would flatten the ratio, an estimate that was not run. The settling row is met at every corner with 92 ns to spare, so the divider was left as it is.

The feedback factor is taken from the two bench runs because it can't be read inside the closed loop. There v(inm)/v(out) lags by 90 deg at 100 MHz, since inp couples into inm through the input pair's gate capacitance.

Bias copies of unequal width
----------------------------

The model bench reads every device's current, and at tt the second-stage load carries 356 uA, not the 240 uA it was sized for. Its reference is 44 uA instead of 30 uA. The copy xnload (15 um by 2 um) runs with 0.68 V of drain voltage against the 0.36 V of the reference diode xnref (5 um by 2 um), which alone gives the tail's copy of the same width 12 % more current (11.2 uA). The rest of the excess comes from the width itself: at 15 um the kit's NMOS threshold sits lower than at 5 um, and the copy carries 3.9 times the current of a 5 um device beside it instead of 3 times. The tail runs at 112 uA for the same reason. Every row holds with these currents (supply 0.78 mA at tt against 1.5 mA), and the extra load current raises the second stage's slew rate, so the bias was left as it is. Copies built from 5 um fingers with their drains held near the diode's voltage would set the currents the sizing assumed. The figures come from an operating point of the model's block deck at tt, run by hand with device probes.

Offset of the model against the samples
---------------------------------------

The model's pre-trim sigma at tt is 0.88 mV: 0.29 mV from the pair, 0.21 mV from the fold sources and 0.81 mV from the bottom mirror, whose gm is 3.2 times the pair's. The 20 samples of the pretrim bench give 1.13 mV and 80 samples gave 1.02 mV, so the model is 13 % low against the larger set, whose own sigma is uncertain by about 8 %. The terms that it leaves out were estimated below 0.06 mV each: the cascodes, whose threshold errors move only their sources, the second stage divided by the first stage's gain, and the kit's width and length errors of 4 nm and 2 nm on every finger.

Quieter first stage
-------------------

The stretch row of input noise read 17.5 nV/rtHz at tt and 20.4 at ss_hot on the previous circuit, with the bottom mirror (10.1), the fold sources (9.4), the pair (8.0) and the divider (7.1) on top. Each attempt below was run on the schematic with ``signoff sim signoff/chatrim.toml noise`` and with a hand deck that prints the noise of every device at 1 MHz. Every attempt also carries the cascoded bias reference of the next entry, 1 kOhm divider units and a wider mission switch.

======= ================================================================================ ========= ========= ======== =========================================================
attempt change                                                                           noise tt  noise     gain     what decided it
                                                                                                   ss_hot    ff_hot
======= ================================================================================ ========= ========= ======== =========================================================
1       pair 480 um by 1 um at a 200 uA tail, fold sources 200 uA, mirror 480/2 um,       11.2      13.0      61.0 dB  mirror 6.2, fold 5.8, pair 4.9, divider 5.0 nV/rtHz; the
        cascodes 400/1.5 um, Cc 3.5 pF                                                                                  gain misses 62 dB at out 0.2 V
2       fold sources 150 uA, mirror 400/2 um, NMOS cascodes 240/2 um                      10.5                63.1 dB  mirror 5.6, fold 5.1: above the 10.3 that ss_hot needs
3       tail 240 uA with the fold at 150 uA, mirror 520/2 um, fold cascodes 240/0.5 um,   9.80      11.35     63.9 dB  adopted; the larger mirror lowers cxb 23 mV at ff_hot, the
        load 300 uA, Cc 4.1 pF                                                                                          room that the n1 window needs
======= ================================================================================ ========= ========= ======== =========================================================

A shorter mirror (300 by 1.5 um, same ratio) on attempt 2 raised its noise from 3.98 to 4.12 nV/rtHz a device and cost 0.6 dB of gain, and was dropped. Induced gate noise (the kit's ``igig``) is a fifth to a quarter of the noise power of the pair, the mirror and the fold sources at 1 MHz, because their gates are large. The breakdown of the adopted circuit at tt is pair 4.7, mirror 5.2, fold sources 4.5, divider 5.0, switch 0.9 and bias 0.5 nV/rtHz (schematic), and ss_hot gives 1.16 times the tt figure.

The adopted circuit differs from attempt 3 in its finger widths (next entries), and its fold sources carry 160 uA. The fold current is below the tail current, which the plan allows only where the slew recovers cleanly. The step bench at tt slews at about 28 V/us for 8 ns and then decays without ringing with a time constant of 7.5 ns, the same as a 1 mV step (a linear closed-loop pole at the 21 MHz crossover), so the cutoff of the n1-side cascode during the slew leaves no tail. A full-scale step (inp 0.05 to 0.2 V and back, out 0.2 to 0.8 V) on a copy of the step bench, run on the schematic of the adopted circuit, slews for about 20 ns and settles to 0.4 mV in 57.7 ns at tt and 79.9 ns at ss_hot, with under 0.02 mV of overshoot either way. Settling is 55.3 ns at tt and 75.7 ns at ss_hot on the schematic.

The n1 window and the load current
----------------------------------

With the divider at 8 kOhm the second stage's load loses 100 uA to it at out 0.8 V, against 25 uA at out 0.2 V. At a 240 uA load the driver's current then changes by a factor of 1.6 over the output range and n1 moves 80 to 90 mV within one corner, which closed the window between fold_margin at ff_hot (inp 0.2 V) and fold_top_margin at ss_cold (inp 0.05 V). A longer driver does not narrow that move: at ff_hot 0.16, 0.2 and 0.25 um gave 77, 72 and 67 mV against 80 mV at 0.13 um, and lowered n1 by 50 to 150 mV. The load now carries 300 uA and the driver is 20 um wide (10 uA/um at out 0.8 V), the bottom mirror is 520 um wide so that cxb sits 23 mV lower at ff_hot, and the fold cascodes are 240 um wide. The knees of the headroom rows were measured again on the new devices (largest vdss over the nine corners and three inputs): pair 0.150, n1-side cascode 0.162, fold source and cascode 0.363, load 0.186 V. The openloop bench subtracts 0.15, 0.165, 0.365 and 0.19 V.

Cascoded bias reference
-----------------------

The reference is a low-voltage cascoded mirror. A 40 um rppd (about 20 kOhm) between the shared cascode gate line ncas and the bottom gate line ngate sets the bottom devices near 0.21 to 0.23 V of drain at tt. Every current copy is built of 5 um fingers of the reference with its own 5 um cascode finger, so the tail, load, fold and DAC lines are 10, 30, 10 and 10 uA within 1.4 % at every corner (bias bench). The plain copies of vbpc and vbpfc are 8 % and 19 % off at their worst corners, which only moves their voltage. On the PMOS side each reference is one or two fingers of the device that it sets (next entry).

Finger widths of the copies
---------------------------

The extracted core has one device a finger, and with 10 um fingers it simulated twice as slowly as the previous core (58 s against 29 s for the step bench at tt), which put the whole of CI near 30 minutes. The core's fingers were made twice as wide and half as many. The first full run after that read 0.76 mA of supply current instead of 1.0 mA, fold_margin 0.024 V at ff_hot and 97 ns of settling at ss_cold. The tail, fold and load references had kept their old finger widths (7.5, 19.2 and 12 um against 15, 24 and 22.5 um in the core), and the kit's threshold depends on the finger width, so every ratio moved. The references are now one finger of the tail and its cascode (15 um), one finger of a fold source (18 um, fold sources 16 fingers, 160 uA) and of its cascode (15 um), and two fingers of the load (18 um, load 20 fingers, 300 uA). The schematic then gives 242, 161 and 299 uA at tt for 240, 160 and 300 uA, and the headroom knees stay under the bench's constants (largest vdss 0.150, 0.161, 0.361 and 0.187 V).

Trim DAC steering switches
--------------------------

The DAC reference rose to 10 uA in twelve atoms (0.83 uA an atom) to follow gm1 from 0.72 to 2.2 mS. The pretrim bench then gave a range of only 5.8 mV at ss_cold over 20 samples. The 0.5 um steering switches could not carry the 27 uA of the largest weight at ss_cold (their overdrive is 0.26 V there), so its atoms left saturation. The switches now grow with their weight (4, 2 and 1 um for the three largest, 8 um for the two sign switches), each near 50 mV of drop at ss_cold. Twelve atoms then gave 19.4 mV, and sixteen atoms (0.63 uA an atom) give 14.5 mV at ss_cold, the smallest of the 20 samples, against the 13 mV target.

Feedback factor with the wide pair
----------------------------------

The 480 um pair puts about 3 pF on the tap. Cf was swept on the loop and openloop benches at tt, and the loop gain over the open loop was read up to three times the loop's crossover (about 65 MHz):

======= ============= ==================== ===========
Cf      phase margin  ratio, lowest        highest
======= ============= ==================== ===========
0.94 pF 70.6 deg      0.232 (-7.3 %)       0.251
1.01 pF 71.7 deg      0.244 (-2.4 %)       0.259 (+3.4 %)
1.09 pF 72.6 deg      0.250                0.269 (+7.4 %)
======= ============= ==================== ===========

No value keeps the ratio within 2 % of 1/4 over the band on that core. The ratio rises by 3 % near 35 MHz and then falls with a lag of 5 deg at 40 MHz, a shape that one capacitor across the top leg cannot follow. Doubling the mission switch (130 instead of 250 Ohm in series with the pair's gate) did not change it. Cf is 1.01 pF (26 um square). On the adopted circuit with its core extracted (commit acc2fb2) the ratio lies between 0 and +3.4 % at tt, and it spreads from -13.9 % at ff_cold to +12.3 % at ss_hot, because the MIM follows the cap corner while the pair's gate capacitance follows the process corner. The target stays on the pending list. Phase margin is 67.8 deg or more at every corner.

Open-loop peak above the unity-gain frequency
---------------------------------------------

The openloop bench's gain from inp rises again above its unity-gain frequency, to 1.5 near 280 MHz at tt and 1.5 near 355 MHz at ff_cold (extracted core), from the lightly damped pair of the current buffer (damping near 0.1 in the model's fit). The UGF row reads the first crossing. The loop gain of the loop bench has no such peak: it falls through -180 deg with 18.0 dB of gain margin at tt (178 MHz) and 16.6 dB at ss_hot on the schematic, against 17.2 dB at tt on the previous circuit with its core extracted, because the feedback factor rolls off there and the loop returns through inm. The peak is therefore in the path from inp alone.

Right-half-plane zero
---------------------

The model's fit of the open loop at tt places a right-half-plane zero at 203 MHz on the new core (279 MHz before). To find its cause, one capacitor at a time was added to a copy of the core and the openloop bench was run at tt and fitted again:

===================================== ==================
added                                 right-half-plane zero
===================================== ==================
nothing                               203 MHz
1 pF at tail, at a or at cxa          205 to 207 MHz
0.5 pF at cxb, 1 pF at out            202 to 203 MHz
50 fF from inp to cxb                 198 MHz
10 fF from n1 to out                  202 MHz
200 fF at n1                          184 MHz
===================================== ==================

These runs were made on the schematic core of attempt 3 with 10 um fingers, and the fit of the adopted core extracted from its layout gives 197 MHz. The zero belongs to n1. It falls as 1/C_n1 (the 200 fF run moves it from 203 to 184 MHz, which puts C_n1 near 1.9 pF), and gm2/(2 pi C_n1) is 213 MHz with the driver's 2.6 mS. Neither the pair's gate-drain capacitance nor the driver's feedforward through its gate-drain capacitance moves it, and Cc did not move it on the previous core either. The wide fold and NMOS cascodes set most of C_n1, so the zero can be raised only by narrowing them, which the n1 window forbids.

Model of the loop
-----------------

The model bench first fitted the open loop with two zeros and four poles and the feedback factor with one zero and two real poles, and closed the loop from their product. On the new core that product placed the closed loop's slowest poles at 37 MHz, where the transistors settle with one pole at 21 MHz (a 1 mV step decays with 7.5 ns), and the model settled in 31.5 ns against 55.3 ns (43 %). A product of two fits that each match within 3 % on the frequency axis can still misplace a root near a doublet. The open loop has a second doublet above the mirror's (near 115 and 207 MHz at tt), so the form now has three zeros and five poles, the feedback factor allows a damped pair, and the loop gain of the loop bench is fitted in the open loop's form and closed directly. The model then settles in 53.5 ns against 55.3 ns at tt (3.3 %), with its slowest closed-loop pole at 20.6 MHz.

Power-down
----------

pd cuts the reference at its pin with a PMOS series switch (the pin sits near 0.62 V, where an NMOS switch would not conduct at ss_cold), pulls ncas and ngate to vss, every PMOS gate line to vdd, and n1 to vss, and holds out at vss through a 1 um by 0.5 um NMOS of about 3 kOhm. With the reference cut, every PMOS line's diode settles at the leakage of its cut-off NMOS copy, so the pull-ups are redundant except on vbpl: without its pull-up the 360 um load leaks 0.995 uA at ff_hot and 1.06 uA at ff, 85 C and 1.32 V. Every other single pull-up or pull-down left out moved pd_current by under 1 nA at tt. The planted fault therefore ties the gate of the series switch to vss, a slip that keeps mission mode working and feeds 10 uA in power-down.

Bias currents read on the extracted block
-----------------------------------------

The first run of the bias bench on the drawn bias block gave the load line 10.1 uA against its 30 uA at tt, while the schematic gave 30.2 uA. PSP reports ids in the direction of the terminal that it takes as the drain, and extraction wrote two of the three load fingers with drain and source exchanged, so their currents came out negative and the sum fell to a third. The bench now prints sdint for every finger (-1 where the netlist's source acts as the drain), and the measurement multiplies by it. Schematic and extracted block then agree to 0.1 nA on every line (line_error_pct 0.848 % on both, ``signoff sim signoff/chatrim.toml bias --corner tt`` and the same bench with the bias drawn).

Antenna ratio on pd
-------------------

The first drawing of the bias block failed the kit's antenna rule Ant.b on pd, at a cumulative ratio near 255 against 200. The gates on pd (about 0.7 um2) have no diffusion on the net inside the block, and the reference's series switch reached the pd trunk only through a Metal4 link, so the Metal4 area counted against those gates during manufacture. The switch now sits on the pd Metal3 trunk with the power-down inverter's PMOS beside it, so every pd gate is joined below Metal4, and the antenna deck finds nothing.

DAC weights that moved as one
-----------------------------

Each binary weight of the trim DAC was one instance with m (m=32 down to m=2). A copy made with m takes one mismatch draw, so in every sample all atoms of a weight moved together, and the 32-atom weight erred as much as a single atom. The atoms are now 63 separate instances typed out by spice/trimdac_atoms.py, and four atoms of one weight run alone with the kit's mismatch library gave four different currents (-180.6, -179.3, -185.2 and -175.1 nA at seed 3). Pretrim and trim with 20 samples moved by no more than 0.07 mV at tt and ss_cold, because the core's own mismatch dominates the offset.

Well ties inside the DAC array
------------------------------

The first drawing of the DAC array put its only n-well ties in the ring around the well, and the middle atoms lay more than 20 um from them. Each pair of atoms now shares a source column with an n-well tie under it.

Wire loads in the macro's netlist
---------------------------------

The wire loads of spice/chatrim_amp.spice are cparasitic elements, which no layout can contain, so signoff's LVS of the drawn macro refused the netlist (the schematic holds ideal elements). The loads stand in for the wiring only in runs where the macro is not extracted. `make layout` therefore writes build/spice/chatrim_amp.spice, the same netlist without its wire-load section, and signoff/chatrim_amp.toml compares the macro with that, while its benches simulate the macro's own extraction.

No-fill markers in the macro
----------------------------

The macro first drew the kit's no-fill markers (datatype 23) over its outline, so that the chip's filler would leave it out. On Activ and GatPoly, Magic read them as device layers and LVS failed. On the metals alone LVS matched, but the extracted capacitance of inp in the macro fell from 124 fF to 57 fF against 108 fF in the blocks alone, so the markers changed what the rows would be judged on. The macro now draws no markers, and the fill keep-out is stated for the chip (README, Layout).

Antenna ratio on the macro's logic inputs
-----------------------------------------

Every block passed the kit's antenna deck alone, but the macro failed Ant.b on Metal3 to TopMetal2 at the code inverters of the DAC, the switch's gates on trim_en and pd, and the core's pd gate. The Metal4 tracks of these inputs run up to 240 um to the right edge and meet only gates inside the macro, because their drivers are in the chip. The first fix put one of the kit's antenna diodes (dantenna, 0.78 um square) on each of pd, trim_en and code5 to code0, which cleared the deck, but the function bench then ran more than seven times slower: 20 us of its transient took over 100 s against 2.9 s without the diodes, and the switch's configuration stopped at signoff's 30-minute limit. The diode model's series resistances (up to 1.7 MOhm) leave internal nodes with little or no capacitance, whose steps the logic's edges then cut short. Each input now carries an NMOS held off (gate, source and bulk on vss, 1 um by 0.5 um), whose 0.34 um2 drain is the diffusion that the deck asks for. The deck is clean, and the same 20 us take 2.9 s.

Planted faults once the blocks are drawn
----------------------------------------

The first run with every block drawn caught only one of the four planted faults of signoff/chatrim.toml. The other three patch a block's netlist (the DAC's sign switches crossed, Cf on the lower leg, the reference switch's gate on vss), while every row now simulates that block's extraction, which the patches did not reach. The DAC script now takes the sign pair's outputs from the netlist, so the crossed switches are drawn too and the fault builds the layout before its runs. A Cf entered at 14 um, which the divider script draws at that size, guards the phase margin (58.3 deg at tt and 51.9 deg at ff_cold on the loop bench). The other two faults would need the scripts to rewire a plate or a gate, and they stand on the pending list until then.

Two drawings at once
--------------------

The first run that built the layout inside two planted faults at once failed in one of them: the kit's PCell library writes a preprocessed module under a fixed name into the temporary folder while it loads, and removes it after, so the second drawing found the file gone. layout/drawing.py now gives every drawing a temporary folder of its own before it loads the library.

Bias bench in a folder with capitals
------------------------------------

The bias bench asks benches/netlist.py for the names of the bias block's devices from inside ngspice. A clean clone in a folder whose name held capitals failed bias_lines at every corner, because ngspice lowers the case of the whole command, so the project's path no longer named a folder. The command now finds the script by walking up from the run folder, in a line written in lower case only, and the bench gives the same 0.848 % at tt in that clone.

Full-scale step overshoot
-------------------------

A step of inp from 0.05 to 0.2 V (out 0.2 to 0.8 V, benches/fullstep.sp) overshot on its rising edge at the cold corners and at ff_hot: 89.7 mV at ff_cold, 16.2 at ff_hot, 12.8 at ss_cold, 11.7 at fs_cold and 11.1 at sf_cold, with every drawn block extracted (signoff sim of the fullstep bench on 9fcb557). A hand deck of the same step on the schematic, with the device currents saved, gives the cause at ff_cold. The pair steers nearly all of its 240 uA into cxa, and the mirror then sinks 354 uA from cxb, so n1 holds only while Cc takes 240 uA from out, a rise of 58 V/us at 4.1 pF. The load cannot give that. Its 300 uA, less the divider's share and a 16 % loss while the rising output kicks vbpl through the load's Cgd, raised out at about 32 V/us. The n1-side cascode then took the difference out of n1, which fell to 0.25 V, where the driver carries 0.4 uA and the cascode sits in triode. Once inm caught up, n1 had 0.24 V to climb before the driver took over again, and the load carried out past 0.8 V meanwhile. The falling edge is limited by the first stage, since the driver can sink far more than the pair asks for, and it stayed under 0.6 mV.

The rising edge is clean only when the load, less the divider's current, can lift CL and Cc faster than the pair drives Cc: (Iload - Idiv) / (CL + Cc) > Itail / Cc. Attempts on the schematic, each at ff_cold with the step bench's source and load:

======= ========================================================= ============ ==========================================================
attempt change from 9fcb557                                       overshoot    what decided it
======= ========================================================= ============ ==========================================================
1       fold sources at 240 uA, the tail current, cascodes 360 um 73.2 mV      the fold current does not enter the rising edge's balance
2       vbpl decoupled to vdd by 2, 4 and 8 pF                    64.6, 55.3,  only the kick is removed, the load is still too small
                                                                  44.6 mV
3       load at 330, 345, 360 and 375 uA                          22.1, 1.2,   a sharp limit between 330 and 360 uA; at 375 uA n1 rises
                                                                  0.20, 0.22   and fold_top_margin falls to 0.039 V at ss_cold
4       load 375 uA, driver 30 um                                 0.21 mV      the falling edge rings at 290 MHz (51 mV peak to peak at
                                                                               ff_hot against 17.5 before) and overshoots 12.4 mV
5       attempt 4 with 200 or 500 Ohm in series with Cc           116 mV       the pair rings harder
6       load 375 uA, driver 25 um (adopted)                       0.21 mV      worst 3.8 mV on the schematic (ff_hot, falling edge, the
                                                                               ring's last trough), 0.65 mV extracted
======= ========================================================= ============ ==========================================================

The wider driver lowers n1 again, and the n1 window is no narrower than before: fold_margin 0.083 V at ff_hot and fold_top_margin 0.058 V at ss_cold, against 0.074 and 0.059 V (schematic). The ring on the falling edge is the current buffer's lightly damped pair at the driver's slewing current (up to 790 uA at ff_hot), which a wider driver makes faster and less damped. Capacitance on n1 damps it (50 fF to vss took it from 35 to 20 mV peak to peak at ff_hot on attempt 6), and the extracted core's own wiring on n1 does the same: 16.1 mV at ff_hot and 17.2 mV at ff_cold, with the overshoot under 0.7 mV at every corner. The supply current at tt rises from 0.998 to 1.075 mA, and the noise does not move (11.39 nV/rtHz at ss_hot, extracted, before and after).

Model's UGF at ff_hot
---------------------

The model table gave the model's UGF at ff_hot as 261 MHz against the transistors' 74.7 MHz. The fit was sound within its band (0.14 dB and 0.4 deg of the data up to 2.5 times the UGF at every corner). The transistors' open loop rises above 0 dB again by 2.7 to 3.6 dB near 250 to 320 MHz at every corner, where the current buffer's pair resonates, so it crosses unity three times (77, 196 and 260 MHz at ff_hot), and so does the fit. The model's search bisected the whole range at once and settled on whichever crossing its first points bracketed, the last one at ff_hot only. It now steps up a log grid and bisects the first bracket. The row model_ugf_error compares the model's UGF with the first crossing of the bench's own 125 mV open loop, since the openloop bench's row takes the lowest of three inputs.

Gain margin
-----------

The loop bench reads the gain margin wherever the phase of the loop gain passes an odd multiple of -180 deg, not only at the first, because the current buffer's pair lifts the open loop by up to 3.6 dB near 280 MHz. On the extracted blocks the worst margin is 16.96 dB at ss_hot (inp 0.2 V), at the first inversion near 170 MHz, against 15.87 dB before the load and driver changed.

Operating points of the benches
-------------------------------

signoff noted that the function bench's operating point converged only by ngspice's transient fallback. The bench drove 10 uA into ibias from t = 0 while vdd was still at 0 V, which lifted ibias to 0.58 V at tt and 0.66 V at ss_cold above an unpowered part, with the bias reference's nodes behind it. Newton's method alone ran those nodes to NaN, gmin stepping rescued eight corners, and at ss_cold only the transient fallback found a point. The reference and the tester level now rise with the supply, so every source starts at 0 V, and Newton converges at every corner with no stepping. The function bench's code, offset and error are unchanged to the printed digits at tt and ss_cold. The pd_current bench needed gmin stepping at ss_cold only, where inp at 0.125 V fed the unpowered part, and its input now rises with the supply too. An operating point of pd_current's final state at gmin 1e-12 and 1e-15 moved no node by more than 5 uV, so no node of the product is held only by gmin. The trim, idd and production decks start the same way and were changed alike.

Mode changes on a kept bit
--------------------------

The nominal part ends its search on +0, so pd_search_code had no kept magnitude bit to lose. Two things stood in the way of a mismatch seed. A pd pulse over the decisions of bits 4 and 3 alone did not disturb a positive search at all, since det is parked low in power-down and the logic then rejects the same trial bits that a small positive code rejects. The pulse now also covers the sign decision, so the disturbed search ends on -24. And no seed that signoff runs gives two kept bits: a screen of seeds 1 to 240 on an operating point built from the mode-change deck gave an offset spread of 0.41 mV against an LSB of about 0.58 mV, and the largest code was +2. signoff has no key that pins one seed of a row. benches/modechange_offset.sp runs the same sequence on a part with 1.9 mV in series with the core's inp, which the switch does not see, and its searches end on +3 (bits 1 and 0 kept).

Pre-trim sigma after the load change
------------------------------------

The 20 samples at tt gave a pre-trim sigma of 0.519 mV after the load and driver change, against 0.449 mV before, while the model's sigma from the devices' own parameters stayed at 0.44 mV. The per-sample offsets of the two circuits (``signoff sim`` of the pretrim bench with 20 samples on each) are uncorrelated (r = -0.23), because the extracted core has six more fingers and the kit draws mismatch instance by instance, so every seed now falls on other devices. The two figures are two draws of 20 from the same spread, and 20 samples leave about 16 % of uncertainty in a sigma.

Feedback network of the Verilog-A view
--------------------------------------

The plan puts the divider, Cf and the tap's fitted capacitance inside the view, with the capacitance fitted so that the loop has the transistors' feedback factor. Fitted to the transistors' loop gain over the open loop (Tian's loop gain against the open-loop bench) up to three times the crossover, the plain network gave negative capacitances at tt, because the measured factor rises by 3 % at 31.6 MHz while its phase lags by 3.8 deg, which no capacitor across one leg and one below the tap can do. With the mission switch and the pair's gate added as a series RC on the tap, the fit converged with Cf at 1.82 pF, where an AC run of the extracted divider alone reads 1.01 pF between out and the tap and 0.04 pF of its own at the tap. The fit had traded Cf against the gate, and the view's 0.3 V to 0.7 V step settled 9.4 % slower than the transistors' at tt (60.1 ns against 54.9 ns). With Cf held at the divider's 1.01 pF it settled 18 % fast (44.9 ns). The runs were hand decks on the extracted blocks of commit 18ebe14 at tt.

The cause was outside the network. The transistors' closed loop at the pins is not the open loop closed through the loop gain: at 10 MHz out over inp is 3.51 at -34.9 deg, against 3.74 at -26.7 deg for A/(1 + T) from the same blocks. The difference H (1 + T) - A is -1.4 from the dominant pole up to about 5 MHz and falls above 15 MHz, which is inp reaching inm through the pair's two gates and the tail node. A 2 mV input step showed it plainly, the transistors' output at 4 ns being 7.6 % of the way against 29.6 % for the view. The view now carries that coupling as cdiff from inp to the pair's other gate, and cin from inp to vss (1.06 pF and 1.13 pF at tt), and the generator fits cf, rswitch, cinm, cdiff and cin together to the transistors' closed loop at the pins, their input and their loop gain up to five times the crossover, with the closed loop weighted tenfold. At tt the fit gives Cf 1.11 pF and rswitch 128 Ohm, near the divider's 1.01 pF and the switch's 130 Ohm, the view's small step follows the transistors' within 0.2 % of the step through 50 ns, and the 0.1 % settling differs by 5 to 7 % over the corners (the fits redone on the transistor runs of ``signoff run signoff/chatrim.toml`` on commit eb078b0, against 5 to 9 % with the closed loop weighted threefold). The plan's network is kept and the coupling added to it, since the row it serves, the settling of the view, cannot be met without it.

Wake of the view from mid-rail
------------------------------

The first view rested its internal states at the output's null in power-down, so when pd fell its output jumped to 0.46 V within 0.2 ns and overshot the 0.2 V target before the wake time constant acted. The dominant state is now held at the level of a grounded output in power-down, and the view's wake time follows its time constant (7.0 times it, linearly, from 20 to 100 ns at tt).

Slews that the linear loop caps
-------------------------------

The generator set each slew limit by the ratio of the transistors' slope to the view's, and did not converge in eight rounds at tt. The 20 to 80 % slope of the view's full-scale step rises only slowly with its slew limit past 35 V/us, towards the slope of its linear loop near 31 V/us, since the transistors' own full-scale step at tt is barely slew-limited. The generator now takes secant steps, stops within 1 %, and moves no limit past four times its first guess.

Divider ratio in the code comparison
------------------------------------

On mismatch sample 3 at tt the transistors' mission error was -3.14, -1.02 and -5.22 mV at inp 0.125, 0.05 and 0.2 V, and the view's, with the sample's offset on its card, -0.16, 0.16 and -0.48 mV. The error grows with out, so it is the divider: the sample's tap sits at 0.2515 of out, 0.6 % above the drawn ratio. The codes bench now reads each sample's ratio from its pre-trim run (v(tap) over v(out)) and sets the view's two legs to it, with their sum kept. The five samples then agree within 0.074 mV. The ratio of sample 3 is 4.9 times the sigma of 0.119 % that 300 draws of the extracted divider alone give at tt, and the other 19 samples of the pretrim bench at tt lie within 0.28 % of the drawn ratio, so it is a far draw of the kit's rppd mismatch, not a fault of the bench. Its 5.2 mV error at inp 0.2 V is the largest output error seen on a sample, above the Python model's 99th percentile of 3.05 mV at tt, and no row holds it, because the function row runs on the part without mismatch.

Progress lines in command benches
---------------------------------

Inside the model bench the 2 us step transient took 273 s at ss_hot, against 66 s for the same deck as signoff's own bench. The bench copied the kit's .spiceinit, which leaves ngspice printing a reference value at every step into the log, on a second thread. The command benches now add num_threads=1 and norefvalue to that file, as signoff's own runs have.

Time steps of the function and trim benches
-------------------------------------------

The function and trim decks held the time step to 20 ns through 295 us. At tt a limit of 100 ns gave the same code and the same output errors to 0.1 uV with 4,740 points against 16,286, in 157 s of CPU against 413 s (both hand runs on the same loaded machine, commit 18ebe14). Both decks now take 100 ns. The mode-change decks keep 20 ns, because they read a recovery time and window averages of the supply current.
