# chatrim

chatrim is an offset-trimmed two-stage CMOS operational amplifier on the IHP SG13G2 low-voltage devices at 1.2 V. It is closed in a non-inverting gain of 4 by an rppd divider and drives the 2 pF hold capacitor of a sampler, with inputs from 0.05 to 0.2 V and outputs from 0.2 to 0.8 V. The first stage is a PMOS pair folded into a cascoded NMOS mirror, and the second stage is an NMOS common source. The second stage is compensated by a current buffer: the 4.1 pF Miller capacitor returns into the source of the output-side NMOS cascode. A 6-bit sign-magnitude current DAC injects its correction into the same low-impedance cascode sources. Its code is found on the tester by a six-clock successive-approximation search in SystemVerilog and is then held in fuses.

```
 ibias 10 uA ──► bias ──► tail, fold, cascode, load and DAC gate voltages
                                                         │
                  ┌──────────────── core ──────────────┐ ┌┴──────────┐
 inp ──┬─────────►│ stage1  PMOS pair folded into a    │◄┤ trimdac   │◄── code[5:0]
       │   inm ──►│   cascoded NMOS mirror, buffer cxb │ │ 6-bit s-m │◄── trim_en
       │    ▲     │ stage2  NMOS common source, Cc     │ └───────────┘
       │    │     └─────────────────┬──────────────────┘
       │    │                       └──────── out ──┬──────────► 2 pF load
       │  ┌─┴──────────── switch ────────────┐  fb  │ tap ┌──────────┐
       └─►│ TG inm-inp (trim), TG inm-fb     │◄───┬─┼─────┤ divider  │
          │ TG out-detector (trim), inverters│◄out│ └────►│ 6:2 rppd │
          └──────────────┬───────────────────┘    └───────┴──────────┘
                trim_en ▲│▼ det
          chatrim_trim (search, code register, fuse multiplexer)
```

## Results

Every figure below comes from `signoff run signoff/chatrim.toml` on commit e0b9809, where every block is drawn, each is extracted from its layout with its wiring capacitance, and the wire loads between them are those of the macro's extraction. The configuration runs the four corners of the specification (tt; ss at 1.08 V, -40 and 85 C; ff at 1.32 V, -40 C), a fast and hot corner at 1.08 V (ff_hot, kept from the crossings), and four skewed corners (sf and fs at 1.08 V, -40 and 85 C). The model's figures are marked as such. The datasheet, doc/datasheet.rst, gives every row's minimum, typical and maximum and the curves.

| Row | Limit | Worst | Where | Design goal | Status |
|---|---|---|---|---|---|
| open-loop DC gain (worst of out 0.2, 0.5, 0.8 V) | at least 60 dB | 64.1 dB (68.2 dB at tt) | ff_hot | 62 dB at every corner, 66 dB missed at the hot corners | met |
| open-loop unity-gain frequency | at least 50 MHz | 61.5 MHz (77.1 MHz at tt) | fs_hot | 55 MHz | met |
| loop phase margin, divider closed | at least 60 deg | 68.9 deg (75.0 deg at tt) | ff_cold | 65 deg | met |
| loop gain margin, divider closed (own row) | at least 10 dB | 16.96 dB (17.69 dB at tt) | ss_hot | | met |
| 0.3 to 0.7 V step settled to 0.1 % | at most 150 ns | 75.3 ns (54.9 ns at tt) | ss_hot | 110 ns | met |
| 0.2 to 0.8 V step settled to 0.1 % (own row) | at most 150 ns | 75.9 ns (55.5 ns at tt) | ss_hot | | met |
| 0.2 to 0.8 V step, overshoot (own row) | at most 6 mV | 0.65 mV (0.10 mV at tt) | ff_cold, falling edge | | met |
| function, error against 4 x input after trim | at most 6 mV | 1.12 mV at tt, 1.16 mV worst | sf_cold | | met |
| offset after trim, 20 samples | within 0.6 mV | -0.26 to 0.28 mV | tt | 0.45 mV | met |
| pre-trim offset sigma, 20 samples (reported) | none | 0.52 mV at tt, 0.55 mV worst | | | reported |
| trim range, full positive code | at least 12 mV | 14.87 mV | ss_cold | 13 mV | met |
| trim range, full negative code | at most -12 mV | -14.78 mV | ss_cold | 13 mV | met |
| pre-trim sigma over the smaller range | at most 0.25 | 0.035 | ff_cold | | met |
| supply current, mission mode | at most 1.5 mA | 1.075 mA | tt | at most 1.2 mA | met |
| input pair headroom at inp 0.05 V (own row) | at least 0.05 V | 0.126 V | sf_cold | | met |
| n1-side cascode headroom (own row) | at least 0.05 V | 0.083 V | ff_hot, inp 0.2 V | | met |
| fold source and cascode headroom (own row) | at least 0.05 V | 0.058 V | ss_cold, inp 0.05 V | | met |
| second-stage load headroom at out 0.8 V (own row) | at least 0.05 V | 0.090 V | ff_hot | | met |
| bias lines against their design (own row) | within 5 % | 1.31 % | ff_hot | | met |
| power-down current, reference included (own row) | at most 1 uA | 0.38 uA (0.015 uA at tt) | ff_hot | | met |
| wake-up from power-down to 0.1 % (own row) | at most 5 us | 0.65 us (0.58 us at tt) | ss_hot | 2 us at tt | met |
| mode changes with the trim logic (own rows, tt) | recovery 6 mV, same code, no extra current | 0.81 mV, same code, -0.001 uA | tt | | met |
| mode changes on a part whose code keeps two bits (own rows, tt) | same code, two kept bits | same code (+3), two bits | tt | | met |
| input noise at 1 MHz (stretch, .noise estimate) | at most 12 nV/rtHz | 9.83 at tt, 11.39 worst | ss_hot | | met, printed only |
| supply rejection at 1 MHz (stretch) | at least 40 dB | 48.7 dB at tt, 46.1 dB worst | sf_hot | | met, printed only |
| model 0.1 % settling against the transistor step | within 15 % | 8.31 % at tt (0.98 to 11.9 % over the corners, printed only) | tt | | met |
| model UGF against the transistors' open loop (own row) | within 10 % | 0.55 % (0.15 % at tt) | ff_cold | | met |
| model, parts within 0.6 mV after trim, 200,000 drawn (own row) | at least 99.9 % | 100 % | every corner | | met |
| Verilog-A view against the transistors: crossover, phase margin, 0.1 % settling, slopes (own rows) | 10 %, 3 deg, 10 %, 10 % | 1.06 %, 0.83 deg, 6.86 %, 0.88 % | every corner, run of 39b4157 | | met |
| Verilog-A view at tt: noise, power-down and wake, fused codes of 5 samples (own rows) | 10 %, 20 %, none over 1 LSB or 1 mV | 0.03 %, 0.62 %, none | tt, run of 39b4157 | | met |
| xschem testbenches of both views, out against 4 x 0.125 V (own rows) | within 6 mV | -0.81 mV, -0.81 mV | tt, run of 39b4157 | | met |
| trim logic bench, failed checks | 0 | 0 of 58,402 | Icarus | | met |
| reset test, unknown outputs | 0 | 0 | Icarus | | met |
| flow, router violations | 0 | 0 | routed at 50 MHz | | met |
| flow, setup slack with 5 % derate | at least 0 | 9.57 ns slow, 9.82 ns fast | slow library | | met |
| flow, hold slack with 5 % derate | at least 0 | 0.36 ns slow, 0.15 ns fast | fast library | | met |

The input noise by device group, from the same run (nV/rtHz at the input, 1 MHz):

| Corner | Total | Pair | Bottom mirror | Fold sources | Divider | Switch | Bias |
|---|---|---|---|---|---|---|---|
| tt | 9.83 | 4.72 | 5.26 | 4.55 | 4.99 | 0.85 | 0.53 |
| ss_hot | 11.39 | 5.50 | 6.00 | 5.35 | 5.74 | 1.16 | 0.70 |
| ff_hot | 11.05 | 5.40 | 5.91 | 5.40 | 5.21 | 1.05 | 0.69 |

The locked mode-change rows run on the part without mismatch, whose search ends on +0, and signoff can pin no mismatch seed, so the rows pd_search_code_offset and offset_code_bits run the same sequence on a part with 1.9 mV in series with the core's inp, whose search keeps bits 1 and 0 (design notes, Mode changes on a kept bit). The gain goal of 66 dB is missed at out 0.2 V at the hot corners, where the second-stage device sits at its knee (doc/design_notes.rst, Folded first stage).

When the blocks were first drawn, `signoff run signoff/chatrim.toml` on commit c4fcacc (each block extracted, the measured wire loads between them) met every row at every corner, and the figures moved little from those of acc2fb2, where only the core was drawn:

| Row | Blocks as schematics (acc2fb2) | Blocks drawn (c4fcacc) |
|---|---|---|
| open-loop DC gain, worst | 63.7 dB | 63.67 dB |
| unity-gain frequency, worst | 62.2 MHz | 62.32 MHz |
| phase margin, worst | 67.8 deg | 67.72 deg |
| 0.1 % settling, worst | 75.5 ns | 75.3 ns |
| function error, worst | 1.20 mV | 1.204 mV |
| offset after trim, 20 samples at tt | -0.27 to 0.24 mV | -0.271 to 0.207 mV |
| pre-trim sigma at tt, worst corner | 0.45 mV, 0.48 mV | 0.449 mV, 0.477 mV |
| trim range at ss_cold | 14.9 mV, -14.9 mV | 14.85 mV, -14.88 mV |
| bias lines, worst | 1.31 % | 1.31 % |
| power-down current, worst | 0.37 uA | 0.371 uA |
| wake, worst | 0.64 us | 0.645 us |
| input noise at 1 MHz, worst (stretch) | 11.39 nV/rtHz | 11.39 nV/rtHz |
| supply rejection at 1 MHz, worst (stretch) | 46.3 dB | 46.1 dB |
| model settling against the transistors, worst | 8.9 % | 9.21 % |

Each drawn block and the macro have a configuration of their own, which checks the cell with the kit's DRC deck and LVS and runs its one locked row with that cell extracted and the other blocks loaded as schematics (the macro runs whole). From `signoff run` of each configuration on the tree of commit e0b9809, each ends in SIGNOFF PASS:

| Configuration | Locked row | Worst | Where | Limit |
|---|---|---|---|---|
| signoff/chatrim_core.toml | core_ugf | 61.7 MHz (77.0 MHz at tt) | ss_hot | at least 50 MHz |
| signoff/chatrim_bias.toml | bias_ugf | 61.9 MHz | ss_hot | at least 50 MHz |
| signoff/chatrim_trimdac.toml | trimdac_range_pos | 17.87 mV over 20 samples | tt | at least 12 mV |
| signoff/chatrim_switch.toml | switch_function_typ | 1.12 mV | tt | at most 6 mV |
| signoff/chatrim_divider.toml | divider_settling | 75.5 ns | ss_hot | at most 150 ns |
| signoff/chatrim_amp.toml | amp_phase_margin | 68.9 deg (4 corners up to 79.5 deg) | ff_cold | at least 60 deg |

`signoff/pending` lists every row and part that is not met or not built, with its reason, and CI prints it.

## Set-up

The project needs the machine's ngspice 45, Icarus Verilog 13, OpenVAF and xschem 3.4.7, the IHP SG13G2 kit under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME` with the OpenROAD and Yosys that it calls, Python 3 with NumPy, pytest and gdstk, the Python in `PYTHON_EXE` with KLayout's module and gdstk (the layout script takes the kit's MIM PCell from it), and the sign-off command `signoff`. The datasheet's script also needs matplotlib, which CI does not install because CI does not draw the curves. signoff judges every row of the specification, the layout's DRC and LVS, and the planted faults. Only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

```
make main    # the whole circuit at tt with the trim logic: power-up, search, mission mode at 0.05, 0.125 and 0.2 V
make test    # every block's layout and the macro, pytest, the own rule and antenna checks, then signoff run on every configuration in signoff/
```

`make main` prints the trim code, the input offset at the pins in mission mode, and the output at each of the three inputs. `make test` builds the co-simulation image of the trim logic (`make rtl`), every block's GDS, the macro and its LEF (`make layout`), and the views (`make views`: the Verilog-A view's OSDI object and the xschem testbenches' decks) first. It runs signoff/chatrim.toml beside the other six configurations, which run one after another, and prints each log in turn. `make kit-rules` measures LU.b and the wide-metal spacing rules on every drawn cell, `make antenna` runs the kit's antenna deck on each, `make wire-loads` measures the wiring between the blocks on the macro's extraction and writes it into spice/chatrim_amp.spice (`make wire-loads-check`, part of `make test`, fails when the committed loads are out of date), `make crossings` runs the short benches at the crossings of the ranges and rewrites doc/crossings.rst, and `make sizing` regenerates the gm/ID tables in `sizing/tables`.

| Target | Action |
|---|---|
| `make logic-bench`, `make logic-reset` | the trim logic's self-checking testbench and its reset test in Icarus |
| `make flow` | the trim logic through the stock OpenROAD flow, timed at the slow and fast libraries |
| `make trim`, `make trim-verify`, `make trim-lot` | the production trim on a simulated part or a lot (section Production trim) |
| `make trim-drift`, `make trim-codes` | offset of trimmed parts over temperature, and offset against every code |
| `python3 doc/datasheet_figures.py` | the datasheet's curves and tables from build/signoff/chatrim and build/production |

## Blocks

| Block | File | Contents |
|---|---|---|
| bias | spice/chatrim_bias.spice | low-voltage cascoded 10 uA reference (shared cascode line ncas), copies of 5 um fingers each with its cascode (tail 10 uA, load 30 uA, fold 10 uA, DAC 10 uA), plain cascode gate copies, wide-swing tail and fold references, the power-down switches |
| input stage | spice/chatrim_stage1.spice | 240 uA cascoded PMOS tail, PMOS pair 480 um by 1 um with bulks at vdd, 160 uA cascoded PMOS fold sources, NMOS cascode mirror (520 um by 2 um bottom pair, 240 um by 2 um cascodes) |
| second stage | spice/chatrim_stage2.spice | NMOS common source 25 um by 0.13 um, one 450 um by 1 um PMOS load (375 uA), the power-down pull-down of n1 |
| core | spice/chatrim_core.spice | both stages and the 4.1 pF Cc, top plate on out and bottom plate on cxb |
| trim DAC | spice/chatrim_trimdac.spice | binary sources of 2 to 32 atoms (one LSB is two atoms of 0.63 uA), a one-atom half LSB in mission mode, NMOS steering sized with each weight |
| switch | spice/chatrim_switch.spice | three transmission gates, the mode inverter, the detector park devices, the inverter pair and the power-down switch on out |
| divider | spice/chatrim_divider.spice | eight 1 kOhm rppd units, six above the tap and two below, and a 1.0 pF MIM across the top leg that balances the tap's load |
| amplifier | spice/chatrim_amp.spice | the blocks, antenna ties at the logic inputs, and the wire loads between the blocks measured on the macro's extraction, tap and fb as ports |
| top | spice/chatrim.spice | chatrim_amp with fb tied to tap |
| layout | layout/chatrim_*.py | one gdstk script a block and one for the macro, each drawing from its netlist's sizes with the steps of layout/drawing.py |
| LEF and wire loads | layout/lef.py, layout/wire_loads.py | the macro's LEF from its GDS, and the wire loads from the extractions |
| DAC atoms | spice/trimdac_atoms.py | types out the 63 atom instances of spice/chatrim_trimdac.spice |
| trim logic | rtl/chatrim_trim.sv | search, code register, fuse multiplexer (see rtl/README.rst) |
| logic benches | benches/logic/ | self-checking testbench around a model of the amplifier and detector, reset test |
| flow | flow/ | OpenROAD-flow-scripts configuration, constraints and the script that times the routed block |
| model | model/ | the model's equations, its block decks and its bench |
| production | production/ | the tester sequence on a simulated part and its deck templates |

## Layout

Every block is drawn by its own gdstk script under `layout/`, which reads each width, length, finger count and capacitor size from the block's netlist and imports the drawing steps (the canvas that keeps each shape's net, rows of fingers with their dummies and tracks, ties, wells and the kit's PCells through KLayout's Python) from `layout/drawing.py`. Each leaf brings every port down to its lower edge as a labelled Metal3 trunk. `make layout` writes every GDS under build/gds and the macro's LEF under build/lef, and `make layout-png` renders the pictures below.

The core is drawn by `layout/chatrim_core.py`, which reads every width, length and finger count and the size of Cc from the three core netlists, draws the transistors and wiring with gdstk, and takes the MIM from the kit's PCell through KLayout's Python. It writes build/gds/chatrim_core.gds, 159.3 um by 146.3 um (23,295 um2). The input pair is an ABAB/BABA array over two rows beside the tail, and the bottom mirror pair is an ABBA/BAAB array over two rows centred under the pair, so that cxa and cxb run down its middle. The NMOS cascodes, the fold cascodes and the fold sources are ABBA rows, and the load sits above the fold sources in their well. Every row ends in dummies tied to its rail, p+ tie strips run between the NMOS rows and split each two-row array, and a tie ring surrounds each n-well. Cc sits at the top right above the load, with its bottom plate on cxb. The power-down switch of n1 sits above the driver, with its drain on the driver's gate line. Trunks are sized for their branch currents at 0.5 mA/um. Every port is labelled on Metal3 at the cell's edge, and n1, a and tail carry labels for the benches' probes. `make layout-png` renders the picture below.

The bias block keeps the reference and the NMOS copies on ngate in one interdigitated row with dummies at both ends (xnload, xntail, xnfold, xnref, xndac, xnload, xnload), so that each copy sees the reference's surroundings, with the cascode rows above it and the PMOS diodes in one n-well above those. The rppd that sets the cascode line runs straight up the right edge. The trim DAC draws its 63 atoms and one spare dummy in an 8 by 8 array inside a ring of 36 dummies. The 32-atom weight takes a checkerboard, the 16, 8 and 4-atom weights sit in pairs mirrored through the centre, and the two LSB atoms and the half-LSB atom sit at the centre, so every weight's centroid lies at or within half a pitch of the array's centre. The steering switches and the code inverters sit below the array, with cxa and cxb side by side. The switch places the mission gate (xmn1) beside the inm pin, with inm on its eight inner drain columns. The divider draws its ten rppd units in one row (dummy, xr1, xr2, xr3, xr8, xr7, xr6, xr5, xr4, dummy), so the lower leg sits at the centre, with Cf to the right and tap kept along the lower edge, away from out.

| Cell | Width | Height | Area |
|---|---|---|---|
| chatrim_core | 159.3 um | 146.3 um | 23,295 um2 |
| chatrim_bias | 43.8 um | 64.5 um | 2,828 um2 |
| chatrim_trimdac | 51.4 um | 89.6 um | 4,605 um2 |
| chatrim_switch | 28.5 um | 14.7 um | 418 um2 |
| chatrim_divider | 77.4 um | 27.2 um | 2,105 um2 |
| chatrim_amp | 242.1 um | 293.8 um | 71,130 um2 |

`layout/chatrim_amp.py` places the four leaves in a row above the core and joins them with straps in a channel between. Each net has one Metal4 track across the channel, reached by Metal3 stubs from the leaves' pins above and the core's pins below, and a column on the left takes vss, pd, vbpf and vbpfc down to the core's lower edge. The switch is placed so that its inm pin lies straight above the core's, so inm crosses the channel as one Metal3 wire. inp, tap and fb keep 1.5 um more space to their neighbours. The supply rails are 1.5 um wide and out is 0.6 um, both sized at 0.5 mA/um for the current they carry. Every port is a pin on Metal4 at the right edge. The logic inputs that reach only gates inside the macro (pd, trim_en, code5 to code0) each carry an antenna tie under its track: an NMOS (1 um by 0.5 um) held off with gate, source and bulk on vss, whose drain gives the net the diffusion that the kit's antenna rule asks for, beside a substrate tie. `layout/lef.py` writes the LEF from the GDS: CLASS BLOCK, the size, every pin with its use and direction, and one obstruction over each metal's extent, which on Metal4 stops at the pins.

![layout of chatrim_amp](doc/chatrim_amp_layout.png) ![layout of chatrim_core](doc/chatrim_core_layout.png)

| Pin | Side | Layer | Width | y |
|---|---|---|---|---|
| inp | right | Metal4 | 0.5 um | 166.8 um |
| out | right | Metal4 | 0.6 um | 170.6 um |
| vdd | right | Metal4 | 1.5 um | 172.2 um |
| vss | right | Metal4 | 1.5 um | 174.3 um |
| tap | right | Metal4 | 0.5 um | 177.4 um |
| fb | right | Metal4 | 0.5 um | 181.5 um |
| det | right | Metal4 | 0.5 um | 184.1 um |
| trim_en | right | Metal4 | 0.5 um | 185.2 um |
| code0 to code5 | right | Metal4 | 0.5 um | 186.3 to 191.8 um, 1.1 um apart |
| ibias | right | Metal4 | 0.5 um | 194.0 um |
| pd | right | Metal4 | 0.5 um | 195.1 um |

The wiring between the blocks is measured by `make wire-loads`, which extracts the macro and each block and writes the difference on each net into spice/chatrim_amp.spice as a wire load. Every row of signoff/chatrim.toml runs with each block extracted and these loads between them, and signoff/chatrim_amp.toml judges the phase margin once on the whole macro's extraction.

| Net | Wiring between the blocks |
|---|---|
| inp | 13.5 fF |
| inm | 3.5 fF |
| cxa | 11.8 fF |
| cxb | 11.8 fF |
| out | 27.5 fF |
| tap | 5.6 fF |
| fb | 12.5 fF |

The macro carries no metal fill. The kit's density rules are global (35 % of every metal over the chip) and local over 800 um windows (25 %), so they are met once, on the chip, by the kit's filler. The chip must keep its fill off the macro's outline (prBoundary, 189/4) on every layer from Activ to TopMetal1: the core's input pair, mirror and Cc, the DAC's array, the bias copies and the divider with Cf all depend on matching or on a known capacitance, and the channel carries inp, inm, tap and fb. The macro draws no no-fill markers itself, because Magic reads the kit's marker layers (datatype 23) as drawn layers: on Activ and GatPoly they fail LVS, and on the metals they cut the extracted capacitance of inp from 124 fF to 57 fF. TopMetal2 is free over the macro.

`layout/kit_rules.py` measures two of the kit's rules on every drawn cell and on the macro: LU.b (every point of N+ active outside an n-well within 20 um of a substrate tie) and the wide-metal spacing rules of Metal1 to Metal5 and TopMetal2. The worst LU.b distances are 14.8 um in the core, 4.3 um in the bias block, 9.4 um in the DAC, 4.5 um in the switch and 16.6 um in the macro (at the antenna ties), and no spacing rule is violated. The divider holds no N+ active, so it runs with `--passive`, which reports LU.b as none and fails if N+ active is found. The check is stricter than the kit's deck on both rules, which is why the planted layout fault of the core (the tie strip between the NMOS cascodes and the mirror left out, 27.8 um) is caught by it and not by the kit's DRC. The planted fault of the divider draws Cf at 22 um square against the netlist's 26 um, which LVS refuses. signoff runs no antenna check, so `make antenna` runs the kit's KLayout antenna deck on all six cells, and it finds nothing.

## Ports

| Port | Direction | Range | Use |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | analog supply |
| ibias | input | 10 uA into the IP | reference current, from the chip's PMOS mirror |
| pd | logic input | vss or vdd | 1 powers the amplifier down |
| inp | input | 0.05 to 0.2 V | signal, 0.125 V from the tester during trim |
| out | output | 0.2 to 0.8 V | to the 2 pF hold capacitor, held at vss in power-down |
| trim_en | logic input | vss or vdd | 1 selects trim mode |
| code5 to code0 | logic input | vss or vdd | code5 is the sign, code4 to code0 the magnitude |
| det | logic output | vss or vdd | 1 when out is above the detector threshold, 0 in power-down |

chatrim_amp adds tap (the divider's middle node) and fb (the switch's feedback input).

## Trim

In trim mode the switch shorts inm to inp, opens the loop and joins out to the detector. The search reads det one clock after trim_en rises, sets the sign so that the correction opposes the offset, then tries each magnitude bit from the top and keeps it while det keeps its first value. Sign 0 steers the DAC into cxb and raises the input offset. In mission mode the half LSB joins the correction, so the fused code rounds. The offset is read as v(inp) - v(inm) at the amplifier's own pins in closed loop with inp at 0.125 V. The benches hold start three clocks past done, as a tester does while it blows the fuses.

## Benches

Each bench is a plain ngspice deck under `benches/`, with inp driven through 1 kOhm with 1 ns edges, the 2 pF load drawn as a cap_cmim and the 10 uA reference from the bench. `benches/measure.py` reads what each deck writes and prints the figures. The trim and function benches run the logic by d_cosim with Icarus at a 50 kHz clock, start from a supply ramp with reset held, and drive the analog pins through transistor buffers on vdd. The bias block has no self-biased loop, so no start-up row applies, and the supply ramp of the function bench shows the power-up. The benches that exercise pd drive ibias from a PMOS mirror on vdd, as the chip does, because an ideal source into the opened pin has no solution, and count every current from vdd, the mirror's copy into the pin included. The rppd units make thermal noise in .noise: one 3 kOhm unit run alone at typical gave 7.05 nV/rtHz, as 4kTR does. The headroom rows are voltages between labelled nets, so they hold on the extracted core: each subtracts the largest saturation voltage of its devices over the corners on the schematic (0.15 V for the pair, 0.165 V for the NMOS cascode, 0.365 V for the fold source and its cascode, 0.19 V for the load).

| Bench | Rows | Analysis |
|---|---|---|
| openloop | dc_gain, ugf, pair_margin, fold_margin, fold_top_margin, load_margin | chatrim_amp, inductor servo from tap to fb, AC at inp 0.05, 0.125 and 0.2 V |
| loop | phase_margin | chatrim_amp, Tian injection between tap and fb at the same three inputs |
| step | settling | closed-loop transient, 0.3 to 0.7 V and back |
| idd | supply_current | transient in mission mode |
| pretrim | offset_pretrim, trim_range_pos, trim_range_neg, trim_range_sigmas | DC at codes +0, -0, +31 and -31, and the detector threshold |
| trim | offset_trimmed | transient with the logic, 20 mismatch samples |
| function | function_typ, function | transient with the logic, then the three mission inputs |
| noise, psrr | stretch rows | .noise and AC in closed loop, .noise by device at 1 MHz |
| pd_current | pd_current | transient in power-down, ibias from a PMOS mirror |
| wake | wake | transient, pd falls at inp 0.05 and 0.2 V, ibias from a PMOS mirror |
| modechange | pd_mission_recovery, pd_search_code, pd_trim_current | transient at tt with the logic: pd in mission mode, pd during a search then a new search, pd with trim_en high |
| bias | bias_lines | operating point in mission mode |
| model (command) | model_settling, model_posttrim_yield, model_settling_corners, model_ugf_error, vamodel_crossover_error, vamodel_pm_error, vamodel_settle_error, vamodel_slope_error, vamodel_noise_error, vamodel_pd_error | block runs, fit, model figures and its own transistor step, every corner, then the Verilog-A view's card through the loop, step and full-step benches at the pins, and at tt the noise, pd_current and wake benches |
| vamodel_codes (command) | vamodel_code_mismatches | the function sequence with the logic on the transistors and on the Verilog-A view, five mismatch samples at tt |
| xschem_chatrim, xschem_chatrim_va | xschem_chatrim_error, xschem_chatrim_va_error | operating point of each xschem testbench as netlisted by `make views`, at tt |
| trim_logic, trim_reset (command) | logic_bench, logic_reset | Icarus, no corner |
| trim_flow (command) | flow_violations, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | OpenROAD flow and OpenSTA, no analog corner |

The noise bench runs .noise twice. The sweep from 10 kHz to 10 MHz gives input_noise_nv, and a run at 1 MHz alone writes the output noise of every device. The post reads the netlist that the run used (run.sp and cells.spice in the run folder), sums the devices' totals in power by group and refers each group to the input through the gain at 1 MHz. The parts that ngspice prints under each total are never added. The core's devices are grouped by the nets on their terminals, because the extracted core has one renamed device a finger, and the other blocks are grouped by instance.

| Group | Devices |
|---|---|
| pair | core PMOS with the gate on inp or inm |
| mirror | core NMOS with the gate on cxa and a terminal on vss |
| fold | core PMOS with the gate on vbpf |
| cascode | core PMOS with the gate on vbpfc, core NMOS with the gate on a |
| tail | core PMOS with the gate on vbp or vbpc |
| stage2 | core NMOS with the gate on n1 and PMOS with the gate on vbpl, each with a terminal on out |
| core_other | the rest of the core: dummies, the power-down device and the series resistance of Cc |
| divider, switch, bias, dac | every device of the block |
| other | everything outside the blocks, such as the load capacitor |

Each group is printed as noise_GROUP_nv, and their sum in power as noise_groups_nv. The post fails when the sum differs from input_noise_nv by more than 1 %, when a noise vector belongs to no device of the netlist, or when a MOS device or an rppd unit has no noise in the run.

The bias bench takes the operating point in mission mode and probes the bottom device of each NMOS copy in the bias block by name. That holds only while the bias block is simulated from its schematic: an extracted block renames its devices, so the bench must find them by their nets, as the noise post does, once the block is drawn. The post finds each copy's line through its cascode on ncas and sets its design to the reference current times the copy's width over the reference's width at the same length (10 uA on vbp, vbpf and vbpd, 30 uA on vbpl, 5 uA on vbpc and 10 uA on vbpfc). The row bias_lines takes the worst deviation of the cascoded lines. The plain copies on vbpc and vbpfc are printed only, since only their voltage matters.

Design failures met on the way, with their causes and fixes, are in doc/design_notes.rst, the review findings with the run that covers each are in doc/design_review.rst, and the figures at the crossings of the ranges are in doc/crossings.rst.

## Model

`model/chatrim_model.py` holds the model's equations: the open loop with its dominant pole, the non-dominant complex pair of the current buffer, the mirror side's doublet, a second doublet above it and a right-half-plane zero near 200 MHz, the loop gain in the same form, the closed-loop step T/(1 + T) and its 0.1 % settling time, slew from the tail, fold and load currents, gain error from the loop gain and from the divider's ratio and its mismatch, noise as a white level and a 1/f corner, and the offset from the devices' areas and the kit's mismatch coefficients through the gm ratios of the folded stage. The trim part of the model runs the search on 200,000 drawn parts with the DAC's own atom mismatch and adds the half LSB of mission mode.

The command bench `model` (model/model_bench.py) takes the model's parameters at each corner from its own block runs on the netlist that signoff hands it, with the core extracted: device operating points read through the flattened core netlist, the open loop at three inputs, the loop gain, .noise, and the offset at the four end codes. It fits the open loop and the loop gain, each in the open loop's form, closes the fitted loop gain, runs its own transistor step, and prints the model's figures beside the transistors' settle time. The feedback factor beta0 is the ratio of the two runs at DC. The design notes (Right-half-plane zero, Model of the loop) give the cause of the right-half-plane zero and why the loop gain is fitted directly rather than as the product of the open loop and a fitted feedback factor.

## Views

The chip team gets chatrim in the views below. Each is built from one source and checked by a row of signoff/chatrim.toml or by its own configuration.

| View | File | Built by | Checked by |
|---|---|---|---|
| SPICE subcircuit | spice/chatrim.spice and the blocks it instantiates | hand-written | every row of signoff/chatrim.toml, with every block extracted |
| Layout and LEF | build/gds/chatrim_amp.gds, build/lef/chatrim_amp.lef | `make layout` (layout/chatrim_amp.py, layout/lef.py) | signoff/chatrim_amp.toml (DRC, LVS, LEF, amp_phase_margin) |
| Verilog-A model | views/chatrim_va.va and one card a corner, views/cards/chatrim_va_CORNER.mod | `make views` compiles it with OpenVAF into build/views/chatrim_va.osdi; `make cards RUN="..."` writes the cards | vamodel_crossover_error, vamodel_pm_error, vamodel_settle_error, vamodel_slope_error, vamodel_noise_error, vamodel_pd_error, vamodel_code_mismatches |
| xschem symbols | views/xschem/chatrim.sym and chatrim_va.sym, with the testbenches tb_chatrim.sch and tb_chatrim_va.sch | `make views` netlists each testbench with xschem into build/views/xschem | xschem_chatrim_error, xschem_chatrim_va_error |
| Python model | model/chatrim_model.py | fitted at every corner by the model bench | model_settling, model_ugf_error, model_posttrim_yield |
| RTL | rtl/chatrim_trim.sv | `make rtl` (Icarus), `make flow` (OpenROAD) | logic_bench, logic_reset, flow_violations, flow_setup_slow, flow_hold_slow |

The Verilog-A module chatrim_va has chatrim's fourteen pins in the same order and a name of its own, since ngspice keeps only the first of two subcircuits of one name. It is used in ngspice as below, with its parameters on the card and none on the instance line.

```
.include views/cards/chatrim_va_tt.mod
N1 vdd vss ibias pd inp out trim_en code5 code4 code3 code2 code1 code0 det chatrim_va_tt
.control
pre_osdi build/views/chatrim_va.osdi
...
.endc
```

The module holds the open loop of the model bench's fit (dominant pole, the mirror's and a far doublet, the current buffer's pair and the right-half-plane zero), and the network that closes it: the divider's legs as measured on the extracted divider, Cf, the mission switch into the pair's gate, and the coupling of inp to the pair's other gate and to vss. The five capacitances and the switch are fitted to the transistors' closed loop at the pins, their input and their loop gain, because the pins' closed loop is not the open loop closed through the loop gain alone (design notes, Feedback network of the Verilog-A view). The view slews at two limits set so that its full-scale step rises and falls at the transistors' slopes. It also carries trim mode (inm taken to inp, the loop open, det a smooth threshold of out), the sign-magnitude code with the half LSB in mission mode, the input offset as the card's offset, the output rails measured in trim mode, power-down with out held through 3 kOhm and the supply at its power-down figure, the wake-up as one time constant, the ibias pin as a square-law input whose current scales the slew and the gain-bandwidth, and white and 1/f input noise. Every mode and code pin acts through a tanh of its voltage, since OpenVAF compiles continuous-time code only. The supply current is a fixed figure at out 0.5 V that scales with ibias, and the output drives any load through 1 Ohm, so a load other than 2 pF does not slow the view as it slows the transistors.

The symbol views/xschem/chatrim.sym has the subcircuit's pins in order, and its netlist line instantiates chatrim with the project's SPICE files included. views/xschem/chatrim_va.sym writes the OSDI instance with `model=chatrim_va_tt`, which another corner's card replaces. The testbenches tb_chatrim.sch and tb_chatrim_va.sch place each view at 1.2 V with the kit's cap_cmim as the 2 pF load, the 10 uA reference as a PMOS mirror and inp at 0.125 V through 1 kOhm. `make views` netlists each with xschem in batch into build/views/xschem, and signoff runs each deck at tt as a bench of its own, with the extracted blocks in place of the SPICE files: out lies 0.81 mV below 4 x inp on both (run of 39b4157). `make views-xschem-run` runs the two decks by hand on the schematic netlists.

A card is generated by views/make_cards.py from the model bench's figures of a signoff run, and refused when the fitted loop's crossover, phase margin or UGF misses the transistors' by more than the check allows. After a circuit change, `signoff run signoff/chatrim.toml` fails the view's rows until `make cards RUN="signoff run signoff/chatrim.toml on commit X"` is run and the cards are committed.

The model bench runs the committed card of its corner through the loop, step and full-step benches, and at tt through the noise, pd_current and wake benches, reading only the pins. The bench vamodel_codes runs the function sequence, with the trim logic in co-simulation, on the transistors and on the view for five mismatch samples at tt. The view's card then carries each sample's pre-trim offset and divider ratio, both measured by the transistors in the same bench. Each cell below gives the view, the transistors and the difference, which the rows hold within 10 %, 3 deg, 10 % and 10 %.

| Corner | Loop crossover (MHz) | Phase margin (deg) | 0.1 % settling (ns) | Slopes, rising and falling (V/us) |
|---|---|---|---|---|
| tt | 20.85 / 20.81 (0.18 %) | 75.18 / 75.51 (0.33) | 58.13 / 54.9 (5.88 %) | 30.9, 29.88 / 31.04, 29.92 (0.43 %) |
| ss_cold | 23.7 / 23.45 (1.06 %) | 77.37 / 77.15 (0.23) | 67.34 / 63.1 (6.73 %) | 29.31, 28.99 / 29.45, 29.07 (0.48 %) |
| ss_hot | 17.4 / 17.32 (0.47 %) | 80.09 / 80.02 (0.06) | 79.28 / 75.3 (5.28 %) | 23.39, 23.58 / 23.47, 23.73 (0.62 %) |
| ff_cold | 25.47 / 25.6 (0.52 %) | 68.67 / 69.5 (0.83) | 30.35 / 32.3 (6.04 %) | 40.74, 41.18 / 40.98, 41.5 (0.78 %) |
| ff_hot | 19.64 / 19.68 (0.22 %) | 71.4 / 71.99 (0.59) | 38.28 / 40.7 (5.94 %) | 34.01, 33.47 / 34.23, 33.57 (0.62 %) |
| sf_cold | 23.33 / 23.1 (0.97 %) | 76.47 / 76.37 (0.10) | 66.14 / 61.9 (6.86 %) | 29.73, 29.12 / 29.89, 29.17 (0.54 %) |
| sf_hot | 17.45 / 17.37 (0.47 %) | 79.27 / 79.29 (0.02) | 77.68 / 73.5 (5.69 %) | 23.84, 24.13 / 23.94, 24.35 (0.88 %) |
| fs_cold | 23.66 / 23.42 (1.03 %) | 77.01 / 76.82 (0.19) | 66.95 / 62.7 (6.77 %) | 29.61, 28.95 / 29.8, 28.99 (0.62 %) |
| fs_hot | 17.48 / 17.4 (0.46 %) | 79.73 / 79.7 (0.03) | 78.48 / 74.5 (5.34 %) | 23.78, 24.36 / 23.78, 24.54 (0.74 %) |

At tt the view's input noise at 1 MHz is 9.832 nV/rtHz against the transistors' 9.829 (0.03 %), its power-down current 0.0148 uA against 0.0147 uA (0.6 %), and its wake-up 0.578 us against 0.579 us (0.1 %). On the five samples the fused codes are equal (+0 or -0) and the output errors agree within 0.074 mV. The function sequence takes 37.8 to 48.9 s of CPU on the transistors and 2.78 to 3.44 s on the view, a ratio of 11.7 to 17.0 over the samples. The figures are from `signoff run signoff/chatrim.toml` on commit 39b4157, inside `.ci/run` on a fresh clone, which ends in SIGNOFF PASS with the planted fault tests/faults/va_code_sign_swapped.patch caught by vamodel_code_mismatches.

## Trim logic verification

`benches/logic/trim_logic_tb.sv` runs chatrim_trim at the 50 kHz tester clock around `benches/logic/chatrim_amp_model.sv`, a model of the amplifier and detector in whole nanovolts (0.645 mV LSB, the half LSB of mission mode, det settling 12 us after a code change). It checks every search edge by edge against a code computed in closed form: offsets over 31.5 LSB either way in steps of a tenth of an LSB and 1 nV either side of every code boundary, offsets beyond full scale, det held at its closed-loop value until just before the sign is read, start held 16 clocks past done and pulsed for one clock, reset at four points of a search, and all 64 fuse codes in mission mode. It prints `failures = N`, and a run that stops early prints no such line. `benches/logic/trim_reset_tb.sv` drives every input unknown or floating around reset and counts unknown outputs after it. The planted fault `tests/faults/det_registered.patch` registers det before the search uses it, which gives 15,450 failed checks.

## Production trim

The offset of every part is trimmed on the tester by the trim logic's own search, and the code is then blown into the fuses. `production/tester.py` runs this sequence on a simulated part, chosen by a corner of `signoff/chatrim.toml` and a mismatch seed numbered as signoff numbers its samples (sample 0 is the part without mismatch). Every drawn block is taken from its extraction, which the make targets renew first (`make extract`), and every run prints which netlists it used. A seed draws mismatch in the order of the deck's instances, so the templates keep the benches' order. A search that ends at full scale (magnitude 31) is reported as out of range and is not trimmed.

The tester first trims the part. The search takes one decision a clock, as rtl/README.rst (Search sequence) gives it, and code_out is read while start is still held, which is when the fuses are blown.

| Pin | Tester action | Time |
|---|---|---|
| vdd | ramp from 0 V to the corner's supply | 0 to 5 us |
| ibias | 10 uA into the IP | from 0 |
| pd | held low | throughout |
| rst_n | held low, then released | released at 10.5 us |
| clk | 50 kHz, 1 ns edges | first rising edge at 11 us |
| start | driven high | from 10.8 us until code_out is read |
| inp | 0.125 V through 1 kOhm | throughout |
| out | 2 pF to vss | throughout |
| trim_en (inside the IP) | rises | 31 us |
| done | read | rises at 151 us |
| code_out[5:0] | read, fuses blown | from 201 us, start still high |

Then the part is checked in mission mode with the blown code on fuse_code and start held low. The offset is read as v(inp) - v(inm) at inp 0.125 V, and the output error as out - 4 x inp at 0.05, 0.125 and 0.2 V. The part passes with an offset within 0.6 mV and an error of at most 6 mV, the limits of the rows offset_trimmed and function.

| Pin | Tester action | Time |
|---|---|---|
| vdd, ibias, pd, rst_n, clk | as in the trim | as in the trim |
| start | held low | throughout |
| fuse_code[5:0] | the blown code | from 0 |
| inp | 0.125 V, then 0.05 V, then 0.2 V, through 1 kOhm | steps at 40 and 55 us |
| inp, inm, out | read | at 39.9, 54.9 and 69.9 us |

| Variable | Default | Meaning |
|---|---|---|
| CORNER | tt | corner name from `signoff/chatrim.toml` |
| SAMPLE | 1 | mismatch seed, 0 for none |
| SAMPLES | 20 | parts in a lot |
| JOBS | 2 | ngspice runs at once, at most 2 |
| TEMPS | -40,85 | temperatures at which `make trim-drift` reads the fused parts |
| NETLISTS | auto | `extracted`, `schematic`, or auto (each drawn block by its extraction when available) |
| PRODUCTION_DIR | build/production | run folders, code files and tables |
| CODE_FILE | PRODUCTION_DIR/CORNER_sample_SAMPLE/fuse_code.txt | fuse code written by `make trim` and read by `make trim-verify` |

`make trim` exits with 0 for a trimmed part and 1 for one out of range, `make trim-verify` with 0 when the offset is within 0.6 mV and the output error at most 6 mV and 1 otherwise, and every target exits with 2 on an ngspice error or an unreadable table. On samples 1 to 4 at tt the codes and offsets equal those of the trim bench to every printed digit.

## Trim logic flow

`make flow` takes chatrim_trim through the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2) with `flow/config.mk` and `flow/chatrim_trim.sdc`, and writes every result under build/flow. The clock is constrained at 50 MHz, far above the tester clock, so the slack is a real figure. After the flow, OpenSTA times the routed database with its extracted parasitics once with the slow and once with the fast cell library, each alone and with a 5 % derate. The script prints the router's violation count and the worst setup and hold slack at each library corner, and it exits non-zero when a report is missing or can't be read. The bench trim_flow runs it once, because no analog corner bears on the logic.
