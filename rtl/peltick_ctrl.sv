`timescale 1ns/1ns

// Conversion control for peltick. A START edge powers the analog part up for one
// CLK period of settling, then oscillator edges are counted over two CLK periods,
// with CHOP high in the first and low in the second, and DONE rises as PWRUP falls
// half a period later. In test mode the analog part stays on, each GATE pulse is
// one count window and CHOP toggles after every window. A test-mode exit turns back
// if TESTEN returns, and otherwise waits for the OSC domain to go quiet, or clears it
// after a fixed number of CLK periods if OSC has stopped.
module peltick_ctrl (
    input  logic        clk,
    input  logic        resetn,
    input  logic        start,
    input  logic        testen,
    input  logic        gate,
    input  logic        osc,
    output logic [11:0] count,
    output logic        done,
    output logic        testout,
    output logic        pwrup,
    output logic        chop
);

    typedef enum logic [3:0] {
        IDLE,
        SETTLE,
        FIRST,
        SECOND,
        HOLD,
        ABORT,
        TEST_SETTLE,
        TEST_ARMED,
        TEST_EXIT,
        TEST_CLEAR
    } state_t;

    state_t      state, state_next;
    logic [1:0]  clk_reset_pipe, osc_reset_pipe, osc_run_pipe;
    logic        clk_reset_n, osc_reset_n, osc_run_n, osc_release, osc_hold;
    logic [1:0]  exit_timer;
    logic        request, request_clear;
    logic [1:0]  request_sync, test_sync, busy_sync;
    logic        test_request, request_seen, osc_quiet;
    logic        pwrup_hold, active, window, chop_normal, arm, settling;
    logic        clear_half, finish, done_normal;
    logic [1:0]  window_osc, active_osc, arm_osc, gate_osc;
    logic [2:0]  testen_osc;
    logic        gate_last, gate_open, counting, counting_last;
    logic        gate_rise, gate_close, result_ready;
    logic [11:0] counter, result;
    logic        chop_test, done_test, osc_busy;
    logic [3:0]  divider;

    // Reset synchronisers
    always_ff @(posedge clk or negedge resetn)
        if (!resetn) clk_reset_pipe <= 2'b00;
        else         clk_reset_pipe <= {clk_reset_pipe[0], 1'b1};
    assign clk_reset_n = clk_reset_pipe[1];

    always_ff @(posedge osc or negedge resetn)
        if (!resetn) osc_reset_pipe <= 2'b00;
        else         osc_reset_pipe <= {osc_reset_pipe[0], 1'b1};
    assign osc_reset_n = osc_reset_pipe[1];

    // OSC domain clear
    // A timed-out exit clears everything in the OSC domain except COUNT at once. The
    // release waits for two OSC edges, so nothing that a stopped OSC left half done
    // survives into the next count.
    assign osc_release = resetn && !osc_hold;

    always_ff @(posedge osc or negedge osc_release)
        if (!osc_release) osc_run_pipe <= 2'b00;
        else              osc_run_pipe <= {osc_run_pipe[0], 1'b1};
    assign osc_run_n = osc_run_pipe[1];

    // START capture
    // The request is cleared in the second half of the settling period, so an edge
    // lost to the clear still comes before the count window and is served by it.
    assign request_clear = !resetn || (clear_half && settling);

    always_ff @(posedge start or posedge request_clear)
        if (request_clear) request <= 1'b0;
        else               request <= 1'b1;

    // CLK domain synchronisers
    always_ff @(posedge clk or negedge clk_reset_n)
        if (!clk_reset_n) begin
            request_sync <= 2'b00;
            test_sync    <= 2'b00;
            busy_sync    <= 2'b00;
        end else begin
            request_sync <= {request_sync[0], request};
            test_sync    <= {test_sync[0], testen};
            busy_sync    <= {busy_sync[0], osc_busy};
        end
    assign test_request = test_sync[1];
    assign request_seen = request_sync[1];
    assign osc_quiet    = !busy_sync[1];

    // Conversion FSM
    always_comb begin
        state_next = state;
        case (state)
            IDLE:
                if (test_request)      state_next = TEST_SETTLE;
                else if (request_seen) state_next = SETTLE;
            SETTLE:
                if (test_request) state_next = TEST_SETTLE;
                else              state_next = FIRST;
            FIRST:
                if (test_request) state_next = ABORT;
                else              state_next = SECOND;
            SECOND:
                if (test_request) state_next = ABORT;
                else              state_next = HOLD;
            HOLD:        state_next = IDLE;
            ABORT:       state_next = TEST_SETTLE;
            TEST_SETTLE:
                if (test_request) state_next = TEST_ARMED;
                else              state_next = TEST_EXIT;
            TEST_ARMED:
                if (!test_request) state_next = TEST_EXIT;
            TEST_EXIT:
                if (test_request)     state_next = TEST_SETTLE;
                else if (osc_quiet)   state_next = IDLE;
                else if (&exit_timer) state_next = TEST_CLEAR;
            TEST_CLEAR:  state_next = IDLE;
            default:     state_next = IDLE;
        endcase
    end

    // An aborted window stays open one more period with active low, so the OSC
    // domain sees active fall first and never takes the partial count as a result.
    // A running OSC reports quiet two periods into TEST_EXIT. If it has not done so
    // after four, it has stopped, and TEST_CLEAR clears the OSC domain for a period
    // with PWRUP still high so that CHOP and DONE fall first.
    always_ff @(posedge clk or negedge clk_reset_n)
        if (!clk_reset_n) begin
            state       <= IDLE;
            exit_timer  <= 2'd0;
            osc_hold    <= 1'b0;
            pwrup_hold  <= 1'b0;
            active      <= 1'b0;
            window      <= 1'b0;
            chop_normal <= 1'b0;
            arm         <= 1'b0;
            settling    <= 1'b0;
        end else begin
            state       <= state_next;
            exit_timer  <= state == TEST_EXIT ? exit_timer + 2'd1 : 2'd0;
            osc_hold    <= state_next == TEST_CLEAR;
            pwrup_hold  <= state_next != IDLE;
            active      <= state_next == SETTLE || state_next == FIRST ||
                           state_next == SECOND || state_next == HOLD;
            window      <= state_next == FIRST || state_next == SECOND ||
                           state_next == ABORT;
            chop_normal <= state_next == FIRST;
            arm         <= state_next == TEST_ARMED;
            settling    <= state_next == SETTLE;
        end

    // Half-period steps
    always_ff @(negedge clk or negedge clk_reset_n)
        if (!clk_reset_n) begin
            clear_half  <= 1'b0;
            finish      <= 1'b0;
            done_normal <= 1'b0;
        end else begin
            clear_half <= state == SETTLE;
            finish     <= state == HOLD;
            if (state == HOLD)
                done_normal <= !test_request;
            else if (state != IDLE)
                done_normal <= 1'b0;
        end

    // OSC domain synchronisers
    always_ff @(posedge osc or negedge osc_run_n)
        if (!osc_run_n) begin
            window_osc <= 2'b00;
            active_osc <= 2'b00;
            arm_osc    <= 2'b00;
            gate_osc   <= 2'b00;
            testen_osc <= 3'b000;
        end else begin
            window_osc <= {window_osc[0], window};
            active_osc <= {active_osc[0], active};
            arm_osc    <= {arm_osc[0], arm};
            gate_osc   <= {gate_osc[0], gate};
            testen_osc <= {testen_osc[1:0], testen};
        end

    // Count windows
    // A GATE that is already high when the path is armed opens no window, because
    // a window needs a synchronised rising edge seen while armed.
    assign gate_rise    = gate_osc[1] && !gate_last;
    assign gate_close   = gate_open && !gate_osc[1] && arm_osc[1];
    assign counting     = window_osc[1] || gate_open;
    assign result_ready = counting_last && !counting && (active_osc[1] || arm_osc[1]);

    always_ff @(posedge osc or negedge osc_run_n)
        if (!osc_run_n) begin
            gate_last     <= 1'b0;
            gate_open     <= 1'b0;
            counting_last <= 1'b0;
            counter       <= 12'd0;
            chop_test     <= 1'b0;
            done_test     <= 1'b0;
            divider       <= 4'd0;
            osc_busy      <= 1'b0;
        end else begin
            gate_last <= gate_osc[1];

            if (!arm_osc[1])       gate_open <= 1'b0;
            else if (gate_rise)    gate_open <= 1'b1;
            else if (!gate_osc[1]) gate_open <= 1'b0;

            counting_last <= counting;
            if (counting && !counting_last) counter <= 12'd1;
            else if (counting && counter != 12'hfff) counter <= counter + 12'd1;

            if (!arm_osc[1])     chop_test <= 1'b0;
            else if (gate_close) chop_test <= !chop_test;

            if (!arm_osc[1] || gate_rise) done_test <= 1'b0;
            else if (result_ready)        done_test <= 1'b1;

            if (testen_osc[1]) divider <= divider + 4'd1;
            else               divider <= 4'd0;

            osc_busy <= window_osc[1] || arm_osc[1] || gate_open || testen_osc[2];
        end

    always_ff @(posedge osc or negedge osc_reset_n)
        if (!osc_reset_n)      result <= 12'd0;
        else if (result_ready) result <= counter;

    // Outputs
    // Each output term changes only while the others hold it steady, so none glitches.
    assign count   = result;
    assign pwrup   = pwrup_hold && !finish;
    assign chop    = chop_normal || chop_test;
    assign done    = ((done_normal && !pwrup) || done_test) && !request;
    assign testout = testen_osc[2] && divider[3];

endmodule
