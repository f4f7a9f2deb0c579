* peltick start-up: PWRUP edge to I_PTAT settled, I_PTAT from the voltage across R1
.include $ROOT/ip/peltick_analog.spice

vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vpw pwin 0 pwl(0 0 1u 0 1.001u {vdd})
vch chin 0 0
xbp pwin 0 0 vdl vdl pwrup sky130_fd_sc_hd__buf_2
xbc chin 0 0 vdl vdl chop sky130_fd_sc_hd__buf_2

xana vdd 0 pwrup chop osc peltick_analog

.control
save v(pwrup) v(xana.xbgr.vr) v(xana.xbgr.ve2)
tran 5n 12u
let vr1 = v(xana.xbgr.vr)-v(xana.xbgr.ve2)
let pwrup = v(pwrup)
set wr_singlescale
set wr_vecnames
wrdata startup.dat pwrup vr1
meas tran vr1_final avg vr1 from=10u to=12u
print vr1_final
rusage time
.endc
.end
