`timescale 1ns/1ps
`include "peltick_tt.svh"

// Self-checking testbench of peltick_ctrl
module logic_tb;

    parameter real OSC_MHZ     = 3.0;
    parameter real CHOP_SKEW   = 0.01;
    parameter real PHASE_SHIFT = 0.0;
    parameter int  SEED        = 24601;

    localparam real CLK_PERIOD   = 1.0e9 / 32768.0;
    localparam real START_WIDTH  = 1000.0;
    localparam real GATE_HIGH    = 10000.0;
    localparam real GATE_LOW     = 6000.0;
    localparam real SETTLE_NS    = 5000.0;
    localparam real ARM_WAIT     = 5.0 * CLK_PERIOD;
    localparam real RUN_LIMIT    = 60.0e6;
    localparam int  HOLD_PERIODS = 3;
    localparam int  EXIT_PERIODS = 8;

    // Oscillator model constants, the model bench's at tt (model/peltick_tt.svh)
    localparam real C_EFF    = `PELTICK_TT_C_EFF;
    localparam real V_CTAT   = `PELTICK_TT_V_CTAT_LOW;
    localparam real V_OFFSET = `PELTICK_TT_V_OFFSET;
    localparam real T_COMP   = `PELTICK_TT_T_COMP;
    localparam real V_START  = `PELTICK_TT_V_START;
    localparam real T_SWITCH = `PELTICK_TT_T_SWITCH;
    localparam real T_START  = `PELTICK_TT_T_START;
    localparam int  RATES    = 5;
    localparam int  PHASES   = 8;
    localparam int  GAPS     = 5;

    logic        clk = 1'b0, resetn = 1'b1, start = 1'b0, testen = 1'b0, gate = 1'b0;
    wire         osc;
    logic [11:0] count;
    logic        done, testout, pwrup, chop;

    peltick_ctrl dut (
        .clk(clk), .resetn(resetn), .start(start), .testen(testen), .gate(gate), .osc(osc),
        .count(count), .done(done), .testout(testout), .pwrup(pwrup), .chop(chop)
    );

    int  failures = 0;
    int  seed = SEED;
    bit  finished = 1'b0;

    function automatic real random_fraction();
        return $dist_uniform(seed, 0, 9999) / 10000.0;
    endfunction

    // Oscillator models
    // Each rate has its own bank of models whose start delays step through one OSC
    // period, and a conversion takes a random one, so OSC starts at a random phase of
    // CLK. CHOP high runs the PTAT current CHOP_SKEW above CHOP low.
    function automatic real rate_mhz(input int index);
        case (index)
            0:       return OSC_MHZ;
            1:       return 2.08;
            2:       return 2.5;
            3:       return 3.47;
            default: return 5.0;
        endcase
    endfunction

    // TESTEN low times in test mode, in CLK periods
    function automatic real testen_gap(input int index);
        return index == 0 ? 0.5 : index;
    endfunction

    function automatic real model_mhz(input real current);
        return 1.0e-6 / (C_EFF * (V_CTAT + V_OFFSET - V_START) / current + T_COMP + T_SWITCH);
    endfunction

    function automatic real low_current(input real mhz);
        return C_EFF * (V_CTAT + V_OFFSET - V_START) / (1.0e-6 / mhz - T_COMP - T_SWITCH);
    endfunction

    function automatic real start_delay(input int index);
        return T_START + (index % PHASES + PHASE_SHIFT) / PHASES * 1.0e-6 / rate_mhz(index / PHASES);
    endfunction

    int  rate = 0, phase = 0, model_index;
    real mhz_low = OSC_MHZ, mhz_high = OSC_MHZ;
    bit  osc_stopped = 1'b0;
    wire [RATES * PHASES - 1:0] model_pwrup, model_osc;

    assign model_index = rate * PHASES + phase;
    assign osc = model_osc[model_index];

    for (genvar index = 0; index < RATES * PHASES; index++) begin : bank
        assign model_pwrup[index] = pwrup && !osc_stopped && model_index == index;

        peltick_analog #(
            .I_PTAT_LOW(low_current(rate_mhz(index / PHASES))),
            .I_PTAT_HIGH((1.0 + CHOP_SKEW) * low_current(rate_mhz(index / PHASES))),
            .V_CTAT_LOW(V_CTAT), .V_CTAT_HIGH(V_CTAT), .C_EFF(C_EFF), .V_OFFSET(V_OFFSET),
            .V_START(V_START), .T_COMP(T_COMP), .T_SWITCH(T_SWITCH), .T_START(start_delay(index))
        ) model (
            .vdd(1.8), .vss(0.0), .pwrup(model_pwrup[index]), .chop(chop), .osc(model_osc[index])
        );
    end

    always @(negedge pwrup) phase = $dist_uniform(seed, 0, PHASES - 1);

    function automatic real osc_period();
        return 1000.0 / (mhz_low < mhz_high ? mhz_low : mhz_high);
    endfunction

    function automatic real abs_real(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("check failed at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    task automatic finish_bench();
        if (!finished) begin
            finished = 1'b1;
            $display("failures = %0d", failures);
            $finish;
        end
    endtask

    // Clock
    // A held CLK skips its toggles on the half-period grid, so it resumes in phase.
    bit clk_held = 1'b0;

    always begin
        #(CLK_PERIOD / 2.0);
        if (!clk_held) clk = ~clk;
    end

    // Event records
    int  pwrup_rises = 0, pwrup_falls = 0, done_rises = 0, windows_opened = 0, osc_edges = 0;
    real pwrup_rise_t, pwrup_fall_t, chop_rise_t, chop_fall_t, chop_change_t = 0.0;
    real chop_high_ns = 0.0;
    bit  chop_was_high = 1'b0;
    real done_rise_t = -1.0, gate_rise_t = -1.0, gate_fall_t = -1.0, testen_fall_t = -1.0e12;
    int  window_edges = 0;
    real window_first_t = 0.0, window_settle = 0.0;
    bit  window_chop, window_chop_mixed, in_window = 1'b0;
    bit  test_phase = 1'b0, x_watch = 1'b0;
    int  testout_edge_mark = -1;
    int  x_reports = 0;

    always @(posedge pwrup) begin
        pwrup_rises++;
        pwrup_rise_t = $realtime;
    end

    always @(negedge pwrup) begin
        pwrup_falls++;
        pwrup_fall_t = $realtime;
        if (resetn === 1'b1)
            check(dut.counting === 1'b0, "PWRUP fell while the counter was enabled");
    end

    always @(posedge done) done_rise_t = $realtime;
    always @(posedge done) done_rises++;
    always @(posedge gate) gate_rise_t = $realtime;
    always @(negedge gate) gate_fall_t = $realtime;
    always @(negedge testen) testen_fall_t = $realtime;
    always @(posedge testen) testout_edge_mark = -1;
    always @(posedge chop) chop_rise_t = $realtime;
    always @(negedge chop) chop_fall_t = $realtime;

    // CHOP-high time so far
    function automatic real chop_high_time();
        return chop_high_ns + (chop_was_high ? $realtime - chop_change_t : 0.0);
    endfunction

    // OSC edges between the CLK edges that open and close a normal window, and
    // between the GATE edges. Every end of a window passes the same synchroniser
    // depth, so COUNT must equal these exactly.
    int  window_open_mark = 0, window_close_mark = 0, gate_rise_mark = 0, gate_fall_mark = 0;
    real window_open_t = 0.0, window_close_t = 0.0, window_open_high = 0.0, window_close_high = 0.0;
    real gate_rise_high = 0.0, gate_fall_high = 0.0;

    always @(posedge chop)
        if (!test_phase) begin
            window_open_mark = osc_edges;
            window_open_t    = $realtime;
            window_open_high = chop_high_time();
        end

    always @(negedge chop)
        if (!test_phase) begin
            @(posedge clk);
            window_close_mark = osc_edges;
            window_close_t    = $realtime;
            window_close_high = chop_high_time();
        end

    always @(posedge gate) begin
        gate_rise_mark = osc_edges;
        gate_rise_high = chop_high_time();
    end

    always @(negedge gate) begin
        gate_fall_mark = osc_edges;
        gate_fall_high = chop_high_time();
    end

    // Synchronised window, seen from the OSC edges
    always @(posedge osc) begin
        osc_edges++;
        if (dut.counting === 1'b1) begin
            if (!in_window) begin
                windows_opened++;
                window_edges      = 0;
                window_first_t    = $realtime;
                window_settle     = $realtime - chop_change_t;
                window_chop       = chop;
                window_chop_mixed = 1'b0;
                if (test_phase)
                    check(done === 1'b0, "DONE high at the start of a test window");
            end else if (chop !== window_chop) begin
                window_chop_mixed = 1'b1;
            end
            window_edges++;
            in_window = 1'b1;
        end else begin
            in_window = 1'b0;
        end
    end

    // CHOP in test mode moves only just after a GATE fall
    always @(chop) begin
        if (chop_was_high) chop_high_ns += $realtime - chop_change_t;
        chop_was_high = chop === 1'b1;
        chop_change_t = $realtime;
        if (test_phase)
            check(gate_fall_t > gate_rise_t && $realtime > gate_fall_t &&
                  $realtime - gate_fall_t <= 5.0 * osc_period(),
                  "CHOP changed away from a synchronised GATE fall");
    end

    // COUNT holds while DONE is high
    always @(count)
        if (x_watch && resetn === 1'b1 && done === 1'b1 && $realtime != done_rise_t)
            check(1'b0, "COUNT changed while DONE was high");

    // TESTOUT is OSC divided by 16
    always @(posedge testout) begin
        if (testout_edge_mark >= 0)
            check(osc_edges - testout_edge_mark == 16,
                  $sformatf("TESTOUT period of %0d OSC edges", osc_edges - testout_edge_mark));
        testout_edge_mark = osc_edges;
    end

    // Counter enable
    // The window, the GATE arm and GATE each reach the counter through two OSC-domain
    // flip-flops, so the enable may change only on an OSC edge and no sooner than the
    // second OSC edge after its source. Both ends of a window pass the same depth, so a
    // shallower synchroniser leaves every count right and shows only here.
    int  source_mark = 0;
    real osc_rise_t = -1.0;

    always @(posedge osc) osc_rise_t = $realtime;
    always @(dut.window, dut.arm, gate) source_mark = osc_edges;

    always @(dut.counting)
        if (x_watch && resetn === 1'b1) begin
            check(osc === 1'b1 && $realtime == osc_rise_t, "counter enable changed away from an OSC edge");
            check(osc_edges - source_mark >= 2,
                  $sformatf("counter enable followed its source after %0d OSC edges", osc_edges - source_mark));
        end

    // Unknown outputs
    // Checked on every output change and sampled, from the first reset onward
    task automatic check_known();
        if (x_watch && (^{count, done, testout, pwrup, chop}) === 1'bx) begin
            failures++;
            if (x_reports < 10)
                $display("check failed at %0.3f us: unknown output", $realtime / 1000.0);
            x_reports++;
        end
    endtask

    always @(count, done, testout, pwrup, chop, x_watch) check_known();

    // CHOP outside PWRUP and TESTOUT outside test mode
    always #50 begin
        check_known();
        if (x_watch) begin
            if (chop === 1'b1 && pwrup !== 1'b1)
                check(1'b0, "CHOP high with PWRUP low");
            if (testout === 1'b1 && testen === 1'b0 &&
                $realtime - testen_fall_t > 5.0 * osc_period())
                check(1'b0, "TESTOUT high outside test mode");
        end
    end

    // Stimulus helpers
    task automatic use_rate(input real mhz);
        check(pwrup === 1'b0, "oscillator rate changed with PWRUP high");
        rate = -1;
        for (int index = 0; index < RATES; index++)
            if (rate_mhz(index) == mhz) rate = index;
        check(rate >= 0, $sformatf("no oscillator model at %0.2f MHz", mhz));
        if (rate < 0) rate = 0;
        mhz_low  = model_mhz(low_current(rate_mhz(rate)));
        mhz_high = model_mhz((1.0 + CHOP_SKEW) * low_current(rate_mhz(rate)));
    endtask

    task automatic clk_phase(input real fraction);
        @(posedge clk);
        #(fraction * CLK_PERIOD);
    endtask

    task automatic pulse_start(input real width);
        start = 1'b1;
        #0.01;
        check(done === 1'b0, "DONE still high just after a START edge");
        #(width - 0.01);
        start = 1'b0;
    endtask

    task automatic wait_done(input real limit, input string name);
        int  previous;
        real deadline;
        previous = done_rises;
        deadline  = $realtime + limit;
        while (done_rises == previous && $realtime < deadline) #100;
        check(done_rises != previous, {name, ": DONE never rose"});
    endtask

    task automatic wait_pwrup_low(input real limit, input string name);
        real deadline;
        deadline = $realtime + limit;
        while (pwrup !== 1'b0 && $realtime < deadline) #100;
        check(pwrup === 1'b0, {name, ": PWRUP stayed high"});
    endtask

    // The ideal count takes each CHOP state at its own frequency
    task automatic check_count(input real window_ns, input real high_ns, input int edges, input string name);
        real ideal;
        int  expected;
        ideal    = (mhz_high * high_ns + mhz_low * (window_ns - high_ns)) / 1000.0;
        expected = edges > 4095 ? 4095 : edges;
        check(abs_real(count - ideal) <= 1.0,
              $sformatf("%s: COUNT %0d against %0.2f expected", name, count, ideal));
        check(count == window_edges,
              $sformatf("%s: COUNT %0d against %0d edges in the synchronised window", name, count, window_edges));
        check(count == expected,
              $sformatf("%s: COUNT %0d against %0d OSC edges between the window ends", name, count, expected));
    endtask

    task automatic check_normal_count(input string name);
        check_count(window_close_t - window_open_t, window_close_high - window_open_high,
                    window_close_mark - window_open_mark, name);
    endtask

    task automatic check_gate_count(input string name);
        check_count(gate_fall_t - gate_rise_t, gate_fall_high - gate_rise_high,
                    gate_fall_mark - gate_rise_mark, name);
    endtask

    // A held CLK stretches one step by the hold (0 settling, 1 CHOP high, 2 CHOP low
    // to PWRUP falling, -1 for none)
    task automatic check_conversion_timing(input string name, input int held_step, input real held_ns);
        check(abs_real(chop_rise_t - pwrup_rise_t - CLK_PERIOD - (held_step == 0 ? held_ns : 0.0)) < 0.01,
              {name, ": settling period is not one CLK period"});
        check(abs_real(chop_fall_t - chop_rise_t - CLK_PERIOD - (held_step == 1 ? held_ns : 0.0)) < 0.01,
              {name, ": CHOP high for other than one CLK period"});
        check(abs_real(pwrup_fall_t - chop_fall_t - 1.5 * CLK_PERIOD - (held_step == 2 ? held_ns : 0.0)) < 0.01,
              {name, ": PWRUP not held half a period after the window"});
        check(abs_real(done_rise_t - pwrup_fall_t) < 0.01,
              {name, ": DONE did not rise as PWRUP fell"});
    endtask

    // One conversion from a 1 us START pulse at a given CLK phase
    task automatic conversion(input real fraction, input string name);
        int rises, dones;
        rises = pwrup_rises;
        dones = done_rises;
        clk_phase(fraction);
        pulse_start(START_WIDTH);
        wait_done(10.0 * CLK_PERIOD, name);
        check(pwrup_rises - rises == 1, $sformatf("%s: %0d conversions", name, pwrup_rises - rises));
        check(done_rises - dones == 1, {name, ": DONE rose more than once"});
        check(pwrup === 1'b0 && chop === 1'b0 && testout === 1'b0, {name, ": analog not idle after DONE"});
        check_normal_count(name);
        check_conversion_timing(name, -1, 0.0);
    endtask

    task automatic conversion_at(input real mhz);
        use_rate(mhz);
        conversion(random_fraction(), $sformatf("conversion at %0.2f MHz", mhz));
        #(2.0 * CLK_PERIOD);
        check(done === 1'b1 && pwrup === 1'b0, "DONE not held after a conversion");
    endtask

    // A second START edge at a given time after PWRUP rises
    task automatic start_during(input real offset, input int pulses, input int expected, input string name);
        int  rises, dones;
        real last_edge;
        rises = pwrup_rises;
        dones = done_rises;
        clk_phase(random_fraction());
        pulse_start(START_WIDTH);
        @(posedge pwrup);
        #(offset * CLK_PERIOD);
        repeat (pulses) begin
            last_edge = $realtime;
            pulse_start(START_WIDTH);
            #(4000.0);
        end
        wait_done(20.0 * CLK_PERIOD, name);
        check(pwrup_rises - rises == expected,
              $sformatf("%s: %0d conversions, expected %0d", name, pwrup_rises - rises, expected));
        check(done_rises - dones == 1, {name, ": DONE rose before the serving conversion ended"});
        check(window_first_t > last_edge, {name, ": result counted before the last START edge"});
        check_normal_count(name);
        #(3.0 * CLK_PERIOD);
        check(pwrup_rises - rises == expected && done === 1'b1, {name, ": extra conversion"});
    endtask

    // A conversion with CLK held for HOLD_PERIODS after a given half-period edge from
    // PWRUP rising (0 is that edge, 2 opens the window, 4 drops CHOP, 6 closes the
    // window). The FSM must freeze with the analog part on and finish once CLK resumes.
    task automatic stopped_clk(input int stop_edge, input bit start_in_hold, input string name);
        int   rises, dones, falls, edges;
        real  stop_t, last_edge;
        logic level;
        rises = pwrup_rises;
        dones = done_rises;
        clk_phase(random_fraction());
        last_edge = $realtime;
        pulse_start(START_WIDTH);
        @(posedge pwrup);
        repeat (stop_edge) @(clk);

        level    = clk;
        stop_t   = $realtime;
        falls    = pwrup_falls;
        edges    = osc_edges;
        clk_held = 1'b1;
        #(CLK_PERIOD);
        if (start_in_hold) begin
            last_edge = $realtime;
            pulse_start(START_WIDTH);
        end
        #((HOLD_PERIODS - 0.75) * CLK_PERIOD - (start_in_hold ? START_WIDTH : 0.0));
        check(clk === level && pwrup === 1'b1 && pwrup_falls == falls && done_rises == dones &&
              chop_change_t <= stop_t,
              {name, ": outputs moved while CLK was held"});
        check(osc_edges - edges > 0, {name, ": OSC stopped while CLK was held"});
        clk_held = 1'b0;

        wait_done(10.0 * CLK_PERIOD, name);
        check(pwrup_rises - rises == 1, $sformatf("%s: %0d conversions", name, pwrup_rises - rises));
        check(done_rises - dones == 1, {name, ": DONE rose more than once"});
        check(window_first_t > last_edge, {name, ": result counted before the last START edge"});
        check_normal_count(name);
        check_conversion_timing(name, stop_edge / 2 > 2 ? 2 : stop_edge / 2, HOLD_PERIODS * CLK_PERIOD);
        #(3.0 * CLK_PERIOD);
        check(pwrup_rises - rises == 1 && done_rises - dones == 1 && done === 1'b1 && pwrup === 1'b0,
              {name, ": extra conversion"});
    endtask

    task automatic enter_test(input string name);
        testen = 1'b1;
        #(ARM_WAIT);
        check(pwrup === 1'b1, {name, ": PWRUP low in test mode"});
        check(done === 1'b0, {name, ": DONE high before the first test window"});
        test_phase = 1'b1;
    endtask

    task automatic leave_test(input string name);
        test_phase = 1'b0;
        testen = 1'b0;
        wait_pwrup_low(8.0 * CLK_PERIOD, name);
        #(CLK_PERIOD);
        check(testout === 1'b0 && chop === 1'b0 && done === 1'b0, {name, ": outputs not idle after test mode"});
    endtask

    task automatic gate_window(input int index, input real high, input string name);
        int opened;
        opened = windows_opened;
        gate = 1'b1;
        #(high);
        check(done === 1'b0, $sformatf("%s window %0d: DONE high during the window", name, index));
        gate = 1'b0;
        #(GATE_LOW);
        check(windows_opened - opened == 1, $sformatf("%s window %0d: %0d windows", name, index, windows_opened - opened));
        check(done === 1'b1, $sformatf("%s window %0d: DONE low after the window", name, index));
        check(!window_chop_mixed, $sformatf("%s window %0d: CHOP moved inside the window", name, index));
        check(window_settle >= SETTLE_NS,
              $sformatf("%s window %0d: %0.2f us from the CHOP toggle to the window", name, index, window_settle / 1000.0));
    endtask

    // Test mode with consecutive 10 us GATE pulses at the minimum low time
    task automatic gate_series(input real mhz, input int windows, input string name);
        use_rate(mhz);
        clk_phase(random_fraction());
        enter_test(name);
        for (int index = 0; index < windows; index++) begin
            gate_window(index, GATE_HIGH, name);
            check_gate_count($sformatf("%s window %0d", name, index));
            check(window_chop == index % 2, $sformatf("%s window %0d: CHOP did not alternate", name, index));
        end
        gate_window(windows, 4200.0 * 1000.0 / mhz, name);
        check(count == 12'hfff && gate_fall_mark - gate_rise_mark > 4095,
              $sformatf("%s: long window gave COUNT %0d, not 4095", name, count));
        leave_test(name);
    endtask

    initial begin : run
        int   dones, rises, falls, opened, edges;
        logic [11:0] held;

        // Reset
        // The flip-flops clear on the falling edge of RESETN, so it starts high.
        #1 resetn = 1'b0;
        #0.01;
        check(pwrup === 1'b0 && done === 1'b0 && chop === 1'b0 && testout === 1'b0 && count === 12'd0,
              "outputs not cleared at once by the first reset");
        x_watch = 1'b1;
        #(3.3 * CLK_PERIOD);
        check(pwrup === 1'b0 && done === 1'b0 && chop === 1'b0 && testout === 1'b0 && count === 12'd0,
              "outputs not cleared in reset");
        start = 1'b1;
        #(START_WIDTH);
        start = 1'b0;
        #(random_fraction() * CLK_PERIOD);
        resetn = 1'b1;
        #(5.0 * CLK_PERIOD);
        check(pwrup_rises == 0 && done === 1'b0, "a START edge in reset started a conversion");

        // Normal conversions
        conversion_at(OSC_MHZ);
        conversion_at(2.08);
        conversion_at(3.47);
        conversion_at(5.0);
        conversion_at(2.5);
        use_rate(OSC_MHZ);

        // Short START pulses at many CLK phases
        for (int index = 0; index < 24; index++)
            conversion(random_fraction(), $sformatf("short START %0d", index));
        conversion(0.0, "START on a CLK rise");
        conversion(0.9999, "START just before a CLK rise");
        conversion(0.5, "START on a CLK fall");

        // START held high across DONE
        rises = pwrup_rises;
        clk_phase(random_fraction());
        start = 1'b1;
        #0.01;
        check(done === 1'b0, "held START: DONE not cleared at once");
        wait_done(10.0 * CLK_PERIOD, "held START");
        #(4.0 * CLK_PERIOD);
        check(pwrup_rises - rises == 1 && done === 1'b1, "held START: a level started another conversion");
        start = 1'b0;
        #(2.0 * CLK_PERIOD);
        check(pwrup_rises - rises == 1 && done === 1'b1, "held START: the falling edge started a conversion");
        conversion(random_fraction(), "START after a held START");

        // START during a conversion
        start_during(0.25, 1, 1, "START in the first half of settling");
        start_during(0.75, 1, 1, "START while the request clears");
        start_during(0.60, 2, 1, "two STARTs while the request clears");
        start_during(1.02, 1, 2, "START as the window opens");
        start_during(1.50, 1, 2, "START in the window");
        start_during(1.20, 3, 2, "three STARTs in the window");
        start_during(3.20, 1, 2, "START after the window");
        start_during(3.48, 1, 2, "START just before DONE");

        // START just after DONE
        dones = done_rises;
        rises = pwrup_rises;
        clk_phase(random_fraction());
        pulse_start(START_WIDTH);
        wait_done(10.0 * CLK_PERIOD, "START after DONE");
        #(100.0);
        pulse_start(START_WIDTH);
        wait_done(10.0 * CLK_PERIOD, "START after DONE");
        check(pwrup_rises - rises == 2 && done_rises - dones == 2, "START after DONE: not two conversions");
        check_normal_count("START after DONE");

        // CLK held in a conversion
        stopped_clk(0, 1'b1, "CLK held high as PWRUP rises");
        stopped_clk(1, 1'b1, "CLK held low while the request clears");
        stopped_clk(3, 1'b0, "CLK held low with CHOP high");
        stopped_clk(4, 1'b0, "CLK held high as CHOP falls");
        stopped_clk(5, 1'b0, "CLK held low before the window closes");
        stopped_clk(6, 1'b0, "CLK held high before DONE");

        // RESETN in a conversion
        clk_phase(random_fraction());
        pulse_start(START_WIDTH);
        @(posedge pwrup);
        #((1.3 + 0.4 * random_fraction()) * CLK_PERIOD);
        resetn = 1'b0;
        #0.01;
        check(pwrup === 1'b0 && done === 1'b0 && chop === 1'b0 && testout === 1'b0 && count === 12'd0,
              "RESETN in a conversion: outputs not cleared at once");
        #(2.0 * CLK_PERIOD + random_fraction() * CLK_PERIOD);
        resetn = 1'b1;
        rises = pwrup_rises;
        #(5.0 * CLK_PERIOD);
        check(pwrup_rises == rises && done === 1'b0, "RESETN in a conversion: activity after reset");
        conversion(random_fraction(), "conversion after RESETN");

        // Test mode windows
        gate_series(OSC_MHZ, 6, "test mode");
        gate_series(2.08, 6, "test mode at 2.08 MHz");
        gate_series(5.0, 6, "test mode at 5 MHz");
        use_rate(OSC_MHZ);
        conversion(random_fraction(), "conversion after test mode");

        // GATE already high when TESTEN rises
        gate = 1'b1;
        #(random_fraction() * CLK_PERIOD);
        opened = windows_opened;
        held = count;
        clk_phase(random_fraction());
        enter_test("early GATE");
        #(2.0 * CLK_PERIOD);
        check(windows_opened == opened && done === 1'b0 && count == held,
              "early GATE: a GATE high before arming opened a window");
        gate = 1'b0;
        #(GATE_LOW);
        check(windows_opened == opened && done === 1'b0 && count == held && chop === 1'b0,
              "early GATE: its fall acted as a window end");
        gate_window(0, GATE_HIGH, "early GATE");
        check_gate_count("early GATE");
        check(window_chop == 1'b0, "early GATE: first window not in CHOP low");
        leave_test("early GATE");

        // GATE in the first CLK period of test mode
        opened = windows_opened;
        held = count;
        clk_phase(random_fraction());
        testen = 1'b1;
        @(posedge pwrup);
        #(0.3 * CLK_PERIOD);
        gate = 1'b1;
        #(GATE_HIGH);
        gate = 1'b0;
        #(ARM_WAIT);
        check(windows_opened == opened && done === 1'b0 && count == held,
              "GATE in the first period of test mode opened a window");
        test_phase = 1'b1;
        gate_window(0, GATE_HIGH, "GATE after the first period");
        check_gate_count("GATE after the first period");
        leave_test("GATE after the first period");

        // TESTEN falling in a GATE
        clk_phase(random_fraction());
        enter_test("TESTEN fall in GATE");
        gate_window(0, GATE_HIGH, "TESTEN fall in GATE");
        check_gate_count("TESTEN fall in GATE");
        held = count;
        dones = done_rises;
        gate = 1'b1;
        #(5000.0);
        leave_test("TESTEN fall in GATE");
        check(count == held && done_rises == dones, "TESTEN fall in GATE: partial window latched");
        #(2000.0);
        gate = 1'b0;
        rises = pwrup_rises;
        #(3.0 * CLK_PERIOD);
        check(count == held && pwrup_rises == rises && pwrup === 1'b0, "TESTEN fall in GATE: activity after exit");
        conversion(random_fraction(), "conversion after TESTEN fall in GATE");

        // TESTEN rising in a conversion
        held = count;
        dones = done_rises;
        clk_phase(random_fraction());
        pulse_start(START_WIDTH);
        @(posedge pwrup);
        falls = pwrup_falls;
        #(0.3 * CLK_PERIOD);
        enter_test("TESTEN in a window");
        check(count == held && done_rises == dones && pwrup_falls == falls,
              "TESTEN in a window: conversion not aborted cleanly");
        gate_window(0, GATE_HIGH, "TESTEN in a window");
        check_gate_count("TESTEN in a window");
        check(done_rises - dones == 1, "TESTEN in a window: aborted conversion raised DONE");
        leave_test("TESTEN in a window");
        #(3.0 * CLK_PERIOD);
        check(done === 1'b0 && done_rises - dones == 1, "TESTEN in a window: DONE after test mode");
        conversion(random_fraction(), "conversion after TESTEN in a window");

        // TESTEN seen as the window closes
        // TESTEN at this time reaches the FSM on the CLK edge that closes the window,
        // so the count completes but the conversion must end without DONE.
        held = count;
        dones = done_rises;
        clk_phase(random_fraction());
        pulse_start(START_WIDTH);
        @(posedge pwrup);
        #(1.5 * CLK_PERIOD);
        enter_test("TESTEN at the window end");
        check(done_rises == dones && done === 1'b0, "TESTEN at the window end: conversion raised DONE");
        gate_window(0, GATE_HIGH, "TESTEN at the window end");
        check_gate_count("TESTEN at the window end");
        leave_test("TESTEN at the window end");
        conversion(random_fraction(), "conversion after TESTEN at the window end");

        // TESTEN rising in settling
        // With START at this phase the FSM is in its settling period when it sees TESTEN.
        held = count;
        dones = done_rises;
        rises = pwrup_rises;
        clk_phase(0.2);
        pulse_start(START_WIDTH);
        #(CLK_PERIOD - START_WIDTH);
        testen = 1'b1;
        #(3.0 * CLK_PERIOD);
        check(pwrup_rises - rises == 1 && pwrup === 1'b1, "TESTEN in settling: PWRUP did not stay high");
        testen = 1'b0;
        wait_pwrup_low(10.0 * CLK_PERIOD, "TESTEN in settling");
        #(4.0 * CLK_PERIOD);
        check(count == held && done_rises == dones && done === 1'b0 && pwrup_rises - rises == 1,
              "TESTEN in settling: aborted request gave a result");

        // TESTEN pulse shorter than a CLK period
        testen = 1'b1;
        #(0.3 * CLK_PERIOD);
        testen = 1'b0;
        wait_pwrup_low(10.0 * CLK_PERIOD, "short TESTEN");
        #(2.0 * CLK_PERIOD);
        check(pwrup === 1'b0 && testout === 1'b0 && chop === 1'b0, "short TESTEN: not idle");
        conversion(random_fraction(), "conversion after short TESTEN");

        // START in test mode is served after it
        dones = done_rises;
        rises = pwrup_rises;
        clk_phase(random_fraction());
        enter_test("START in test mode");
        gate_window(0, GATE_HIGH, "START in test mode");
        pulse_start(START_WIDTH);
        #(CLK_PERIOD);
        check(done === 1'b0, "START in test mode: DONE high after the edge");
        test_phase = 1'b0;
        testen = 1'b0;
        wait_done(20.0 * CLK_PERIOD, "START in test mode");
        check(pwrup_rises - rises == 2, "START in test mode: not served after test mode");
        check_normal_count("START in test mode");

        // TESTEN low for a short time in test mode
        // Whether the FSM exits or goes straight back, both windows after TESTEN rises
        // again must give results.
        for (int index = 0; index < GAPS; index++) begin
            string name;
            bit    first_chop;
            name = $sformatf("TESTEN low for %0.1f periods", testen_gap(index));
            clk_phase(random_fraction());
            enter_test(name);
            gate_window(0, GATE_HIGH, name);
            check_gate_count(name);
            test_phase = 1'b0;
            falls = pwrup_falls;
            testen = 1'b0;
            #(testen_gap(index) * CLK_PERIOD);
            testen = 1'b1;
            #(ARM_WAIT);
            check(pwrup === 1'b1, {name, ": PWRUP low in test mode"});
            if (testen_gap(index) < 3.0)
                check(pwrup_falls == falls, {name, ": PWRUP fell"});
            test_phase = 1'b1;
            for (int window_index = 1; window_index <= 2; window_index++) begin
                dones = done_rises;
                gate_window(window_index, GATE_HIGH, name);
                check_gate_count($sformatf("%s window %0d", name, window_index));
                check(done_rises - dones == 1, $sformatf("%s window %0d: DONE did not rise", name, window_index));
                if (window_index == 1) first_chop = window_chop;
                else check(window_chop != first_chop, {name, ": CHOP did not alternate"});
            end
            leave_test(name);
        end
        conversion(random_fraction(), "conversion after short TESTEN lows");

        // OSC stopped in test mode
        // The selected model is powered down just after a TESTOUT fall, with GATE low
        // and CHOP high after one window, so only CLK can finish the exit.
        clk_phase(random_fraction());
        enter_test("OSC stopped in test mode");
        gate_window(0, GATE_HIGH, "OSC stopped in test mode");
        check_gate_count("OSC stopped in test mode");
        held = count;
        @(negedge testout);
        #(100.0);
        test_phase = 1'b0;
        osc_stopped = 1'b1;
        edges = osc_edges;
        #(2.0 * CLK_PERIOD);
        check(osc_edges == edges && pwrup === 1'b1 && chop === 1'b1,
              "OSC stopped in test mode: OSC still running or test mode left");
        clk_phase(random_fraction());
        falls = pwrup_falls;
        testen = 1'b0;
        wait_pwrup_low(EXIT_PERIODS * CLK_PERIOD, "OSC stopped in test mode");
        check(chop === 1'b0 && done === 1'b0 && testout === 1'b0 && count == held,
              "OSC stopped in test mode: outputs not idle after the exit");
        check(pwrup_falls > falls && chop_fall_t > testen_fall_t && chop_fall_t < pwrup_fall_t,
              "OSC stopped in test mode: CHOP did not fall ahead of PWRUP");
        #(2.0 * CLK_PERIOD);
        osc_stopped = 1'b0;
        rises = pwrup_rises;
        #(3.0 * CLK_PERIOD);
        check(pwrup_rises == rises && pwrup === 1'b0 && chop === 1'b0 && done === 1'b0,
              "OSC stopped in test mode: activity after the exit");
        conversion(random_fraction(), "conversion after OSC stopped in test mode");
        gate_series(OSC_MHZ, 2, "test mode after OSC stopped");

        // RESETN in a test window
        clk_phase(random_fraction());
        enter_test("RESETN in test mode");
        gate = 1'b1;
        #(4000.0);
        test_phase = 1'b0;
        resetn = 1'b0;
        #0.01;
        check(pwrup === 1'b0 && done === 1'b0 && chop === 1'b0 && testout === 1'b0 && count === 12'd0,
              "RESETN in test mode: outputs not cleared at once");
        testen = 1'b0;
        gate = 1'b0;
        #(CLK_PERIOD);
        resetn = 1'b1;
        rises = pwrup_rises;
        #(5.0 * CLK_PERIOD);
        check(pwrup_rises == rises && pwrup === 1'b0, "RESETN in test mode: activity after reset");
        conversion(random_fraction(), "conversion after RESETN in test mode");

        #(2.0 * CLK_PERIOD);
        finish_bench();
    end

    initial begin
        #(RUN_LIMIT);
        check(1'b0, "bench ran past its time limit");
        finish_bench();
    end

endmodule
