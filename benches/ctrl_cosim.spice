* peltick_ctrl in Icarus through d_cosim, with kit buffers on PWRUP and CHOP

* Needs build/rtl/peltick_ctrl.vvp (iverilog -g2012 -o build/rtl/peltick_ctrl.vvp rtl/peltick_ctrl.sv)
* and the sky130_fd_sc_hd cells in the deck. d_cosim takes the module's inputs, then its outputs,
* in port order with vectors MSB first, so COUNT[11] is the first output bit.
* The flip-flops clear on a falling edge of RESETN, so a deck starts RESETN high and then pulls it low.

.subckt peltick_ctrl_cosim VDDL VSS CLK RESETN START TESTEN GATE OSC PWRUP CHOP DONE TESTOUT
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 COUNT10 COUNT11

* Inputs
ain [CLK RESETN START TESTEN GATE OSC] [d_clk d_resetn d_start d_testen d_gate d_osc] ctrl_in

* Logic
alogic [d_clk d_resetn d_start d_testen d_gate d_osc]
+ [d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2
+ d_count1 d_count0 d_done d_testout d_pwrup d_chop] ctrl_logic

* Outputs
aout [d_count0 d_count1 d_count2 d_count3 d_count4 d_count5 d_count6 d_count7 d_count8 d_count9
+ d_count10 d_count11 d_done d_testout d_pwrup d_chop]
+ [COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 COUNT10 COUNT11
+ DONE TESTOUT pwrup_logic chop_logic] ctrl_out

* Kit buffers toward the analog part
xpwrup pwrup_logic VSS VSS VDDL VDDL PWRUP sky130_fd_sc_hd__buf_2
xchop chop_logic VSS VSS VDDL VDDL CHOP sky130_fd_sc_hd__buf_2

* XSPICE bridges and d_cosim default to 1 ns delays, so every delay is set here.
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
.model ctrl_logic d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/rtl/peltick_ctrl.vvp"]

.ends peltick_ctrl_cosim
