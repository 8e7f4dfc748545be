# chatrim

chatrim is an offset-trimmed two-stage CMOS operational amplifier on the IHP SG13G2 low-voltage devices at 1.2 V. It is closed in a non-inverting gain of 4 by an rppd divider and drives the 2 pF hold capacitor of a sampler, with inputs from 0.05 to 0.2 V and outputs from 0.2 to 0.8 V. The second stage is compensated by a current buffer: the 1.2 pF Miller capacitor returns into the source of the output-side load cascode, so no right-half-plane zero appears. A 6-bit sign-magnitude current DAC injects its correction into the same low-impedance cascode sources. Its code is found on the tester by a six-clock successive-approximation search in SystemVerilog and is then held in fuses.

```
 ibias 10 uA ──► bias ──► tail, cascode, load and DAC gate voltages
                                                         │
                  ┌──────────────── core ──────────────┐ ┌┴──────────┐
 inp ──┬─────────►│ stage1  PMOS pair, cascoded NMOS   │◄┤ trimdac   │◄── code[5:0]
       │   inm ──►│         mirror, buffer node cxb    │ │ 6-bit s-m │◄── trim_en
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

Every figure below is from the schematic (transistors, estimated wire loads, no extracted layout), run as `signoff run signoff/chatrim.toml` on the tree of commit c7ce1ea. The configuration runs the four corners of the specification (tt; ss at 1.08 V, -40 and 85 C; ff at 1.32 V, -40 C) and four skewed corners of its own (sf and fs at 1.08 V, -40 and 85 C). No figure comes from the model yet, and nothing is drawn.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| open-loop DC gain (worst of out 0.2, 0.5, 0.8 V) | at least 60 dB | 55.3 dB (62.3 dB at tt) | sf_hot, out 0.2 V | missed, pending |
| open-loop unity-gain frequency | at least 50 MHz | 54.1 MHz (75.9 MHz at tt) | fs_hot | met |
| loop phase margin, divider closed | at least 60 deg | 55.2 deg (59.6 deg at tt) | ff_cold | missed, pending |
| 0.3 to 0.7 V step settled to 0.1 % | at most 150 ns | 133.9 ns (100.9 ns at tt) | ss_hot | met |
| function, error against 4 x input after trim | at most 6 mV | 1.50 mV at tt, 2.52 mV worst | ss_hot | met |
| offset after trim, 20 samples | within 0.6 mV | -0.28 to 0.27 mV | tt | met |
| pre-trim offset sigma, 20 samples (reported) | none | 0.49 mV at tt, 0.53 mV worst | ff_cold | reported |
| trim range, full positive code | at least 12 mV | 13.2 mV | ss_cold | met |
| trim range, full negative code | at most -12 mV | -13.3 mV | ss_cold | met |
| pre-trim sigma over the smaller range | at most 0.25 | 0.034 | ss_cold | met |
| supply current, mission mode | at most 1.5 mA | 0.506 mA | tt | met |
| pair saturation margin at inp 0.05 V (own row) | at least 0.05 V | 0.055 V | sf_hot | met |
| load saturation margin at out 0.8 V (own row) | at least 0.05 V | 0.080 V | fs_hot | met |
| input noise at 1 MHz (stretch, .noise estimate) | at most 12 nV/rtHz | 15.2 at tt, 17.6 worst | ss_hot | missed, printed only |
| supply rejection at 1 MHz (stretch) | at least 40 dB | 34.0 dB at tt, 32.4 dB worst | sf_hot | missed, printed only |
| model settling against the transistors | within 15 % | not built | | pending |
| trim logic bench, reset test and flow | | not built | | pending |

`signoff/pending` lists every row and part that is not met or not built, with its reason, and CI prints it.

## Set-up

The project needs the machine's ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy and pytest, and the sign-off command `signoff`. signoff judges every row of the specification. Only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

```
make main    # the whole circuit at tt with the trim logic: power-up, search, mission mode at 0.05, 0.125 and 0.2 V
make test    # pytest, then signoff run on every configuration in signoff/
```

`make main` prints the trim code, the input offset at the pins in mission mode, and the output at each of the three inputs. `make test` builds the co-simulation image of the trim logic first (`make rtl`). `make sizing` regenerates the gm/ID tables in `sizing/tables`.

## Blocks

| Block | File | Contents |
|---|---|---|
| bias | spice/chatrim_bias.spice | 10 uA reference diode, NMOS copies, wide-swing tail reference, cascode gate diodes, load and DAC references |
| input stage | spice/chatrim_stage1.spice | 100 uA cascoded PMOS tail, PMOS pair 150 um by 3 um with bulks at vdd, NMOS high-swing cascode mirror |
| second stage | spice/chatrim_stage2.spice | NMOS common source 150 um by 1.25 um, one 300 um by 1 um PMOS load |
| core | spice/chatrim_core.spice | both stages and the 1.2 pF Cc into cxb |
| trim DAC | spice/chatrim_trimdac.spice | binary sources of 2 to 32 atoms (one LSB is two atoms of 0.19 uA), a one-atom half LSB in mission mode, NMOS steering |
| switch | spice/chatrim_switch.spice | three transmission gates, the mode inverter, the detector park device and the inverter pair |
| divider | spice/chatrim_divider.spice | eight 3 kOhm rppd units, six above the tap and two below, and a 0.86 pF MIM across the top leg |
| amplifier | spice/chatrim_amp.spice | the blocks with estimated wire loads, tap and fb as ports |
| top | spice/chatrim.spice | chatrim_amp with fb tied to tap |
| trim logic | rtl/chatrim_trim.sv | search, code register, fuse multiplexer (see rtl/README.rst) |

## Ports

| Port | Direction | Range | Use |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | analog supply |
| ibias | input | 10 uA into the IP | reference current |
| inp | input | 0.05 to 0.2 V | signal, 0.125 V from the tester during trim |
| out | output | 0.2 to 0.8 V | to the 2 pF hold capacitor |
| trim_en | logic input | vss or vdd | 1 selects trim mode |
| code5 to code0 | logic input | vss or vdd | code5 is the sign, code4 to code0 the magnitude |
| det | logic output | vss or vdd | 1 when out is above the detector threshold |

chatrim_amp adds tap (the divider's middle node) and fb (the switch's feedback input).

## Trim

In trim mode the switch shorts inm to inp, opens the loop and joins out to the detector. The search reads det one clock after trim_en rises, sets the sign so that the correction opposes the offset, then tries each magnitude bit from the top and keeps it while det keeps its first value. Sign 0 steers the DAC into cxb and raises the input offset. In mission mode the half LSB joins the correction, so the fused code rounds. The offset is read as v(inp) - v(inm) at the amplifier's own pins in closed loop with inp at 0.125 V. The benches hold start three clocks past done, as a tester does while it blows the fuses.

## Benches

Each bench is a plain ngspice deck under `benches/`, with inp driven through 1 kOhm with 1 ns edges, the 2 pF load drawn as a cap_cmim and the 10 uA reference from the bench. `benches/measure.py` reads what each deck writes and prints the figures. The trim and function benches run the logic by d_cosim with Icarus at a 50 kHz clock, start from a supply ramp with reset held, and drive the analog pins through transistor buffers on vdd. The bias block has no self-biased loop, so no start-up row applies, and the supply ramp of the function bench shows the power-up. The rppd units make thermal noise in .noise: one 3 kOhm unit run alone at typical gave 7.05 nV/rtHz, as 4kTR does.

| Bench | Rows | Analysis |
|---|---|---|
| openloop | dc_gain, ugf, pair_margin, load_margin | chatrim_amp, inductor servo from tap to fb, AC at inp 0.05, 0.125 and 0.2 V |
| loop | phase_margin | chatrim_amp, Tian injection between tap and fb at the same three inputs |
| step | settling | closed-loop transient, 0.3 to 0.7 V and back |
| idd | supply_current | transient in mission mode |
| pretrim | offset_pretrim, trim_range_pos, trim_range_neg, trim_range_sigmas | DC at codes +0, -0, +31 and -31, and the detector threshold |
| trim | offset_trimmed | transient with the logic, 20 mismatch samples |
| function | function_typ, function | transient with the logic, then the three mission inputs |
| noise, psrr | stretch rows | .noise and AC in closed loop |

Design failures met on the way, with their causes and fixes, are in doc/design_notes.rst, and the review findings with the run that covers each are in doc/design_review.rst.
