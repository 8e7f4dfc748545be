chatrim model block runs: device operating points and the open loop at three inputs
.include $ROOT/spice/chatrim_amp.spice
.param vin=0.125

vdd vdd 0 {vdd}
iref vdd ibias 10u
vsrc src 0 {vin} ac 1
rsrc src inp 1k
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias 0 inp out 0 0 0 0 0 0 0 det tap fb chatrim_amp

* dc servo closes the loop below 1 hz, ac ground on fb
lservo tap fb 1e6
cservo fb 0 1

* mim capacitance per area at this corner, read as a voltage
vcarea carea 0 {cap_carea}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach level 50mv 125mv 200mv
  alterparam vin=$level
  reset
  op
  echo "out_$level = $&v(out)"
  if $level eq 125mv
    echo "carea = $&v(carea)"
    let supply = -i(vdd)
    echo "vbias = $&v(ibias)"
    echo "supply = $&supply"
* probes
  end
  ac dec 20 10 10g
  let gain = v(out)/(v(inp) - v(xdut.inm))
  wrdata openloop_$level gain
end
.endc
.end
