`timescale 1ns/1ps

module lockctl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       LOCK,
    input  logic       LOAD,
    input  logic [9:0] CODE_IN,
    input  logic       CI,
    input  logic       CO,
    output logic [9:0] CODE,
    output logic       LOCKED,
    output logic       SWAP
);

    // timing in periods of the 1 MHz CLK
    // 5 ms for power-up and the gate drives before the first window
    localparam int SETTLE = 5000;
    // The gate drives settle with a time constant of 0.39 ms (1.8 ms to 1%). A step of 2^lg codes
    // waits 200 + 60 lg cycles, which leaves a fifth of a 128-code step and half of a 1-code step
    // unsettled as the window opens. A decision is then wrong only for a tone within that
    // residual, about one window in ten, and the redundant search undoes it for less time than
    // full settling would cost at every step.
    localparam int WAIT_BASE = 200;
    localparam int WAIT_BIT = 60;
    // after a load or a hold, the wait of a full-span step
    localparam int WAIT_FULL = WAIT_BASE + 10 * WAIT_BIT;

    // window shape, in tone periods per half
    // the exchange switches the paths mid-period, so the first period of each half is dropped
    localparam int SKIP = 1;
    localparam int COUNT_SEARCH = 2;
    localparam int COUNT_TRACK = 4;
    // Once locked, longer windows and a dead zone of 6 net decisions keep the code from wandering
    // in the 2.3 degrees rms of edge noise that 5 mV at IN leaves a 50 mV tone through the front
    // end's 50 kHz pole, against about 1.3 degrees a code.
    localparam int COUNT_LOCKED = 16;
    localparam int DEAD_ZONE = 6;
    // a tone period must lie between 23 us (43 kHz) and 110 us (9.1 kHz), about 8% outside the
    // lock range, so that 3 kHz and 45 kHz tones and noise alone give blind windows
    localparam int PERIOD_MIN = 23;
    localparam int PERIOD_MAX = 110;

    // search and lock
    localparam logic [9:0] MID_SCALE = 10'd512;
    // The span's tones lie between codes 240 and 1000 over the corners, two or three steps of
    // 128 from mid-scale; a first step of 256 overshoots and costs windows.
    localparam logic [3:0] START_LG = 4'd7;
    localparam logic [3:0] SCAN_LG = 4'd7;
    localparam logic [3:0] FOUND_LG = 4'd7;
    localparam logic [3:0] TOP_LG = 4'd8;
    // From a loaded or held code the step doubles on each window after the first of one sign,
    // until the first reversal, so that a far start is left quickly; the search from reset
    // never grows.
    localparam logic [1:0] RUN_GROW = 2'd2;
    // LOCKED needs six reversals or ties of the one-code tracker. A tie counts, since with path
    // offsets and little noise the tracker rests in the exchange's dead band and never reverses.
    localparam logic [3:0] REVERSALS = 4'd6;

    typedef enum logic [1:0] {WAITING, COUNTING, DECIDING, HOLDING} state_t;

    // phase decision at CI's own edge
    logic decision;
    always_ff @(posedge CI or negedge RST_N)
        if (!RST_N) decision <= 1'b0;
        else decision <= CO;

    // synchronisers into CLK
    logic [2:0] ci_sync, co_sync;
    logic [1:0] decision_sync;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            ci_sync <= '0;
            co_sync <= '0;
            decision_sync <= '0;
        end else begin
            ci_sync <= {ci_sync[1:0], CI};
            co_sync <= {co_sync[1:0], CO};
            decision_sync <= {decision_sync[0], decision};
        end

    // The decision flop may change just after the CLK edge that catches CI, so the decision is
    // read one cycle after CI's edge is seen.
    logic ci_take, co_take;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            ci_take <= 1'b0;
            co_take <= 1'b0;
        end else begin
            ci_take <= ci_sync[1] & ~ci_sync[2];
            co_take <= co_sync[1] & ~co_sync[2];
        end

    state_t state;
    logic [12:0] timer;
    logic [4:0] edges, others;
    logic [10:0] span;
    logic signed [6:0] score;
    logic blind;
    logic [3:0] lg;
    logic [1:0] run;
    logic [3:0] reversals;
    logic [13:0] reversal_sum;
    logic previous_down, have_previous, expanding;
    logic seen, scanned, scan_down, scan_turned, scan_done;

    // half shape for the present step
    logic [4:0] count;
    logic [10:0] span_min, half_limit;
    always_comb
        if (LOCKED) begin
            count = 5'(COUNT_LOCKED);
            span_min = 11'(COUNT_LOCKED * PERIOD_MIN);
            half_limit = 11'((SKIP + COUNT_LOCKED) * PERIOD_MAX);
        end else if (lg == 4'd0) begin
            count = 5'(COUNT_TRACK);
            span_min = 11'(COUNT_TRACK * PERIOD_MIN);
            half_limit = 11'((SKIP + COUNT_TRACK) * PERIOD_MAX);
        end else begin
            count = 5'(COUNT_SEARCH);
            span_min = 11'(COUNT_SEARCH * PERIOD_MIN);
            half_limit = 11'((SKIP + COUNT_SEARCH) * PERIOD_MAX);
        end

    // edge bookkeeping within a half
    logic last_edge, counted_edge, mismatch, timed_out;

    // Each tone period on either path must lie within the span's limits and within a quarter of
    // the one before, so that noise alone, whose edges come at random, gives blind windows.
    logic [7:0] period, last_period, co_period, co_last_period;
    logic irregular, odd_period, odd_co_period;
    logic [1:0] co_edges;

    function automatic logic odd(input logic [7:0] length, input logic [7:0] previous);
        odd = (length < 8'(PERIOD_MIN)) || (length > 8'(PERIOD_MAX)) ||
              ((previous != 8'd0) && ((length > previous + (previous >> 2)) ||
                                      (length + (previous >> 2) < previous)));
    endfunction

    assign odd_period = odd(period, last_period);
    assign odd_co_period = odd(co_period, co_last_period);
    assign counted_edge = ci_take && (edges >= 5'(SKIP));
    assign last_edge = ci_take && (edges + 5'd1 == 5'(SKIP) + count);
    // The two paths' edge counts over the counted span must agree within the one edge that can
    // fall on its boundary: fewer OUT edges mean OUT is too small, and more or fewer edges on
    // either path with no tone mean noise.
    assign mismatch = (6'(others) > 6'(count) + 6'd1) || (6'(others) + 6'd1 < 6'(count));
    assign timed_out = {2'b00, timer} >= 15'(half_limit);

    // outcome of the window
    logic tie, down, reversal, clear_next, at_end;
    logic [3:0] lg_now, lg_next, lg_move;
    logic [1:0] run_next;
    logic [3:0] reversals_next;
    logic [13:0] reversal_sum_next;
    logic locking;
    logic [9:0] centre;
    logic [9:0] code_next, scan_code;

    function automatic logic [9:0] shift_code(input logic [9:0] from, input logic to_lower,
                                              input logic [3:0] lg_step);
        logic [10:0] step, sum;
        step = 11'd1 << lg_step;
        sum = {1'b0, from} + step;
        if (to_lower) shift_code = ({1'b0, from} > step) ? 10'({1'b0, from} - step) : 10'd0;
        else shift_code = (sum > 11'd1023) ? 10'd1023 : 10'(sum);
    endfunction

    function automatic logic [12:0] wait_for(input logic [3:0] lg_step);
        case (lg_step)
            4'd0: wait_for = 13'(WAIT_BASE);
            4'd1: wait_for = 13'(WAIT_BASE + 1 * WAIT_BIT);
            4'd2: wait_for = 13'(WAIT_BASE + 2 * WAIT_BIT);
            4'd3: wait_for = 13'(WAIT_BASE + 3 * WAIT_BIT);
            4'd4: wait_for = 13'(WAIT_BASE + 4 * WAIT_BIT);
            4'd5: wait_for = 13'(WAIT_BASE + 5 * WAIT_BIT);
            4'd6: wait_for = 13'(WAIT_BASE + 6 * WAIT_BIT);
            4'd7: wait_for = 13'(WAIT_BASE + 7 * WAIT_BIT);
            default: wait_for = 13'(WAIT_BASE + 8 * WAIT_BIT);
        endcase
    endfunction

    always_comb begin
        tie = LOCKED ? (score < 7'(DEAD_ZONE) && score > -7'(DEAD_ZONE)) : (score == 7'sd0);
        down = (score > 7'sd0);
        lg_now = (!seen && scanned) ? FOUND_LG : lg;
        reversal = have_previous && (down != previous_down);
        // a tie puts the tone within the noise of the present step, so the search halves it
        if (tie) begin
            run_next = 2'd0;
            lg_next = (lg_now == 4'd0) ? 4'd0 : lg_now - 4'd1;
        end else if (reversal) begin
            run_next = 2'd1;
            lg_next = (lg_now == 4'd0) ? 4'd0 : lg_now - 4'd1;
        end else begin
            run_next = (run == 2'd3) ? 2'd3 : run + 2'd1;
            lg_next = (expanding && run_next >= RUN_GROW && lg_now < TOP_LG) ? lg_now + 4'd1 : lg_now;
        end
        code_next = tie ? CODE : shift_code(CODE, down, lg_next);
        clear_next = (code_next > 10'd1) && (code_next < 10'd1022);
        if (lg_next != 4'd0 || !clear_next) reversals_next = 4'd0;
        // reversals and ties count only once the step is one code
        else if ((tie || reversal) && lg_now == 4'd0 && reversals != 4'd15)
            reversals_next = reversals + 4'd1;
        else reversals_next = reversals;

        // The codes where the tracker reversed straddle the tone, and their mean is nearer it
        // than any one of them under edge noise, so the code takes that mean as LOCKED rises.
        if (reversals_next == 4'd0) reversal_sum_next = '0;
        else if (reversals_next != reversals && reversals < REVERSALS)
            reversal_sum_next = reversal_sum + 14'(CODE);
        else reversal_sum_next = reversal_sum;
        locking = !LOCKED && (reversals_next >= REVERSALS);
        centre = 10'((reversal_sum_next + 14'(REVERSALS / 2)) / 14'(REVERSALS));

        scan_code = shift_code(CODE, scan_down, SCAN_LG);
        at_end = (scan_code == 10'd0) || (scan_code == 10'd1023);
        lg_move = tie ? 4'd0 : lg_next;
    end

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            state <= WAITING;
            timer <= 13'(SETTLE);
            edges <= '0;
            others <= '0;
            span <= '0;
            score <= '0;
            blind <= 1'b0;
            period <= '0;
            last_period <= '0;
            co_period <= '0;
            co_last_period <= '0;
            co_edges <= '0;
            irregular <= 1'b0;
            lg <= START_LG;
            run <= '0;
            reversals <= '0;
            reversal_sum <= '0;
            previous_down <= 1'b0;
            have_previous <= 1'b0;
            expanding <= 1'b0;
            seen <= 1'b0;
            scanned <= 1'b0;
            scan_down <= 1'b1;
            scan_turned <= 1'b0;
            scan_done <= 1'b0;
            CODE <= MID_SCALE;
            LOCKED <= 1'b0;
            SWAP <= 1'b0;
        end else if (LOAD) begin
            // the tracker starts from the loaded code
            state <= WAITING;
            timer <= 13'(WAIT_FULL);
            lg <= 4'd0;
            run <= '0;
            reversals <= '0;
            reversal_sum <= '0;
            have_previous <= 1'b0;
            expanding <= 1'b1;
            seen <= 1'b0;
            scanned <= 1'b0;
            scan_down <= CODE_IN[9];
            scan_turned <= 1'b0;
            scan_done <= 1'b0;
            CODE <= CODE_IN;
            LOCKED <= 1'b0;
            SWAP <= 1'b0;
        end else if (!LOCK) begin
            state <= HOLDING;
            reversals <= '0;
            reversal_sum <= '0;
            LOCKED <= 1'b0;
            SWAP <= 1'b0;
        end else begin
            case (state)
                // the tracker resumes from the held code as from a loaded one
                HOLDING: begin
                    state <= WAITING;
                    timer <= 13'(WAIT_FULL);
                    have_previous <= 1'b0;
                    run <= '0;
                    expanding <= (lg == 4'd0);
                end

                WAITING: begin
                    if (timer != 13'd0) timer <= timer - 13'd1;
                    else begin
                        state <= COUNTING;
                        edges <= '0;
                        others <= '0;
                        span <= '0;
                        score <= '0;
                        blind <= 1'b0;
                        period <= '0;
                        last_period <= '0;
                        co_period <= '0;
                        co_last_period <= '0;
                        co_edges <= '0;
                        irregular <= 1'b0;
                        SWAP <= 1'b0;
                    end
                end

                COUNTING: begin
                    timer <= timer + 13'd1;
                    if (edges >= 5'(SKIP)) span <= span + 11'd1;
                    if (co_take && edges >= 5'(SKIP)) others <= others + 5'd1;
                    if (ci_take) edges <= edges + 5'd1;
                    period <= ci_take ? 8'd0 : (period == 8'hff) ? period : period + 8'd1;
                    // the first edge after a swap may be the exchange itself, so its period is not judged
                    if (ci_take && edges >= 5'd2) begin
                        if (odd_period) irregular <= 1'b1;
                        last_period <= period;
                    end
                    co_period <= co_take ? 8'd0 : (co_period == 8'hff) ? co_period : co_period + 8'd1;
                    if (co_take && co_edges != 2'd2) co_edges <= co_edges + 2'd1;
                    if (co_take && co_edges == 2'd2) begin
                        if (odd_co_period) irregular <= 1'b1;
                        co_last_period <= co_period;
                    end
                    // the decision reads inverted while the paths are exchanged
                    if (counted_edge) score <= score + ((decision_sync[1] ^ SWAP) ? 7'sd1 : -7'sd1);

                    if (timed_out) begin
                        blind <= 1'b1;
                        state <= DECIDING;
                    end else if (last_edge) begin
                        if (mismatch || span < span_min || irregular || (odd_period && edges >= 5'd2)) blind <= 1'b1;
                        if (!SWAP) begin
                            SWAP <= 1'b1;
                            timer <= '0;
                            edges <= '0;
                            others <= '0;
                            span <= '0;
                            period <= '0;
                            last_period <= '0;
                            co_period <= '0;
                            co_last_period <= '0;
                            co_edges <= '0;
                        end else state <= DECIDING;
                    end
                end

                DECIDING: begin
                    state <= WAITING;
                    SWAP <= 1'b0;
                    if (!blind) begin
                        seen <= 1'b1;
                        scanned <= 1'b0;
                        scan_turned <= 1'b0;
                        scan_done <= 1'b0;
                        // a later scan sets off the way this decision pointed
                        scan_down <= down;
                        CODE <= locking ? centre : code_next;
                        timer <= wait_for(lg_move);
                        lg <= lg_next;
                        run <= run_next;
                        if (tie || reversal || (!seen && scanned)) expanding <= 1'b0;
                        if (!tie) begin
                            previous_down <= down;
                            have_previous <= 1'b1;
                        end
                        reversals <= reversals_next;
                        reversal_sum <= reversal_sum_next;
                        LOCKED <= (reversals_next >= REVERSALS) || (LOCKED && lg_next == 4'd0 && clear_next);
                    end else begin
                        // a blind window never moves a tracker that has seen the tone
                        LOCKED <= 1'b0;
                        reversals <= '0;
                        reversal_sum <= '0;
                        have_previous <= 1'b0;
                        run <= '0;
                        if ((seen && lg == 4'd0) || scan_done) timer <= 13'(WAIT_BASE);
                        else begin
                            seen <= 1'b0;
                            scanned <= 1'b1;
                            CODE <= scan_code;
                            timer <= wait_for(SCAN_LG);
                            if (at_end) begin
                                if (scan_turned) scan_done <= 1'b1;
                                else begin
                                    scan_turned <= 1'b1;
                                    scan_down <= ~scan_down;
                                end
                            end
                        end
                    end
                end

                default: state <= WAITING;
            endcase
        end

endmodule
