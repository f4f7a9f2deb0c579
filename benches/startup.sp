* peltick start-up: PWRUP edge to I_PTAT settled, I_PTAT from the voltage across R1
.include $ROOT/ip/peltick_analog.spice

vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vpw pwin 0 pwl(0 0 1u 0 1.001u {vdd})
vch chin 0 0
xbp pwin 0 0 vdl vdl pwrup sky130_fd_sc_hd__buf_2
xbc chin 0 0 vdl vdl chop sky130_fd_sc_hd__buf_2

xana vdd 0 pwrup chop osc peltick_analog

* Injector current: a copy of the injector's size at its gate and drain voltages, whose channel
* current carries none of the displacement current that the ripple on SU and NGATE drives.
esu rg 0 xana.xbgr.su 0 1
eng rd 0 xana.ngate 0 1
xinj rd rg vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=2 ad=0.61 as=0.61 pd=4.78 ps=4.78

.control
save v(pwrup) v(xana.xbgr.vr) v(xana.xbgr.ve2) @m.xinj.msky130_fd_pr__pfet_01v8[id]
tran 5n 12u
let vr1 = v(xana.xbgr.vr)-v(xana.xbgr.ve2)
let pwrup = v(pwrup)
let injector = @m.xinj.msky130_fd_pr__pfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata startup.dat pwrup vr1 injector
meas tran vr1_final avg vr1 from=10u to=12u
print vr1_final
rusage time
.endc
.end
