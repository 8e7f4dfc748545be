chatrim datasheet
=================

chatrim is an offset-trimmed two-stage CMOS operational amplifier on the IHP SG13G2 low-voltage devices at 1.2 V. It is closed in a non-inverting gain of 4 by an rppd divider and drives the 2 pF hold capacitor of a sampler, with inputs from 0.05 to 0.2 V and outputs from 0.2 to 0.8 V. The first stage is a PMOS pair folded into a cascoded NMOS mirror, and the second stage is an NMOS common source whose 1.2 pF Miller capacitor returns through the output-side NMOS cascode (current-buffer compensation). The input offset is nulled by a 6-bit sign-magnitude current DAC whose code is found on the tester by a six-clock successive-approximation search and then held in fuses.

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
ibias          input     10 uA into the IP      reference current
inp            input     0.05 to 0.2 V          signal input, 0.125 V from the tester during trim
out            output    0.2 to 0.8 V           to the 2 pF hold capacitor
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

Every figure in this section comes from ``signoff run signoff/chatrim.toml`` on the tree of commit 2d07e57, unless a paragraph names another run. The core (both stages and Cc) is extracted from its layout with its wiring capacitance, and the bias, DAC, switch and divider are schematics with estimated wire loads. Minimum and maximum are taken over the nine corners of the configuration: tt (1.2 V, 27 C), ss and ff at their supply ends and -40 and 85 C, and sf and fs at 1.08 V, -40 and 85 C. The typical value is tt. Rows read on 20 mismatch samples give their extremes over the samples. Input noise is an estimate from .noise in closed loop, with the 1 kOhm source kept out.

.. include:: datasheet_characteristics.rst

The trim logic was run through the kit's stock OpenROAD flow at a 50 MHz clock, a thousand times the tester clock. The routed block has no router violation and, with a 5 % derate, a worst setup slack of 9.57 ns and hold slack of 0.36 ns with the slow library, and 9.82 ns and 0.15 ns with the fast library (bench trim_flow of the same run). Its self-checking testbench passed 58,402 checks and its reset test found no unknown output.

Model
-----

model/chatrim_model.py gives the open loop as

    H(s) = A0 (1 + s/zm) (1 - s/zr) / ((1 + s/p1) (1 + s/pm) (1 + 2 zeta s/wn + s^2/wn^2))

with the dominant pole p1 of the Miller capacitor, the complex pair wn and zeta that current-buffer compensation leaves, a doublet pm, zm of the mirror side and a right-half-plane zero zr above the pair. The feedback factor is beta0 (1 + s/zb) / ((1 + s/pb) (1 + s/ps)), the divider with Cf and the tap's load. The closed loop is H/(1 + beta H), and its 0.1 % settling time is read from the step response, taken slew-limited where the linear response is faster than the slew rate. Slew comes from the tail, fold and second-stage currents. Gain error comes from the loop gain at each input and from the divider's ratio and its mismatch. Noise is a white level and a 1/f corner fitted to the .noise run. The offset sigma sums the threshold and current-factor mismatch of the pair, the fold sources and the bottom mirror through their gm over the pair's gm, from their areas and the kit's coefficients. Its draw of 200,000 parts (seed 20261225) runs the search on every part with the DAC's own atom mismatch, then adds the half LSB of mission mode.

The command bench ``model`` fits these parameters at every corner from its own block runs (operating point, open loop, loop gain, .noise and the codes at the pins), on the extracted core, and runs its own transistor step. At tt: A0 68.9 dB, p1 37.0 kHz, pm 59.0 MHz, zm 94.2 MHz, wn 369 MHz with zeta 0.36, zr 279 MHz, beta0 0.250, zb 34.4 MHz, pb 43.6 MHz and ps 609 MHz.

.. include:: datasheet_model.rst

The model's UGF and phase margin are read at inp 0.125 V and the transistors' at the worst of three inputs. Its noise is a fit to the same .noise run, so it agrees at 1 MHz by construction. Its pre-trim sigma is 22 % below the 20 transistor samples and 13 % below 80 samples at tt (1.02 mV, design notes, Extracted core against the schematic). Its output error is that of a part without mismatch, trimmed to the ideal code.

Offset and trim
---------------

.. image:: plots/offset_code.png

The offset at the pins moves by 0.65 mV per code at tt (0.45 mV at ss_cold, 0.70 mV at ss_hot), with the half LSB of mission mode on either side of the zero codes (``make trim-codes SAMPLE=0``, tt without mismatch). The full range is 20.5 mV either way at tt and at least 13.5 mV at ss_cold.

.. image:: plots/offset_histograms.png

Over 20 transistor samples at tt the pre-trim sigma is 1.13 mV and the trimmed offset lies between -0.30 and 0.29 mV. The model's draw of 200,000 parts puts the trimmed offset between -0.36 and 0.36 mV at tt, with a sigma of 0.19 mV, and every part within 0.6 mV at every corner. No part of the draw reaches full scale.

Output error over mismatch
--------------------------

The divider sits outside the trim loop, so its own mismatch reaches the output untrimmed. The kit's rppd mismatch gives each 2 kOhm unit 0.30 % (40 samples of two units, run by hand), and the ratio of six units over two a sigma of 0.18 %, which is 1.4 mV at 0.8 V. The model adds it to the trimmed offset and to the loop-gain error (0.22 % at tt, 0.27 % at ss_hot): the 99th percentile of the worst output error at 0.05, 0.125 and 0.2 V is 4.1 mV at tt and at most 4.2 mV over the corners, and 99.99 % of the parts are within 6 mV.

``make trim-lot SAMPLES=20`` ran the tester sequence on the first 20 mismatch samples at tt, with the core extracted and every block sampled, the divider included (commit 2d07e57). Every part passed.

====== ==== ======== =========== ============== ======
sample code bits     offset (mV) worst error mV result
====== ==== ======== =========== ============== ======
1      -1   100001   0.0572      0.872          pass
2      +0   000000   0.2551      0.844          pass
3      +2   000010   0.199       2.974          pass
4      +0   000000   -0.0657     1.333          pass
5      +0   000000   0.1194      1.082          pass
6      +0   000000   -0.1336     2.447          pass
7      -0   100000   -0.2187     1.101          pass
8      +2   000010   0.0848      0.351          pass
9      +1   000001   0.0609      0.868          pass
10     +0   000000   -0.3047     1.367          pass
11     -2   100010   -0.1767     4.177          pass
12     -2   100010   -0.1532     1.165          pass
13     +2   000010   -0.1811     1.797          pass
14     +1   000001   0.1992      1.143          pass
15     -1   100001   -0.1683     1.651          pass
16     -3   100011   0.0413      2.095          pass
17     +1   000001   0.274       0.262          pass
18     -1   100001   0.2918      2.879          pass
19     +1   000001   0.2247      0.473          pass
20     +0   000000   0.1334      0.401          pass
====== ==== ======== =========== ============== ======

The largest error, 4.18 mV on sample 11, is within the model's 99th percentile.

Offset drift
------------

``make trim-drift SAMPLES=10`` trimmed the first ten samples at tt and 27 C and read each fused part at -40, 27 and 85 C (commit 2d07e57).

====== ==== ========== ========== ========== ========== ==============
sample code -40 C (mV) 27 C (mV)  85 C (mV)  drift (mV) worst error mV
====== ==== ========== ========== ========== ========== ==============
1      -1   0.3838     0.0572     -0.2840    0.341      2.164
2      +0   0.2628     0.2551     0.1821     0.073      0.844
3      +2   -0.0395    0.1990     0.3392     0.239      3.647
4      +0   -0.0545    -0.0657    -0.1423    0.077      1.333
5      +0   0.1370     0.1194     0.0385     0.081      1.295
6      +0   -0.0801    -0.1336    -0.2470    0.113      2.790
7      -0   -0.0671    -0.2187    -0.4079    0.189      2.007
8      +2   -0.1236    0.0848     0.2017     0.208      1.060
9      +1   -0.0345    0.0609     0.0758     0.095      1.353
10     +0   -0.2803    -0.3047    -0.3914    0.087      1.862
====== ==== ========== ========== ========== ========== ==============

The largest excursion from the 27 C value is 0.34 mV (sample 1, whose offset falls by 0.67 mV from -40 to 85 C, about 5.3 uV/C), and every part stays within 0.41 mV of zero. A part with a larger code drifts more, because the DAC current is fixed while gm1 falls with temperature (design notes, Systematic offset over temperature).

Curves
------

.. image:: plots/open_loop.png

.. image:: plots/loop_gain.png

.. image:: plots/step.png

The model's step starts about 2 ns early because it leaves out the source resistor, the input's capacitance and the 1 ns edge of the bench.

.. image:: plots/noise.png

Trim procedure
--------------

The tester trims every part with the trim logic's own search and then blows the code into the fuses. The search runs as rtl/README.rst (Search sequence) gives it, one decision a clock. code_out is read while start is still held. A search that ends at full scale (magnitude 31) cannot tell an offset at the end of the range from one beyond it, so such a part is reported as out of range and is not trimmed.

============== ===================================== =====================================
Pin            Tester action                         Time
============== ===================================== =====================================
vdd            ramp from 0 V to the supply           0 to 5 us
ibias          10 uA                                 from 0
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

.. image:: chatrim_core_layout.png

The core is 110.1 um by 92.4 um. The input pair, the bottom mirror pair, the NMOS cascodes and the fold sources are drawn about common centres, and Cc (28.3 um square) sits at the top right.
