`timescale 1ns/1ps

module channel #(
    parameter int CORNER = 0,
    parameter int SEED = 1,
    parameter real DELAY_A = 300.0,
    parameter real DELAY_B = 300.0
) (
    input  logic [9:0]  code,
    input  logic        swap,
    input  logic [31:0] tone_mhz,
    input  logic [31:0] amp_uv,
    output logic        ci,
    output logic        co
);

    localparam real PI = 3.14159265358979;
    // band-pass at the 4 kHz bandwidth, unity gain at f0
    localparam real BANDWIDTH = 4.0e3;
    localparam real FLOOR = 3.0e3;
    // 1.8 ms to 1% after a full-range step
    localparam real SETTLE_TAU = 1.8e-3 / 4.60517;
    // The benches' noise at IN is 5 mV rms held for 1 us, 7.07 uV per root hertz to about
    // 500 kHz. Each path sees it through its own noise bandwidth: the front end's gain stage, a
    // pole near 50 kHz, on the IN path, and the band-pass's pi/2 times 4 kHz on the OUT path.
    localparam real NOISE_DENSITY = 5.0e-3 * $sqrt(2.0e-6);
    localparam real PATH_POLE = 50.0e3;
    localparam real NOISE_IN = NOISE_DENSITY * $sqrt(PI / 2.0 * PATH_POLE);
    localparam real NOISE_OUT = NOISE_DENSITY * $sqrt(PI / 2.0 * BANDWIDTH);
    localparam real OUT_SMALLEST = 1.0e-3;

    // tuning laws of the datasheet, per corner
    function automatic real law_vdd();
        case (CORNER)
            1: law_vdd = 3.15;
            2: law_vdd = 3.45;
            default: law_vdd = 3.3;
        endcase
    endfunction

    function automatic real f0_law(input real code_value);
        real vc, x, k_main, vt_main, k_top, vt_top, f;
        case (CORNER)
            1: begin k_main = 25.05e3; vt_main = 1.868; k_top = 30.30e3; vt_top = 2.811; end
            2: begin k_main = 20.03e3; vt_main = 1.228; k_top = 25.45e3; vt_top = 2.208; end
            default: begin k_main = 22.61e3; vt_main = 1.587; k_top = 32.56e3; vt_top = 2.585; end
        endcase
        vc = 0.6 + code_value * (law_vdd() / 2.0 - 0.6) / 1023.0;
        x = 2.0 * vc;
        f = k_main * (x - vt_main);
        if (x > vt_top) f = f + k_top * (x - vt_top);
        f0_law = (f > FLOOR) ? f : FLOOR;
    endfunction

    // OUT against IN at the tone, for f0 now
    function automatic real gain_at(input real f, input real f_zero);
        gain_at = f * BANDWIDTH / $sqrt((f_zero * f_zero - f * f) ** 2 + (f * BANDWIDTH) ** 2);
    endfunction

    function automatic real phase_at(input real f, input real f_zero);
        phase_at = $atan((f_zero * f_zero - f * f) / (f * BANDWIDTH));
    endfunction

    integer seed = SEED;

    // one edge's timing noise in ns, kept within an eighth of the period as a comparator with
    // hysteresis gives one edge a period
    function automatic real jitter(input real sigma_ns, input real period_ns);
        real j;
        j = sigma_ns * $dist_normal(seed, 0, 1000000) / 1.0e6;
        if (j > period_ns / 8.0) j = period_ns / 8.0;
        if (j < -period_ns / 8.0) j = -period_ns / 8.0;
        jitter = j;
    endfunction

    function automatic real uniform(input real low, input real high);
        uniform = low + (high - low) * ($dist_uniform(seed, 0, 1000000) / 1.0e6);
    endfunction

    // gate drives: f0 follows its target with a first-order lag
    real f0;
    real decay;
    initial begin
        decay = $exp(-1.0e-6 / SETTLE_TAU);
        f0 = f0_law(512.0);
    end
    always #1000 if (!$isunknown(code)) f0 = f0_law(code) + (f0 - f0_law(code)) * decay;

    // tone timeline restarts when the tone changes
    real origin = 0.0;
    always @(tone_mhz) origin = $realtime;

    function automatic logic tone_on();
        tone_on = (tone_mhz != 0) && (amp_uv != 0);
    endfunction

    // the paths' inputs, IN and OUT, as comparators see them
    logic in_square = 1'b0;
    logic out_square = 1'b0;

    // IN path: the tone's zero crossings, or noise alone
    always begin : in_path
        real now, period, k, amplitude, sigma, rise, fall, start;
        if (!tone_on()) #(uniform(3000.0, 15000.0)) in_square = ~in_square;
        else begin
            period = 1.0e12 / tone_mhz;
            amplitude = amp_uv * 1.0e-6;
            sigma = NOISE_IN / (amplitude * 2.0 * PI) * period;
            // the timeline of this period holds even if the tone changes within it
            start = origin;
            now = $realtime;
            k = $floor((now - start) / period) + 1.0;
            rise = start + k * period + jitter(sigma, period);
            if (rise < now + 1.0) rise = now + 1.0;
            #(rise - now) in_square = 1'b1;
            now = $realtime;
            fall = start + (k + 0.5) * period + jitter(sigma, period);
            if (fall < now + 1.0) fall = now + 1.0;
            #(fall - now) in_square = 1'b0;
        end
    end

    // OUT path: the band-passed tone, silent under 1 mV, or band-passed noise alone at f0, whose
    // half periods vary by 20% rms within half their length
    always begin : out_path
        real now, period, k, amplitude, sigma, shift, rise, fall, start;
        if (!tone_on()) #(1.0e9 / (2.0 * f0) * (1.0 + jitter(0.05, 1.0) * 4.0)) out_square = ~out_square;
        else begin
            period = 1.0e12 / tone_mhz;
            amplitude = amp_uv * 1.0e-6 * gain_at(tone_mhz / 1.0e3, f0);
            if (amplitude < OUT_SMALLEST) #1000;
            else begin
                sigma = NOISE_OUT / (amplitude * 2.0 * PI) * period;
                shift = phase_at(tone_mhz / 1.0e3, f0) / (2.0 * PI) * period;
                start = origin;
                now = $realtime;
                k = $floor((now - start + shift) / period) + 1.0;
                rise = start + k * period - shift + jitter(sigma, period);
                if (rise < now + 1.0) rise = now + 1.0;
                #(rise - now) out_square = 1'b1;
                now = $realtime;
                fall = start + (k + 0.5) * period - shift + jitter(sigma, period);
                if (fall < now + 1.0) fall = now + 1.0;
                #(fall - now) out_square = 1'b0;
            end
        end
    end

    // comparator paths, each with its own delay, exchanged by SWAP ahead of them
    assign #(DELAY_A) ci = swap ? out_square : in_square;
    assign #(DELAY_B) co = swap ? in_square : out_square;

endmodule
