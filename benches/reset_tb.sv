`timescale 1ns/1ps

module reset_tb;

    localparam int RESET_CYCLES = 20;
    // past the 5 ms settling wait and through the first windows
    localparam int AFTER_CYCLES = 12000;

    logic clk = 1'b0;
    logic tone_in = 1'b0;
    logic tone_out = 1'b0;
    logic rst_n = 1'b0;
    wire [9:0] code;
    wire locked, swap, ci, co;

    // CLK at 1 MHz, and a 10 kHz tone with OUT a quarter period ahead of IN, exchanged by SWAP
    always #500 clk = ~clk;
    initial begin
        #(25_000);
        forever #(50_000) tone_out = ~tone_out;
    end
    always @(tone_out) #(25_000) tone_in = tone_out;
    assign ci = swap ? tone_out : tone_in;
    assign co = swap ? tone_in : tone_out;

    lockctl dut (
        .CLK(clk), .RST_N(rst_n), .LOCK(1'b1), .LOAD(1'b0), .CODE_IN(10'd0),
        .CI(ci), .CO(co), .CODE(code), .LOCKED(locked), .SWAP(swap));

    logic [11:0] unknown = '0;

    task automatic look();
        logic [11:0] outputs;
        outputs = {code, locked, swap};
        for (int i = 0; i < 12; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    endtask

    function automatic string name_of(input int i);
        if (i >= 2) name_of = $sformatf("CODE[%0d]", i - 2);
        else if (i == 1) name_of = "LOCKED";
        else name_of = "SWAP";
    endfunction

    // RST_N held low with the clocks running, then every output read in reset and after it
    initial begin
        repeat (RESET_CYCLES) @(posedge clk);
        #(100);
        look();
        $display("in reset: CODE %0d, LOCKED %b, SWAP %b", code, locked, swap);
        rst_n = 1'b1;
        repeat (AFTER_CYCLES) begin
            @(posedge clk);
            #(100);
            look();
        end
        for (int i = 11; i >= 0; i--)
            if (unknown[i]) $display("unknown output %s", name_of(i));
        $display("after reset: CODE %0d, LOCKED %b, SWAP %b", code, locked, swap);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
