chatrim supply rejection at 1 MHz, closed loop in mission mode
.include $ROOT/spice/chatrim_amp.spice
.include $ROOT/spice/chatrim.spice

vdd vdd 0 {vdd} ac 1
iref vdd ibias 10u
vsrc src 0 0.125 ac 0
rsrc src inp 1k
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias 0 inp out 0 0 0 0 0 0 0 det chatrim

.control
option numdgt=7
ac dec 10 1k 100meg
meas ac supply_gain find vdb(out) at=1meg
set supply = "$&supply_gain"
alter vdd acmag=0
alter vsrc acmag=1
ac dec 10 1k 100meg
meas ac signal_gain find vdb(out) at=1meg
let psrr_db = signal_gain - $supply
echo "psrr_db = $&psrr_db"
.endc
.end
