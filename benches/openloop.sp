chatrim open-loop gain and unity-gain frequency
.include $ROOT/spice/chatrim_core.spice
.include $ROOT/spice/chatrim_amp.spice
.param vin=0.125

vdd vdd 0 {vdd}
iref vdd ibias 10u
vsrc src 0 {vin} ac 1
rsrc src inp 1k
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias inp out 0 0 0 0 0 0 0 det tap fb chatrim_amp

* dc servo closes the loop below 1 hz, ac ground on fb
lservo tap fb 1e6
cservo fb 0 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* each label is also read as a value, 50mv being 0.05 v
foreach level 50mv 125mv 200mv
  alterparam vin=$level
  reset
  op
  let n1 = v(xdut.xcore.n1)
  let pair_margin = v(xdut.xcore.xstage1.tail) - v(xdut.xcore.n1) - @n.xdut.xcore.xstage1.xpinp.nsg13_lv_pmos[vdss]
  let load_margin = v(vdd) - v(out) - @n.xdut.xcore.xstage2.xpload.nsg13_lv_pmos[vdss]
  echo "out_$level = $&v(out)"
  echo "n1_$level = $&n1"
  echo "pair_margin_$level = $&pair_margin"
  echo "load_margin_$level = $&load_margin"
  ac dec 20 10 10g
  let gain = v(out)/(v(inp) - v(xdut.inm))
  wrdata openloop_$level gain
end
.endc
.end
