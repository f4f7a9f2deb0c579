* peltick conversion: START to DONE with the logic in d_cosim, COUNT against the oscillator
.include $ROOT/ip/peltick_analog.spice
.include $ROOT/benches/ctrl_cosim.spice

* one START pulse, test mode off
vstart start 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
vtest testen 0 0
vgate gate 0 0

.tran 10n 236u
.include $ROOT/benches/macro.spice
.end
