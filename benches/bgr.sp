* peltick_bgr alone: I_PTAT into a mid-ramp load and V_CTAT, in both chopper states
.include $ROOT/ip/peltick_bgr.spice

* PWRUP at 0.5 us and CHOP at 8 us, each through 2 kohm with 1 ns edges
vdd vdd 0 {vdd}
vpw pwin 0 pwl(0 0 0.5u 0 0.501u {vdd})
vch chin 0 pwl(0 0 8u 0 8.001u {vdd})
rpw pwin pwrup 2k
rch chin chop 2k
cpw pwrup 0 5f
cch chop 0 5f

* loop closed, IPTAT into 0.35 V (the middle of the ramp), V_CTAT loaded by a comparator gate
xbgr vdd 0 pwrup chop ngate ngate vctat iptat vgc peltick_bgr
vramp iptat 0 0.35
cvctat vctat 0 20f

.control
save i(vramp) v(vctat)
tran 2n 14u
meas tran i0 avg i(vramp) from=6u to=8u
meas tran i1 avg i(vramp) from=12u to=14u
meas tran v0 avg v(vctat) from=6u to=8u
meas tran v1 avg v(vctat) from=12u to=14u
let iptat_ua = (i0+i1)/2*1e6
let vctat_v = (v0+v1)/2
let chop_split_pct = 100*(i1-i0)/(i0+i1)*2
print iptat_ua vctat_v chop_split_pct
rusage time
.endc
.end
