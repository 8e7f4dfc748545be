chatrim datasheet
=================

chatrim is an offset-trimmed two-stage CMOS operational amplifier on the IHP SG13G2 low-voltage devices at 1.2 V. It is closed in a non-inverting gain of 4 by an rppd divider and drives the 2 pF hold capacitor of a sampler, with inputs from 0.05 to 0.2 V and outputs from 0.2 to 0.8 V. The first stage is a PMOS pair folded into a cascoded NMOS mirror, and the second stage is an NMOS common source whose 4.1 pF Miller capacitor returns through the output-side NMOS cascode (current-buffer compensation). The input offset is nulled by a 6-bit sign-magnitude current DAC whose code is found on the tester by a six-clock successive-approximation search and then held in fuses.

Block diagram
-------------

::

    ibias 10 uA --> bias --> tail, fold, cascode, load and DAC gate voltages
                                                            |
                     +--------------- core ---------------+ +----------+
    inp --+--------->| stage1  PMOS pair folded into a    |<| trimdac  |<-- code[5:0]
          |   inm -->|   cascoded NMOS mirror, buffer cxb | | 6-bit sm |<-- trim_en
          |    ^     | stage2  NMOS common source, Cc     | +----------+
          |    |     +-----------------+------------------+
          |    |                       +------- out --+----------> 2 pF load
          |  +-+----------- switch -----------+   fb  |  tap +----------+
          +->| TG inm-inp (trim), TG inm-fb   |<---+--+------| divider  |
             | TG out-detector (trim)         |    |  +----->| 6:2 rppd |
             +---------------+----------------+    +---------+----------+
                   trim_en ^ | v det
             chatrim_trim (search, code register, fuse multiplexer)

Pins
----

============== ========= ====================== ==================================================
Pin            Direction Range                  Function
============== ========= ====================== ==================================================
vdd, vss       supply    1.08 to 1.32 V         analog supply
ibias          input     10 uA into the IP      reference current, from the chip's PMOS mirror
pd             input     logic                  1 powers the amplifier down
inp            input     0.05 to 0.2 V          signal input, 0.125 V from the tester during trim
out            output    0.2 to 0.8 V           to the 2 pF hold capacitor, held at vss in power-down
clk            input     logic                  trim clock, 50 kHz on the tester
rst_n          input     logic                  asynchronous reset of the trim logic, active low
start          input     logic                  trim request
fuse_code[5:0] input     logic                  code read back from the fuses (bit 5 sign)
code_out[5:0]  output    logic                  search result for fuse programming, 0 until done
done           output    logic                  code_out is valid
============== ========= ====================== ==================================================

Inside the IP, chatrim_trim drives trim_en and code[5:0] of the analog part and reads det.

Operating conditions
--------------------

================================ ======================================
Condition                        Range
================================ ======================================
supply                           1.08 to 1.32 V
temperature                      -40 to 85 C
reference current                10 uA
load                             2 pF to vss
input (mission mode)             0.05 to 0.2 V
tester input during trim         0.125 V through 1 kOhm
================================ ======================================

Electrical characteristics
--------------------------

Every figure in this section comes from ``signoff run signoff/chatrim.toml`` on commit e0b9809, unless a paragraph names another run. Every block is extracted from its layout with its wiring capacitance, and the wiring between the blocks carries the capacitance of the macro's extraction. Minimum and maximum are taken over the nine corners of the configuration: tt (1.2 V, 27 C), ss and ff at their supply ends and -40 and 85 C, and sf and fs at 1.08 V, -40 and 85 C. The typical value is tt. Rows read on 20 mismatch samples give their extremes over the samples. Input noise is an estimate from .noise in closed loop, with the 1 kOhm source kept out.

.. include:: datasheet_characteristics.rst

The trim logic was run through the kit's stock OpenROAD flow at a 50 MHz clock, a thousand times the tester clock. The routed block has no router violation and, with a 5 % derate, a worst setup slack of 9.57 ns and hold slack of 0.36 ns with the slow library, and 9.82 ns and 0.15 ns with the fast library (bench trim_flow of the same run). Its self-checking testbench passed 58,402 checks and its reset test found no unknown output.

Large steps and stability
-------------------------

A step of inp from 0.05 to 0.2 V and back (out 0.2 to 0.8 V), through 1 kOhm into 2 pF, settles to 0.1 % within 75.9 ns (ss_hot) and overshoots by at most 0.65 mV (ff_cold, falling edge). On the rising edge the pair drives Cc with its whole tail current, and the 375 uA load, less the divider's current, lifts out faster than that at every corner, so n1 stays clear of the cascode floor. The gain margin is read wherever the loop's phase passes an odd multiple of -180 deg, because the current buffer's pair lifts the open loop by up to 3.6 dB near 280 MHz. It is at least 16.96 dB (ss_hot, inp 0.2 V).

Noise by device group
---------------------

The noise bench refers the noise of every device at 1 MHz to the input and sums it by group in power. The core's devices are grouped by the nets on their terminals, so the extracted fingers fall in the same groups as the schematic's devices.

.. include:: datasheet_noise.rst

The pair, the bottom mirror, the fold sources and the divider give nearly equal shares. The divider's share is the thermal noise of its two legs in parallel (1.5 kOhm), and a fifth to a quarter of the pair's, the mirror's and the fold sources' power at 1 MHz is induced gate noise of their large gates.

Power-down
----------

pd high cuts the reference at the ibias pin, so the chip's PMOS mirror that feeds it rises to its rail and stops. It pulls every PMOS gate line of the bias block to vdd, the shared cascode line, the bottom gate line of the reference and n1 to vss, holds out at vss through a switch of about 3 kOhm, which discharges the hold capacitor and the divider, and holds det low. pd overrides trim mode: a search that runs while pd is high gives a code that the tester must discard, and a new search after pd falls gives the undisturbed code (mode-change bench at tt). The fused code comes back on code[5:0] unchanged, since the fuses are outside the IP.

.. include:: datasheet_power_down.rst

The current is all current from vdd with pd high, the mirror's copy into the ibias pin included, read from a transient. The wake-up time runs from pd falling until out stays within 0.1 % of its final value. At ff, 85 C and 1.32 V, a crossing that no corner runs, the power-down current is 0.42 uA (``make crossings`` on the tree of commit acc2fb2, see the crossings page).

Model
-----

model/chatrim_model.py gives the open loop as

    H(s) = A0 (1 + s/zm) (1 + s/zf) (1 - s/zr) / ((1 + s/p1) (1 + s/pm) (1 + s/pf) (1 + 2 zeta s/wn + s^2/wn^2))

with the dominant pole p1 of the Miller capacitor, the complex pair wn and zeta that current-buffer compensation leaves, a doublet pm, zm of the mirror side, a second doublet pf, zf above it, and a right-half-plane zero zr set by the second stage's transconductance against the capacitance at n1. The loop gain T of the loop bench is fitted in the same form, and the closed loop is T/(1 + T) over the feedback factor beta0, the ratio of the loop gain to the open loop at DC. Its 0.1 % settling time is read from the step response, taken slew-limited where the linear response is faster than the slew rate. Slew comes from the tail, fold and second-stage currents. Gain error comes from the loop gain at each input and from the divider's ratio and its mismatch. Noise is a white level and a 1/f corner fitted to the .noise run. The offset sigma sums the threshold and current-factor mismatch of the pair, the fold sources and the bottom mirror through their gm over the pair's gm, from their areas and the kit's coefficients. Its draw of 200,000 parts (seed 20261225) runs the search on every part with the DAC's own atom mismatch, then adds the half LSB of mission mode.

The command bench ``model`` fits these parameters at every corner from its own block runs (operating point, open loop, loop gain, .noise and the codes at the pins), on the extracted core, and runs its own transistor step. At tt: A0 71.5 dB, p1 22.0 kHz, pm 29.2 MHz, zm 30.6 MHz, pf 94.7 MHz, zf 161 MHz, wn 283 MHz with zeta 0.108, zr 208 MHz and beta0 0.250. The fitted loop gain puts the closed loop's slowest pole at 22.0 MHz, beside the loop's 20.8 MHz crossover.

.. include:: datasheet_model.rst

The model's UGF is read at inp 0.125 V, and so is the transistors' beside it, the first unity crossing of the model bench's own open loop. The row model_ugf_error holds the two within 10 % at every corner, and they lie within 0.55 %. The phase margins are the model's at inp 0.125 V and the transistors' at the worst of three inputs. The model settles 8 % sooner than the transistors at tt. The closing tails agree (time constants of 7.2 and 7.1 ns), and the difference lies in the first 15 ns, where the model's single slew rate of 39.7 V/us runs ahead of the transistors. Its noise is a fit to the same .noise run, so it agrees at 1 MHz by construction. Its pre-trim sigma (0.44 mV at tt) is 15 % below the 20 transistor samples (0.52 mV), which is within the spread of a sigma read on 20 samples (design notes, Pre-trim sigma after the load change). Its output error is that of a part without mismatch, trimmed to the ideal code.

Verilog-A view
--------------

The Verilog-A view chatrim_va (views/chatrim_va.va) and its cards are checked against the transistors of the same run at every corner by the model bench, which runs the committed card of its corner through the loop, step and full-step benches and, at tt, through the noise, pd_current and wake benches, reading only the pins. The view's loop gain is that of its card's open loop and network, whose closed loop agrees with the view's own at the pins within 0.29 % up to five times the crossover. The figures below are from ``signoff run signoff/chatrim.toml`` on commit 39b4157, inside ``.ci/run`` on a fresh clone.

.. include:: datasheet_views.rst

The bench vamodel_codes runs the function sequence on both, with the trim logic in co-simulation, for five mismatch samples at tt, the view's card carrying each sample's pre-trim offset and divider ratio as the transistors give them in the same bench. The CPU time is that of ngspice with Icarus in co-simulation, on a machine shared with the rest of the run, so the ratio is printed and not held to a limit.

.. image:: plots/view_step.png

Offset and trim
---------------

.. image:: plots/offset_code.png

The offset at the pins moves by 0.59 mV per code at tt, with the half LSB of mission mode on either side of the zero codes (``make trim-codes SAMPLE=0``, tt without mismatch, commit e0b9809). The model reads one LSB as 0.49 mV at ss_cold and 0.66 mV at ss_hot. The full range is at least 17.8 mV either way at tt and at least 14.8 mV at ss_cold over 20 samples.

With every DAC atom drawn as its own device, no step from one code to the next differs from the mean step by more than 0.105 LSB (0.062 mV) over 20 samples at tt and 0.121 LSB (0.060 mV) at ss_cold, both at the step from +15 to +16 where the 16-atom weight hands over to the 32-atom weight. The largest departure from the line through the end codes is 0.150 LSB at tt and 0.174 LSB at ss_cold. These come from ``production/tester.py codes`` on samples 1 to 20 with the drawn and extracted DAC of commit da2f4ab, before the antenna ties were added, with the steps taken as the codes step now prints them (mean step from -31 to +31, -0 to +0 a whole step).

.. image:: plots/offset_histograms.png

Over 20 transistor samples at tt the pre-trim sigma is 0.52 mV and the trimmed offset lies between -0.26 and 0.28 mV. The model's draw of 200,000 parts puts the trimmed offset within 0.31 mV at tt, with a sigma of 0.17 mV, and every part within 0.6 mV at every corner. No part of the draw reaches full scale.

Output error over mismatch
--------------------------

The divider sits outside the trim loop, so its own mismatch reaches the output untrimmed. The model takes the ratio's sigma from the kit's rppd coefficients and the units' area, 0.12 % for six 1 kOhm units (4 um by 15.2 um) over two, which is 0.96 mV at 0.8 V. It adds that to the trimmed offset and to the loop-gain error (0.16 % at tt, 0.25 % at ff_hot): the 99th percentile of the worst output error at 0.05, 0.125 and 0.2 V is 3.1 mV at tt and at most 3.4 mV over the corners (ff_hot), and every part of the draw is within 6 mV.

``make trim-lot SAMPLES=20`` ran the tester sequence on the first 20 mismatch samples at tt, with the core extracted and every block sampled, the divider included (commit acc2fb2). Every part passed.

====== ==== ======== =========== ============== ======
sample code bits     offset (mV) worst error mV result
====== ==== ======== =========== ============== ======
1      -0   100000   -0.269      1.554          pass
2      +1   000001   0.1727      0.945          pass
3      -0   100000   0.1581      1.834          pass
4      +0   000000   0.1331      1.276          pass
5      +0   000000   -0.03238    1.276          pass
6      +1   000001   0.06469     0.368          pass
7      +0   000000   0.0302      1.503          pass
8      +0   000000   0.06431     0.639          pass
9      -0   100000   0.2383      0.572          pass
10     -0   100000   -0.2398     1.143          pass
11     -0   100000   -0.05637    1.389          pass
12     -0   100000   -0.2331     1.342          pass
13     +1   000001   -0.1262     1.004          pass
14     -0   100000   -0.1466     0.840          pass
15     +0   000000   0.1313      0.846          pass
16     +0   000000   0.03852     1.353          pass
17     -1   100001   -0.2202     1.935          pass
18     +1   000001   0.1335      3.176          pass
19     +1   000001   0.241       1.243          pass
20     +0   000000   0.05682     0.377          pass
====== ==== ======== =========== ============== ======

The largest error, 3.18 mV on sample 18, is within the model's 99th percentile at tt.

Offset drift
------------

``make trim-drift SAMPLES=10`` trimmed the first ten samples at tt and 27 C and read each fused part at -40, 27 and 85 C (commit acc2fb2).

====== ==== ========== ========== ========== ========== ==============
sample code -40 C (mV) 27 C (mV)  85 C (mV)  drift (mV) worst error mV
====== ==== ========== ========== ========== ========== ==============
1      -0   -0.1116    -0.2690    -0.4481    0.179      2.384
2      +1   0.1298     0.1727     0.1594     0.043      0.987
3      -0   0.3152     0.1581     -0.0235    0.181      2.467
4      +0   0.2014     0.1331     0.0217     0.111      1.468
5      +0   0.0031     -0.0324    -0.1145    0.082      1.509
6      +1   -0.0298    0.0647     0.0956     0.095      0.800
7      +0   0.0575     0.0302     -0.0442    0.074      1.534
8      +0   0.0986     0.0643     -0.0159    0.080      0.697
9      -0   0.3740     0.2383     0.0781     0.160      1.117
10     -0   -0.0972    -0.2398    -0.4059    0.166      1.919
====== ==== ========== ========== ========== ========== ==============

The largest excursion from the 27 C value is 0.18 mV (sample 3), and every part stays within 0.45 mV of zero. The parts on a zero code fall with temperature by up to 2.7 uV/C, the systematic pull of the folded stage. The two parts on code +1 fall less or rise, because the DAC current is fixed while gm1 falls with temperature (design notes, Systematic offset over temperature).

Curves
------

.. image:: plots/open_loop.png

.. image:: plots/loop_gain.png

.. image:: plots/step.png

.. image:: plots/full_step.png

The full-scale step's falling edge carries a ripple near 290 MHz while the driver slews. It is the current buffer's pair at the driver's slewing current, and it has died away before out comes within a few millivolts of its final value.

The model's settling time is compared with the transistors' in the model table above.

.. image:: plots/noise.png

Trim procedure
--------------

The tester trims every part with the trim logic's own search and then blows the code into the fuses. The search runs as rtl/README.rst (Search sequence) gives it, one decision a clock. code_out is read while start is still held. A search that ends at full scale (magnitude 31) cannot tell an offset at the end of the range from one beyond it, so such a part is reported as out of range and is not trimmed.

============== ===================================== =====================================
Pin            Tester action                         Time
============== ===================================== =====================================
vdd            ramp from 0 V to the supply           0 to 5 us
ibias          10 uA                                 from 0
pd             held low                              throughout
rst_n          held low, then released               released at 10.5 us
clk            50 kHz, 1 ns edges                    first rising edge at 11 us
start          driven high                           from 10.8 us until code_out is read
inp            0.125 V through 1 kOhm                throughout
trim_en        rises inside the IP                   31 us
done           read                                  rises at 151 us
code_out[5:0]  read, fuses blown                     from 201 us, start still high
============== ===================================== =====================================

In mission mode the blown code is read back on fuse_code with start low. The make targets of the production procedure run the same sequence on a simulated part (a corner of the configuration and a mismatch seed numbered as signoff numbers them).

==================== =============================================================================================================== ==========================
Target               Action                                                                                                          Exit status
==================== =============================================================================================================== ==========================
``make trim``        the search on one part, the fuse code written to a file                                                         0 trimmed, 1 out of range
``make trim-verify`` mission mode on that code, the offset at 0.125 V and the error at 0.05, 0.125 and 0.2 V against 0.6 mV and 6 mV 0 pass, 1 fail
``make trim-lot``    both on samples 1 to SAMPLES, with a table and the yield                                                        0 all pass, 1 a part fails
``make trim-drift``  parts trimmed at the corner's temperature, read at TEMPS                                                        0 measured
``make trim-codes``  offset at the pins for every code on one part                                                                   0 measured
==================== =============================================================================================================== ==========================

Every target exits with 2 on an ngspice error, a missing or unreadable table, or a code file that can't be read.

Layout
------

.. image:: chatrim_amp_layout.png

The amplifier is delivered as the macro chatrim_amp, 242.1 um by 293.8 um (71,130 um2), with its GDS and LEF. The four leaves sit in a row above the core and are joined by Metal4 tracks and Metal3 stubs in the channel between, and the switch lies straight above the core's inm pin. The blocks take 33,251 um2 of the outline.

================ ========== ========== ============
Cell             Width      Height     Area
================ ========== ========== ============
chatrim_core     159.3 um   146.3 um   23,295 um2
chatrim_bias     43.8 um    64.5 um    2,828 um2
chatrim_trimdac  51.4 um    89.6 um    4,605 um2
chatrim_switch   28.5 um    14.7 um    418 um2
chatrim_divider  77.4 um    27.2 um    2,105 um2
================ ========== ========== ============

Every pin is on Metal4 at the right edge, 2 um deep, at the heights below (from the macro's lower edge). Signal pins are 0.5 um wide, out 0.6 um, and vdd and vss 1.5 um.

=================== ================================
Pin                 Height
=================== ================================
inp                 166.8 um
out                 170.6 um
vdd, vss            172.2 um, 174.3 um
tap, fb             177.4 um, 181.5 um
det, trim_en        184.1 um, 185.2 um
code0 to code5      186.3 to 191.8 um, 1.1 um apart
ibias, pd           194.0 um, 195.1 um
=================== ================================

pd, trim_en and code5 to code0 each carry an antenna tie inside the macro, an NMOS held off whose drain adds about 1 fF and well under a nanoamp of leakage to the line. The LEF blocks Metal1 to TopMetal1 over the macro, and TopMetal2 is free for the chip's routing.

The macro carries no metal fill, and the chip's fill must keep off its outline on every layer from Activ to TopMetal1. The input pair, the mirror, the DAC array, the bias copies and the divider all rely on matching, Cc and Cf on known capacitance, and the channel carries inp, inm, tap and fb. The kit's density rules (35 % over the chip, 25 % in every 800 um window) are met by the chip's fill around the macro.

.. image:: chatrim_core_layout.png

The core is 159.3 um by 146.3 um. The input pair, the bottom mirror pair, the NMOS cascodes and the fold sources are drawn about common centres, and Cc (52 um square) sits at the top right above the load.
