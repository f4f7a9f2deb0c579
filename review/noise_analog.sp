* peltick noise: bandgap outputs and comparator input noise from .noise, CHOP low
* .noise gives the stationary noise of one CHOP state only, so every figure here is an estimate.

vdd vdd 0 dc {vdd} ac 1
vdl vdl 0 {vdd}
vpw pwin 0 {vdd}
vch chin 0 0
xbp pwin 0 0 vdl vdl pwrup sky130_fd_sc_hd__buf_2
xbc chin 0 0 vdl vdl chop sky130_fd_sc_hd__buf_2

* bandgap with its real loads; IPTAT and VC are held mid-ramp so the oscillator rests
xbgr  vdd 0 pwrup chop ngate ngate vctat iptat vgc peltick_bgr
xcomp vdd 0 pwrup chop vc vctat vgc trip peltick_comp
xramp vdd 0 pwrup iptat vc trip osc peltick_ramp
vvc iptat 0 dc 0.35 ac 1
vhold vc 0 dc 0.35

* noiseless probes: I_PTAT as a voltage, and dI/I - dV/V, the relative frequency change
.param inom=1.6u vnom=0.69
hip ip 0 vvc 1
bfrac frac 0 v = v(ip)/{inom} - v(vctat)/{vnom}

* one poly resistor alone, as drawn in R1, to check that it makes noise
xrcheck rcheck 0 0 sky130_fd_pr__res_high_po_1p41 l=35.8
icheck 0 rcheck 1u

.control
set num_threads=1
option itl1=500 itl2=500
set wr_singlescale
set wr_vecnames

* operating point, and the probe scales from it
op
set iptat_op = "$&i(vvc)"
set vctat_op = "$&v(vctat)"
let half_vdd = v(vdd)/2
set half = "$&half_vdd"
alterparam inom = $iptat_op
alterparam vnom = $vctat_op
reset
op
let iptat_ua = i(vvc)*1e6
let vctat_v = v(vctat)
let rcheck_ohm = v(rcheck)/1u
let frac_dc = v(frac)
print iptat_ua vctat_v rcheck_ohm frac_dc

* bandgap outputs
noise v(vctat) vdd dec 20 1 1e9
setplot previous
let onoise = onoise_spectrum
wrdata noise_vctat.dat onoise
noise v(ip) vdd dec 20 1 1e9
setplot previous
let onoise = onoise_spectrum
wrdata noise_iptat.dat onoise
noise v(frac) vdd dec 20 1 1e9
setplot previous
let onoise = onoise_spectrum
wrdata noise_frac.dat onoise
noise v(rcheck) vdd dec 10 1k 10k
setplot previous
let onoise = onoise_spectrum
wrdata noise_rcheck.dat onoise

* comparator at its trip point: VC swept through V_CTAT, coarse then fine
let low = $vctat_op - 0.03
let high = $vctat_op + 0.03
dc vvc $&low $&high 0.5m
meas dc vtrip_coarse when v(xcomp.second) = $half
let low = vtrip_coarse - 0.5m
let high = vtrip_coarse + 0.5m
dc vvc $&low $&high 5u
meas dc vtrip when v(xcomp.second) = $half
let comp_offset_mv = (vtrip - $vctat_op)*1e3
print comp_offset_mv
alter vvc dc = $&vtrip
op
let first_v = v(xcomp.first)
let second_v = v(xcomp.second)
print first_v second_v
noise v(xcomp.second) vvc dec 20 1 1e10
setplot previous
let onoise = onoise_spectrum
let inoise = inoise_spectrum
wrdata noise_comp.dat onoise inoise
rusage time
.endc
.end
