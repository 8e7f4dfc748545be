Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures come from ``signoff sim signoff/chatrim.toml BENCH --corner CORNER`` on the schematic, or from the sizing scans of the same netlists run by hand with ngspice, as each entry says.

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
