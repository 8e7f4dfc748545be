chatrim bias line currents in mission mode
.include $ROOT/spice/chatrim_amp.spice
.include $ROOT/spice/chatrim.spice

vdd vdd 0 {vdd}
iref vdd ibias 10u
vsrc src 0 0.125
rsrc src inp 1k
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias 0 inp out 0 0 0 0 0 0 0 det chatrim

* the bias block is simulated from its schematic, so its bottom devices are probed by name.
* extraction renames devices, so no core device is probed, and a drawn bias block will need
* its copies found by their nets.
.control
option numdgt=7
op
let ibias = @iref[dc]
echo "ibias = $&ibias"
let ids_xnref = @n.xdut.xamp.xbias.xnref.nsg13_lv_nmos[ids]
echo "ids_xnref = $&ids_xnref"
let ids_xntail = @n.xdut.xamp.xbias.xntail.nsg13_lv_nmos[ids]
echo "ids_xntail = $&ids_xntail"
let ids_xnload = @n.xdut.xamp.xbias.xnload.nsg13_lv_nmos[ids]
echo "ids_xnload = $&ids_xnload"
let ids_xnfold = @n.xdut.xamp.xbias.xnfold.nsg13_lv_nmos[ids]
echo "ids_xnfold = $&ids_xnfold"
let ids_xndac = @n.xdut.xamp.xbias.xndac.nsg13_lv_nmos[ids]
echo "ids_xndac = $&ids_xndac"
let ids_xnpc = @n.xdut.xamp.xbias.xnpc.nsg13_lv_nmos[ids]
echo "ids_xnpc = $&ids_xnpc"
let ids_xnfc = @n.xdut.xamp.xbias.xnfc.nsg13_lv_nmos[ids]
echo "ids_xnfc = $&ids_xnfc"
.endc
.end
