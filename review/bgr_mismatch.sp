* peltick_bgr alone: I_PTAT over V_CTAT, the oscillator's frequency to first order, at -40, 27 and 125 C
* Each temperature runs PWRUP at 0.5 us and CHOP at 6 us; both states are averaged over their last 1.5 us.
* review/bgr_mismatch.py gain-trims it at 27 C and turns it into C, so a mismatch sample gives the bandgap's
* and the ramp copy's part of the error after trim, without the comparator and the ramp.
.include $ROOT/ip/peltick_bgr.spice
vdd vdd 0 {vdd}
vpw pwin 0 pwl(0 0 0.5u 0 0.501u {vdd})
vch chin 0 pwl(0 0 6u 0 6.001u {vdd})
rpw pwin pwrup 2k
rch chin chop 2k
cpw pwrup 0 5f
cch chop 0 5f
xbgr vdd 0 pwrup chop ngate ngate vctat iptat vgc peltick_bgr
vramp iptat 0 0.35
cvctat vctat 0 20f
.control
save i(vramp) v(vctat)
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 125
let k = 0
while k < 3
  let t = temps[k]
  option temp = $&t
  tran 2n 10u
  * a failed meas would keep an earlier value; these marks make it show as a negative ratio
  let i0 = -1
  let i1 = -1
  let v0 = 1
  let v1 = 1
  meas tran i0 avg i(vramp) from=4.5u to=6u
  meas tran i1 avg i(vramp) from=8.5u to=10u
  meas tran v0 avg v(vctat) from=4.5u to=6u
  meas tran v1 avg v(vctat) from=8.5u to=10u
  let ratio = (i0/v0 + i1/v1)/2*1e6
  let split = 100*(i1-i0)/(i0+i1)*2
  let index = const.k
  echo "ratio$&index = $&ratio"
  echo "split$&index = $&split"
  let const.k = const.k + 1
end
.endc
.end
