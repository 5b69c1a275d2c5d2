`timescale 1ns/1ps

module lockctl_tb #(
    // the models' noise seeds are SEED + 7 c at corner c
    parameter int SEED = 11
);

    localparam int CORNERS = 3;
    localparam real MS = 1.0e6;
    localparam real LOCK_TIME_MAX = 40.0 * MS;
    // the exchange must centre a dead band from path delays that differ by up to 0.5 degree at
    // 10 kHz (139 ns), so two corners get nearly that much, of either sign
    localparam real DELAY = 300.0;
    localparam real OFFSET_TT = 130.0;
    localparam real OFFSET_SS = -130.0;
    localparam real OFFSET_FF = 65.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic lock = 1'b1;
    logic load = 1'b0;
    logic [9:0] code_in = 10'd0;
    logic [31:0] tone_mhz = 32'd0;
    logic [31:0] amp_uv = 32'd0;

    wire [CORNERS*10-1:0] code_bus;
    wire [CORNERS-1:0] locked, swap, ci, co;

    always #500 clk = ~clk;

    for (genvar c = 0; c < CORNERS; c++) begin : corner
        localparam real OFFSET = (c == 0) ? OFFSET_TT : (c == 1) ? OFFSET_SS : OFFSET_FF;
        channel #(.CORNER(c), .SEED(SEED + 7 * c), .DELAY_A(DELAY), .DELAY_B(DELAY + OFFSET)) ch (
            .code(code_bus[c*10 +: 10]), .swap(swap[c]), .tone_mhz(tone_mhz), .amp_uv(amp_uv),
            .ci(ci[c]), .co(co[c]));
        lockctl dut (
            .CLK(clk), .RST_N(rst_n), .LOCK(lock), .LOAD(load), .CODE_IN(code_in),
            .CI(ci[c]), .CO(co[c]), .CODE(code_bus[c*10 +: 10]), .LOCKED(locked[c]),
            .SWAP(swap[c]));
    end

    string corner_name [CORNERS] = '{"tt", "ss_cold", "ff_hot"};

    function automatic real f0_at(input int c, input real code_value);
        case (c)
            0: f0_at = corner[0].ch.f0_law(code_value);
            1: f0_at = corner[1].ch.f0_law(code_value);
            default: f0_at = corner[2].ch.f0_law(code_value);
        endcase
    endfunction

    function automatic logic [9:0] code_of(input int c);
        code_of = code_bus[c*10 +: 10];
    endfunction

    // code whose f0 lies nearest the tone, by bisection of the rising law
    function automatic int code_for(input int c, input real f);
        real low, high, middle;
        low = 0.0;
        high = 1023.0;
        repeat (40) begin
            middle = (low + high) / 2.0;
            if (f0_at(c, middle) < f) low = middle;
            else high = middle;
        end
        code_for = $rtoi(low + 0.5);
    endfunction

    // windows ended, per corner, read from the logic's state
    int windows [CORNERS];
    always @(posedge clk) begin
        if (corner[0].dut.state == 2'd2) windows[0]++;
        if (corner[1].dut.state == 2'd2) windows[1]++;
        if (corner[2].dut.state == 2'd2) windows[2]++;
    end

    // each window's outcome at one corner, with +trace=CORNER
    int trace = -1;
    initial void'($value$plusargs("trace=%d", trace));
    always @(posedge clk)
        for (int c = 0; c < CORNERS; c++)
            if (c == trace) begin
                case (c)
                    0: show(c, corner[0].dut.state, corner[0].dut.score, corner[0].dut.blind,
                            corner[0].dut.lg, corner[0].dut.reversals, corner[0].dut.timed_out);
                    1: show(c, corner[1].dut.state, corner[1].dut.score, corner[1].dut.blind,
                            corner[1].dut.lg, corner[1].dut.reversals, corner[1].dut.timed_out);
                    default: show(c, corner[2].dut.state, corner[2].dut.score, corner[2].dut.blind,
                                  corner[2].dut.lg, corner[2].dut.reversals, corner[2].dut.timed_out);
                endcase
            end

    task automatic show(input int c, input logic [1:0] state, input logic signed [6:0] score,
                        input logic blind, input logic [3:0] lg, input logic [2:0] reversals,
                        input logic timed_out);
        if (state == 2'd2)
            $display("%10.3f ms %s code %4d f0 %8.1f score %3d blind %b timeout %b lg %0d reversals %0d locked %b",
                     $realtime / MS, corner_name[c], code_of(c), f0_at(c, code_of(c)), score, blind,
                     timed_out, lg, reversals, locked[c]);
    endtask

    // records of the running case
    real case_start;
    real lock_time [CORNERS];
    int lock_code [CORNERS];
    logic ever_locked [CORNERS];
    real last_change [CORNERS];
    logic [9:0] seen_code [CORNERS];
    int failures = 0;
    int checks = 0;

    always @(posedge clk)
        for (int c = 0; c < CORNERS; c++) begin
            if (locked[c] && !ever_locked[c]) begin
                ever_locked[c] = 1'b1;
                lock_time[c] = $realtime - case_start;
                lock_code[c] = code_of(c);
            end
            if (code_of(c) !== seen_code[c]) begin
                seen_code[c] = code_of(c);
                last_change[c] = $realtime;
            end
        end

    task automatic mark();
        case_start = $realtime;
        for (int c = 0; c < CORNERS; c++) begin
            ever_locked[c] = 1'b0;
            lock_time[c] = -1.0;
            lock_code[c] = -1;
        end
    endtask

    task automatic check(input string name, input int c, input logic ok, input string detail);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s %s: %s", name, corner_name[c], detail);
        end
    endtask

    task automatic set_tone(input real hz, input real volts);
        tone_mhz = $rtoi(hz * 1.0e3 + 0.5);
        amp_uv = $rtoi(volts * 1.0e6 + 0.5);
    endtask

    task automatic wait_ms(input real ms);
        #(ms * MS);
    endtask

    task automatic do_reset();
        rst_n = 1'b0;
        #(10_300);
        rst_n = 1'b1;
        mark();
    endtask

    task automatic do_load(input int value);
        @(negedge clk);
        code_in = value[9:0];
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        mark();
    endtask

    // lock within the budget, then within one LSB and 1% of the tone, and still locked later
    task automatic check_lock(input string name, input real hz);
        int expected;
        real error, mean;
        real sum [CORNERS];
        real worst [CORNERS];
        int drops [CORNERS];
        int samples [CORNERS];
        logic waiting;
        string detail;
        for (int c = 0; c < CORNERS; c++) begin
            sum[c] = 0.0;
            worst[c] = 0.0;
            drops[c] = 0;
            samples[c] = 0;
        end

        // every 100 us for 10 ms after each corner's lock: the code, its f0 and LOCKED
        waiting = 1'b1;
        while (waiting) begin
            #(100_000);
            waiting = 1'b0;
            for (int c = 0; c < CORNERS; c++) begin
                if (ever_locked[c] && samples[c] < 100) begin
                    samples[c]++;
                    sum[c] += code_of(c);
                    error = (f0_at(c, code_of(c)) - hz) / hz * 100.0;
                    if (error > worst[c] || -error > worst[c]) worst[c] = error < 0.0 ? -error : error;
                    if (locked[c] !== 1'b1) drops[c]++;
                end
                if ($realtime - case_start < LOCK_TIME_MAX + 20.0 * MS &&
                    (samples[c] < 100 && (ever_locked[c] || $realtime - case_start < LOCK_TIME_MAX)))
                    waiting = 1'b1;
            end
        end

        for (int c = 0; c < CORNERS; c++) begin
            expected = code_for(c, hz);
            if (ever_locked[c]) detail = $sformatf("lock time %.2f ms", lock_time[c] / MS);
            else detail = $sformatf("no lock (code %0d, expected %0d)", code_of(c), expected);
            check(name, c, ever_locked[c] && lock_time[c] <= LOCK_TIME_MAX, detail);
            if (!ever_locked[c]) continue;
            check(name, c, lock_code[c] >= expected - 1 && lock_code[c] <= expected + 1,
                  $sformatf("code at lock %0d, expected %0d", lock_code[c], expected));
            check(name, c, samples[c] == 100, $sformatf("only %0d of 100 samples after lock", samples[c]));
            mean = sum[c] / (samples[c] > 0 ? samples[c] : 1);
            check(name, c, drops[c] == 0, $sformatf("LOCKED low in %0d of 100 samples after lock", drops[c]));
            check(name, c, mean >= expected - 1.0 && mean <= expected + 1.0,
                  $sformatf("mean code %.2f after lock, expected %0d", mean, expected));
            check(name, c, worst[c] <= 1.0,
                  $sformatf("zero-phase f0 up to %.3f%% from the tone after lock", worst[c]));
            $display("case %s %s: lock %.2f ms at code %0d, then mean code %.2f (expected %0d), worst f0 error %.3f%%",
                     name, corner_name[c], lock_time[c] / MS, lock_code[c], mean, expected, worst[c]);
        end
    endtask

    // out of range or no tone: never LOCKED, the code at rest, windows still ending
    task automatic check_rest(input string name, input real total_ms);
        int windows_before [CORNERS];
        real quiet;
        wait_ms(total_ms - 20.0);
        for (int c = 0; c < CORNERS; c++) windows_before[c] = windows[c];
        wait_ms(20.0);
        for (int c = 0; c < CORNERS; c++) begin
            quiet = ($realtime - last_change[c]) / MS;
            check(name, c, !ever_locked[c], "LOCKED rose");
            check(name, c, quiet >= 20.0,
                  $sformatf("code %0d still moving (last change %.2f ms ago)", code_of(c), quiet));
            check(name, c, windows[c] > windows_before[c], "no window ended in 20 ms");
            $display("case %s %s: code %0d at rest %.2f ms, %0d windows in the last 20 ms, LOCKED %s",
                     name, corner_name[c], code_of(c), quiet, windows[c] - windows_before[c],
                     ever_locked[c] ? "rose" : "low");
        end
    endtask

    task automatic case_reset_lock(input string name, input real hz, input real volts);
        set_tone(hz, volts);
        do_reset();
        check_lock(name, hz);
    endtask

    task automatic case_load_lock(input string name, input real hz, input int start);
        set_tone(hz, 0.05);
        do_reset();
        wait_ms(1.0);
        do_load(start);
        check_lock(name, hz);
    endtask

    task automatic case_rest(input string name, input real hz, input real volts);
        set_tone(hz, volts);
        do_reset();
        check_rest(name, 100.0);
    endtask

    task automatic case_hold();
        logic [9:0] held [CORNERS];
        int swaps;
        set_tone(20.0e3, 0.05);
        do_reset();
        wait_ms(45.0);
        lock = 1'b0;
        @(posedge clk);
        @(posedge clk);
        for (int c = 0; c < CORNERS; c++) held[c] = code_of(c);
        // a tone that moves while held must not move the code
        set_tone(21.0e3, 0.05);
        swaps = 0;
        fork
            begin : watch
                forever begin
                    @(posedge clk);
                    for (int c = 0; c < CORNERS; c++) begin
                        if (code_of(c) !== held[c]) held[c] = 10'bx;
                        if (swap[c] !== 1'b0) swaps++;
                    end
                end
            end
            wait_ms(20.0);
        join_any
        disable watch;
        for (int c = 0; c < CORNERS; c++) begin
            check("hold", c, held[c] !== 10'bx, "code moved while LOCK = 0");
            check("hold", c, !locked[c], "LOCKED high while LOCK = 0");
        end
        check("hold", 0, swaps == 0, $sformatf("SWAP high for %0d cycles while LOCK = 0", swaps));
        lock = 1'b1;
        mark();
        check_lock("hold_release_21k", 21.0e3);
    endtask

    task automatic case_load();
        int expected;
        logic [9:0] loaded;
        set_tone(20.0e3, 0.05);
        do_reset();
        wait_ms(45.0);
        // a stored code 20 codes above the lock at tt, and far from it at the other corners
        expected = code_for(0, 20.0e3);
        do_load(expected + 20);
        for (int c = 0; c < CORNERS; c++)
            check("load", c, code_of(c) == expected + 20,
                  $sformatf("code %0d after LOAD of %0d", code_of(c), expected + 20));
        check_lock("load_20lsb_20k", 20.0e3);
        // a manual setting while held stays put
        lock = 1'b0;
        do_load(300);
        wait_ms(10.0);
        for (int c = 0; c < CORNERS; c++) begin
            check("load_held", c, code_of(c) == 10'd300,
                  $sformatf("code %0d after LOAD of 300 while held", code_of(c)));
            check("load_held", c, last_change[c] <= case_start + 1000.0,
                  "code moved after a LOAD while held");
        end
        lock = 1'b1;
    endtask

    task automatic case_reset();
        set_tone(20.0e3, 0.05);
        do_reset();
        wait_ms(45.0);
        // reset arrives between clock edges, with the clock and the tone running
        #(237);
        rst_n = 1'b0;
        #(3_100);
        for (int c = 0; c < CORNERS; c++) begin
            check("reset", c, code_of(c) === 10'd512, $sformatf("code %b in reset", code_of(c)));
            check("reset", c, locked[c] === 1'b0, "LOCKED not low in reset");
            check("reset", c, swap[c] === 1'b0, "SWAP not low in reset");
        end
        #(5_000);
        rst_n = 1'b1;
        mark();
        check_lock("reset_relock_20k", 20.0e3);
    endtask

    // one case alone with +case=NAME
    string only = "";
    initial void'($value$plusargs("case=%s", only));

    function automatic logic wanted(input string name);
        wanted = (only == "") || (only == name);
    endfunction

    initial begin
        for (int c = 0; c < CORNERS; c++) begin
            windows[c] = 0;
            seen_code[c] = 10'd512;
            last_change[c] = 0.0;
        end
        mark();

        if (wanted("reset_10k")) case_reset_lock("reset_10k", 10.0e3, 0.05);
        if (wanted("reset_20k")) case_reset_lock("reset_20k", 20.0e3, 0.05);
        if (wanted("reset_40k")) case_reset_lock("reset_40k", 40.0e3, 0.05);
        if (wanted("reset_10k_200mv")) case_reset_lock("reset_10k_200mv", 10.0e3, 0.2);
        if (wanted("reset_40k_200mv")) case_reset_lock("reset_40k_200mv", 40.0e3, 0.2);
        if (wanted("reset_10.0137k")) case_reset_lock("reset_10.0137k", 10.0137e3, 0.05);

        if (wanted("load1023_10k")) case_load_lock("load1023_10k", 10.0e3, 1023);
        if (wanted("load0_10k")) case_load_lock("load0_10k", 10.0e3, 0);
        if (wanted("load0_20k")) case_load_lock("load0_20k", 20.0e3, 0);
        if (wanted("load1023_20k")) case_load_lock("load1023_20k", 20.0e3, 1023);
        if (wanted("load0_40k")) case_load_lock("load0_40k", 40.0e3, 0);
        if (wanted("load1023_40k")) case_load_lock("load1023_40k", 40.0e3, 1023);

        if (wanted("no_tone")) case_rest("no_tone", 0.0, 0.0);
        if (wanted("tone_3k")) case_rest("tone_3k", 3.0e3, 0.1);
        if (wanted("tone_45k")) case_rest("tone_45k", 45.0e3, 0.1);

        if (wanted("hold")) case_hold();
        if (wanted("load")) case_load();
        if (wanted("reset")) case_reset();

        $display("%0d checks made", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
