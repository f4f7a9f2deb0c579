* peltick test mode: COUNT over 10 us GATE windows with the logic in d_cosim
.include $ROOT/ip/peltick_analog.spice
.include $ROOT/benches/ctrl_cosim.spice

* GATE is already high when TESTEN rises and must be ignored until it rises again
vstart start 0 0
vtest testen 0 pwl(0 0 1u 0 1.001u {vdd})
vgate gate 0 pwl(0 0 0.8u 0 0.801u {vdd} 6u {vdd} 6.001u 0 170u 0 170.001u {vdd} 180u {vdd} 180.001u 0 190u 0 190.001u {vdd} 200u {vdd} 200.001u 0)

.tran 10n 204u
.include $ROOT/benches/macro.spice
.end
