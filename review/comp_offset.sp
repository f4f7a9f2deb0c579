* peltick_comp alone at DC: the input offset in each CHOP state and their mean
* INM holds V_CTAT's typical 0.69 V and INP is swept through it; the offset is INP - INM where OUT
* crosses half the supply. The bias line is one VGC diode on the ramp current, as in peltick_mirror.
.include $ROOT/ip/peltick_comp.spice
.param vdd=1.8
.csparam half={vdd/2}
.csparam supply={vdd}
Vdd VDD 0 {vdd}
Vpw PWRUP 0 {vdd}
xgb VGC VGC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ib VGC 0 1.6u
Vm INM 0 0.69
Vp INP 0 0.6
Vchop CHOP 0 0
xc VDD 0 PWRUP CHOP INP INM VGC OUT peltick_comp
.control
* a failed meas would keep an earlier value, so each state's trip starts at 0 and must move
dc Vp 0.62 0.76 0.0001
let trip_low = 0
meas dc trip_low when v(OUT)=$&half rise=1
if trip_low < 0.62
  echo "comp_offset: no trip with CHOP low"
  quit 1
end
let low_mv = (trip_low - 0.69)*1000
alter Vchop dc=$&supply
dc Vp 0.62 0.76 0.0001
let trip_high = 0
meas dc trip_high when v(OUT)=$&half rise=1
if trip_high < 0.62
  echo "comp_offset: no trip with CHOP high"
  quit 1
end
let high_mv = (trip_high - 0.69)*1000
let mean_mv = (dc1.low_mv + high_mv)/2
echo "offset_low_mv = $&dc1.low_mv"
echo "offset_high_mv = $&high_mv"
echo "offset_mv = $&mean_mv"
.endc
.end
