chatrim loop gain with the divider closed, Tian injection between tap and fb
.include $ROOT/spice/chatrim_amp.spice
.param vin=0.125

vdd vdd 0 {vdd}
iref vdd ibias 10u
vsrc src 0 {vin}
rsrc src inp 1k
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias 0 inp out 0 0 0 0 0 0 0 det tap fb chatrim_amp

* break between tap (forward) and fb (back)
vinj fb tap dc 0 ac 1
iinj 0 fb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* each label is also read as a value, 50mv being 0.05 v
foreach level 50mv 125mv 200mv
  alterparam vin=$level
  reset
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 10 10g
  let vf = v(tap)
  let vb = v(fb)
  wrdata loop_v_$level vf vb
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 10g
  let if = -i(vinj)
  let ib = 1 - i(vinj)
  wrdata loop_i_$level if ib
end
.endc
.end
