* operating point of the kit probe, and its MIM filter near the pole
xdut vdd 0 probe
vdd vdd 0 dc {vdd} ac 1
.control
op
let v_nlvt = v(xdut.dn1)
let v_plvt = v(xdut.dp1)
let v_native = v(xdut.dn3)
let v_res = v(xdut.dr1)
print v_nlvt v_plvt v_native v_res
ac lin 1 20meg 20meg
let v_cap = mag(v(xdut.dc1))
print v_cap
.endc
.end
