`timescale 1ns/1ps

module reset_tb;

    localparam int RESET_CYCLES = 20;
    localparam int AFTER_CYCLES = 200;

    logic clk = 1'b0;
    logic ci = 1'b0;
    logic co = 1'b0;
    logic rst_n = 1'b0;
    wire [9:0] code;
    wire locked, swap;

    // CLK at 1 MHz, and a 10 kHz tone's edges on CI with CO a quarter period ahead
    always #500 clk = ~clk;
    initial begin
        #(25_000);
        forever #(50_000) co = ~co;
    end
    always @(co) #(25_000) ci = co;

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
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
