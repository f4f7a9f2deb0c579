`timescale 1ns/1fs
`include "peltick_tt.svh"

// peltick_ctrl around the real-number model: one conversion, or test-mode GATE windows
module model_tb;

    parameter real I_PTAT_LOW  = `PELTICK_TT_I_PTAT_LOW;
    parameter real I_PTAT_HIGH = `PELTICK_TT_I_PTAT_HIGH;
    parameter real V_CTAT_LOW  = `PELTICK_TT_V_CTAT_LOW;
    parameter real V_CTAT_HIGH = `PELTICK_TT_V_CTAT_HIGH;
    parameter real C_EFF       = `PELTICK_TT_C_EFF;
    parameter real V_OFFSET    = `PELTICK_TT_V_OFFSET;
    parameter real T_COMP      = `PELTICK_TT_T_COMP;
    parameter real V_START     = `PELTICK_TT_V_START;
    parameter real T_SWITCH    = `PELTICK_TT_T_SWITCH;
    parameter real T_START     = `PELTICK_TT_T_START;
    parameter real VDD         = 1.8;

    parameter int  WINDOWS   = 0;          // 0 runs one conversion, more runs test mode
    parameter real GATE_NS   = 500000.0;
    parameter real START_NS  = 1000.0;     // START edge after the reset release

    localparam real CLK_PERIOD = 1.0e9 / 32768.0;
    localparam real GATE_LOW   = 6000.0;
    localparam real ARM_WAIT   = 5.0 * CLK_PERIOD;

    logic        clk = 1'b0, resetn = 1'b1, start = 1'b0, testen = 1'b0, gate = 1'b0;
    logic [11:0] count;
    logic        done, testout, pwrup, chop, osc;
    real         vdd = VDD, vss = 0.0;

    peltick_ctrl control (
        .clk(clk), .resetn(resetn), .start(start), .testen(testen), .gate(gate), .osc(osc),
        .count(count), .done(done), .testout(testout), .pwrup(pwrup), .chop(chop)
    );

    peltick_analog #(
        .I_PTAT_LOW(I_PTAT_LOW), .I_PTAT_HIGH(I_PTAT_HIGH),
        .V_CTAT_LOW(V_CTAT_LOW), .V_CTAT_HIGH(V_CTAT_HIGH),
        .C_EFF(C_EFF), .V_OFFSET(V_OFFSET), .V_START(V_START), .T_COMP(T_COMP), .T_SWITCH(T_SWITCH),
        .T_START(T_START)
    ) analog (
        .vdd(vdd), .vss(vss), .pwrup(pwrup), .chop(chop), .osc(osc)
    );

    always #(CLK_PERIOD / 2.0) clk = ~clk;

    task automatic fail(input string what);
        $display("model_tb failed: %s", what);
        $finish;
    endtask

    task automatic wait_done(input real limit);
        real deadline;
        deadline = $realtime + limit;
        while (done !== 1'b1 && $realtime < deadline) #100;
        if (done !== 1'b1) fail("DONE never rose");
    endtask

    initial begin
        // The flip-flops clear on the falling edge of RESETN, so it starts high.
        #1 resetn = 1'b0;
        #(0.3 * CLK_PERIOD) resetn = 1'b1;
        #(3.0 * CLK_PERIOD + START_NS);

        if (WINDOWS == 0) begin
            start = 1'b1;
            #1000 start = 1'b0;
            wait_done(10.0 * CLK_PERIOD);
            $display("count = %0d", count);
        end else begin
            testen = 1'b1;
            #(ARM_WAIT);
            for (int index = 0; index < WINDOWS; index++) begin
                logic state;
                gate = 1'b1;
                #(GATE_NS / 2.0);
                state = chop;
                #(GATE_NS / 2.0);
                gate = 1'b0;
                #(GATE_LOW);
                if (done !== 1'b1) fail($sformatf("window %0d gave no result", index));
                $display("window_%0d = %0d chop %0b", index, count, state);
            end
        end
        $finish;
    end

    initial begin
        #(20.0 * CLK_PERIOD + WINDOWS * (GATE_NS + GATE_LOW) + ARM_WAIT);
        fail("ran past its time limit");
    end

endmodule
