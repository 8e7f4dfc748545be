chatrim production characterisation, offset at the pins against the fuse code, mission mode
$header
$cells
.param sign=0 magnitude=0

vdd vdd 0 {vdd}
iref vdd ibias 10u

* fuses read back as static levels, trim_en low
vcode5 code5 0 {vdd*sign}
vcode4 code4 0 {vdd*floor(magnitude/16)}
vcode3 code3 0 {vdd*(floor(magnitude/8)-2*floor(magnitude/16))}
vcode2 code2 0 {vdd*(floor(magnitude/4)-2*floor(magnitude/8))}
vcode1 code1 0 {vdd*(floor(magnitude/2)-2*floor(magnitude/4))}
vcode0 code0 0 {vdd*(magnitude-2*floor(magnitude/2))}

vsrc src 0 0.125
rsrc src inp 1k
* keep xload before xdut, as in the benches, because a seed draws mismatch in instance order
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias 0 inp out 0 code5 code4 code3 code2 code1 code0 det chatrim

.control
option numdgt=7
foreach sign 0 1
  foreach magnitude 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    alterparam sign=$$sign
    alterparam magnitude=$$magnitude
    reset
    op
    let offset = 1000*(v(inp) - v(xdut.xamp.inm))
    echo "code $$sign $$magnitude offset = $$&offset"
  end
end
.endc
.end
