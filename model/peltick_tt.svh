// The real-number model's constants at tt, the model bench's figures (benches/model.py at tt,
// efda2e9). The model takes them as its defaults, and the model and logic benches start from them.
`ifndef PELTICK_TT_SVH
`define PELTICK_TT_SVH
`define PELTICK_TT_I_PTAT_LOW  1.5837e-6   // A, into VC at mid-ramp, CHOP low
`define PELTICK_TT_I_PTAT_HIGH 1.5846e-6   // A, CHOP high
`define PELTICK_TT_V_CTAT_LOW  0.69184     // V, comparator input, CHOP low
`define PELTICK_TT_V_CTAT_HIGH 0.69185     // V, CHOP high
`define PELTICK_TT_C_EFF       0.81447e-12 // F, I_PTAT over the ramp slope at mid-ramp
`define PELTICK_TT_V_OFFSET    2.515e-3    // V, V_CTAT's kickback ripple where the ramp meets it
`define PELTICK_TT_T_COMP      3.538e-9    // s, VC crossing V_CTAT to TRIP at mid-supply
`define PELTICK_TT_V_START     61.59e-3    // V, where the next capacitor's ramp starts
`define PELTICK_TT_T_SWITCH    1.376e-9    // s, TRIP to the next capacitor's ramp
`define PELTICK_TT_T_START     0.5800e-6   // s, PWRUP to the first ramp
`endif
