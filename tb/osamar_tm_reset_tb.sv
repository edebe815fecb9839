`timescale 1ns / 1ps

module osamar_tm_reset_tb;

    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        start = 1'b0;
    logic [2:0]  code = 3'd5;
    logic        busy, done, write_fail, hs_fail;
    logic        EN, WE, RE;
    logic [2:0]  TCODE;
    logic [3:0]  A;
    logic [1:0]  BWE;
    logic [15:0] D;
    logic [15:0] Q = 'x;

    always #10 clk = ~clk;

    osamar_tm sequencer (
        .CLK(clk), .reset_n(reset_n), .start(start), .code(code),
        .busy(busy), .done(done), .write_fail(write_fail), .hs_fail(hs_fail),
        .EN(EN), .TCODE(TCODE), .A(A), .WE(WE), .RE(RE), .BWE(BWE), .D(D), .Q(Q)
    );

    logic [31:0] outputs;
    logic [31:0] ever_unknown = '0;
    bit checking = 1'b0;

    assign outputs = {busy, done, write_fail, hs_fail, EN, TCODE, A, WE, RE, BWE, D};

    // every output bit, once the first reset edge has passed
    always @(negedge clk)
        if (checking)
            for (int position = 0; position < 32; position++)
                if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1)
                    ever_unknown[position] = 1'b1;

    // Q stays unknown throughout, as from a macro that was never written
    initial begin
        int count;

        @(posedge clk);
        @(negedge clk);
        checking = 1'b1;
        repeat (3) @(negedge clk);
        reset_n = 1'b1;
        repeat (5) @(negedge clk);

        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (300) @(negedge clk);

        // reset in the middle of the first hammer, then a run to its end
        reset_n = 1'b0;
        repeat (3) @(negedge clk);
        reset_n = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (1300) @(negedge clk);

        count = 0;
        for (int position = 0; position < 32; position++)
            if (ever_unknown[position])
                count++;
        $display("reset done %0d write_fail %0d hs_fail %0d unknown_bits %0d",
                 done, write_fail, hs_fail, count);
        $finish;
    end

endmodule
