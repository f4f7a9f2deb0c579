`timescale 1ns/1fs
`include "peltick_tt.svh"

// Real-number model of peltick_analog. The PTAT current of the present CHOP state charges
// C_EFF from V_START until the ramp passes V_CTAT plus the offset of its threshold, so one period is
// C_EFF (V_CTAT + V_OFFSET - V_START) / I_PTAT + T_COMP + T_SWITCH. The constants come from the model
// bench (benches/model.py) at one corner, and the defaults are its figures at tt (peltick_tt.svh).
module peltick_analog #(
    // bandgap, one value a CHOP state
    parameter real I_PTAT_LOW  = `PELTICK_TT_I_PTAT_LOW,  // A, into VC at mid-ramp
    parameter real I_PTAT_HIGH = `PELTICK_TT_I_PTAT_HIGH,
    parameter real V_CTAT_LOW  = `PELTICK_TT_V_CTAT_LOW,    // V, comparator input
    parameter real V_CTAT_HIGH = `PELTICK_TT_V_CTAT_HIGH,

    // ramp and comparator
    parameter real C_EFF    = `PELTICK_TT_C_EFF,   // F, I_PTAT over the ramp slope at mid-ramp
    parameter real V_OFFSET = `PELTICK_TT_V_OFFSET,      // V, V_CTAT's kickback ripple where the ramp meets it
    parameter real T_COMP   = `PELTICK_TT_T_COMP,      // s, VC crossing V_CTAT to TRIP at mid-supply
    parameter real V_START  = `PELTICK_TT_V_START,      // V, where the next capacitor's ramp starts
    parameter real T_SWITCH = `PELTICK_TT_T_SWITCH,      // s, TRIP to the next capacitor's ramp
    parameter real T_START  = `PELTICK_TT_T_START,     // s, PWRUP to the first ramp

    // supply range the constants hold for
    parameter real VDD_MIN = 1.7,
    parameter real VDD_MAX = 1.9
) (
    input  real  vdd,
    input  real  vss,
    input  logic pwrup,
    input  logic chop,
    output logic osc
);

    localparam real NS = 1.0e9;

    real     vc = 0.0;
    realtime last_update;
    bit      supply_warned = 1'b0;

    function automatic real current_of(input logic state);
        return state === 1'b1 ? I_PTAT_HIGH : I_PTAT_LOW;
    endfunction

    function automatic real current();
        return current_of(chop);
    endfunction

    function automatic real threshold();
        return (chop === 1'b1 ? V_CTAT_HIGH : V_CTAT_LOW) + V_OFFSET;
    endfunction

    function automatic bit supply_ok();
        return vdd - vss >= VDD_MIN - 1.0e-6 && vdd - vss <= VDD_MAX + 1.0e-6;
    endfunction

    // Ramp up to the threshold of the present CHOP state. A CHOP change mid-ramp keeps the
    // charge on C_EFF and carries on with the other state's current and threshold.
    task automatic ramp();
        real  remaining;
        logic state;
        vc = V_START;
        last_update = $realtime;
        forever begin
            state = chop;
            remaining = (threshold() - vc) * C_EFF / current();
            if (remaining <= 0.0) return;
            fork
                #(remaining * NS);
                @(chop);
            join_any
            disable fork;
            if (chop === state) return;
            vc += current_of(state) * ($realtime - last_update) / NS / C_EFF;
            last_update = $realtime;
        end
    endtask

    task automatic run();
        #(T_START * NS);
        forever begin
            ramp();
            #(T_COMP * NS);
            osc = 1'b1;
            #(T_SWITCH * NS);
            osc = 1'b0;
        end
    endtask

    initial
        if (!(I_PTAT_LOW > 0.0 && I_PTAT_HIGH > 0.0 && V_CTAT_LOW > 0.0 && V_CTAT_HIGH > 0.0 && C_EFF > 0.0 &&
              T_COMP >= 0.0 && T_SWITCH > 0.0 && T_START >= 0.0 &&
              V_START < V_CTAT_LOW && V_START < V_CTAT_HIGH))
            $fatal(1, "peltick_analog model: a current, voltage or capacitance is not positive, or a time is negative");

    // Power-down stops the oscillator at once, with OSC low and C_T empty.
    always begin
        osc = 1'b0;
        vc  = 0.0;
        wait (pwrup === 1'b1);
        if (!supply_ok()) begin
            if (!supply_warned)
                $warning("peltick_analog model: supply %0.3f V is outside %0.2f to %0.2f V, OSC held low",
                         vdd - vss, VDD_MIN, VDD_MAX);
            supply_warned = 1'b1;
            wait (pwrup !== 1'b1);
        end else begin
            fork
                run();
                wait (pwrup !== 1'b1);
            join_any
            disable fork;
        end
    end

endmodule
