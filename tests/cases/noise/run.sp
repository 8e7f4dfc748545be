* run at tt, 1.2 V, 27 C
.lib /nokit/models/cornerMOSlv.lib mos_tt
.include /nokit/models/bondpad.lib
.option seed=1 reltol=1e-4
.param vdd=1.2
.include cells.spice
.subckt chatrim_amp vdd vss ibias pd inp out tap fb
xbias vdd vss ibias pd vbp vbpc vbpl vbpd vbpf vbpfc chatrim_bias
xcore vdd vss inp inm out cxa cxb vbp vbpc vbpl vbpf vbpfc chatrim_core
xtrimdac vdd vss vbpd cxa cxb chatrim_trimdac
xswitch vdd vss inp inm fb chatrim_switch
xdivider out tap vss chatrim_divider
xwinm inm vss cparasitic c=15f
.ends
.subckt chatrim vdd vss ibias pd inp out
xamp vdd vss ibias pd inp out tap tap chatrim_amp
.ends
vdd vdd 0 {vdd}
iref vdd ibias 10u
vsrc src 0 0.125 ac 1
rsrc src inp 1k noisy=0
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias 0 inp out chatrim
.control
noise v(out) vsrc lin 1 1meg 1meg 1
setplot noise1
print all > noise_devices
.endc
.end
