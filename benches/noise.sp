chatrim input-referred noise, closed loop, estimate from .noise on the schematic
.include $ROOT/spice/chatrim_amp.spice
.include $ROOT/spice/chatrim.spice

vdd vdd 0 {vdd}
iref vdd ibias 10u
vsrc src 0 0.125 ac 1
* the source resistor is kept out of the figure
rsrc src inp 1k noisy=0
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias 0 inp out 0 0 0 0 0 0 0 det chatrim

.control
option numdgt=7
noise v(out) vsrc dec 10 10k 10meg
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise inoise_spectrum onoise_spectrum

* every device at 1 mhz, its totals and parts in noise3
noise v(out) vsrc lin 1 1meg 1meg 1
setplot noise3
print all > noise_devices
.endc
.end
