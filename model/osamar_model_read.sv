`timescale 1ns / 1ps

module osamar_model_read;

    real vdd = 1.2;
    real temp = 27.0;
    real ibias = 5.0e-6;
    string params;
    int code = 7;

    logic clk = 1'b1;
    logic en = 1'b0;
    logic [2:0] tcode;
    logic [3:0] address = 4'd0;
    logic we = 1'b0;
    logic re = 1'b0;
    logic [1:0] bwe = 2'b11;
    logic [15:0] data = 16'hffff;
    logic [15:0] q;

    real fall_time;
    real valid_time = -1.0;

    osamar_model dut (
        .VDD(vdd), .TEMP(temp), .IBIAS(ibias), .CLK(clk), .EN(en), .TCODE(tcode),
        .A(address), .WE(we), .RE(re), .BWE(bwe), .D(data), .Q(q)
    );

    always #10 clk = ~clk;

    initial begin
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "no +params=FILE");
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("temp=%f", temp))
            $fatal(1, "no +vdd= or +temp=");
        void'($value$plusargs("code=%d", code));
        tcode = code[2:0];
        dut.load(params);

        // wake, write 0 into row 15, read it
        #5 en = 1'b1;
        #1200;
        @(posedge clk);
        address = 4'd15;
        we = 1'b1;
        data = 16'h0000;
        @(posedge clk);
        re = 1'b1;
        we = 1'b0;
        @(negedge clk);
        fall_time = $realtime;
        @(posedge clk);
        re = 1'b0;
        #1;
        if (valid_time < 0.0) begin
            $display("read_valid = 0");
        end else begin
            $display("read_valid = 1");
            $display("q_read = %0d", q);
            $display("t_clk_q_ns = %.6f", valid_time - fall_time);
        end
        $finish;
    end

    always @(q)
        if (re && !$isunknown(q) && $realtime > fall_time && fall_time > 0.0)
            valid_time = $realtime;

endmodule
