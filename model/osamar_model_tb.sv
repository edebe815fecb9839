`timescale 1ns / 1ps

module osamar_model_tb;

    localparam int WEAK_WRITE_ROW = 5;
    localparam int WEAK_WRITE_COLUMN = 3;
    localparam int WEAK_FLIP_ROW = 9;
    localparam int WEAK_FLIP_COLUMN = 12;

    real vdd = 1.2;
    real temp = 27.0;
    real ibias = 5.0e-6;
    string params;

    logic clk = 1'b1;
    logic en = 1'b0;
    logic [2:0] tcode = 3'd7;
    logic [3:0] address = 4'd0;
    logic we = 1'b0;
    logic re = 1'b0;
    logic [1:0] bwe = 2'b00;
    logic [15:0] data = 16'h0000;
    logic [15:0] q;

    logic [15:0] expected [0:15];
    logic [15:0] word;
    int failures = 0;
    int reads = 0;
    real t_access;

    osamar_model dut (
        .VDD(vdd), .TEMP(temp), .IBIAS(ibias), .CLK(clk), .EN(en), .TCODE(tcode),
        .A(address), .WE(we), .RE(re), .BWE(bwe), .D(data), .Q(q)
    );

    always #10 clk = ~clk;

    function automatic logic [15:0] checkerboard(int row);
        logic [15:0] word;
        for (int column = 0; column < 16; column++)
            word[column] = (row + column) % 2;
        return word;
    endfunction

    task automatic miss(input string what);
        failures++;
        $display("miss at %0t ns: %s", $realtime, what);
    endtask

    // one access a cycle, set up after CLK rises and captured when it falls
    task automatic idle();
        @(posedge clk);
        #1;
        we = 1'b0;
        re = 1'b0;
    endtask

    task automatic write(input int row, input logic [1:0] enables, input logic [15:0] word);
        @(posedge clk);
        #1;
        address = row;
        we = 1'b1;
        re = 1'b0;
        bwe = enables;
        data = word;
    endtask

    task automatic read(input int row);
        logic [15:0] wanted;
        @(posedge clk);
        #1;
        address = row;
        we = 1'b0;
        re = 1'b1;
        wanted = expected[row];
        @(negedge clk);
        reads++;
        #(0.05);
        if (!$isunknown(q))
            miss($sformatf("row %0d: Q is %h before its access time", row, q));
        #(t_access * 1.0e9 - 0.05 + 0.01);
        if (q !== wanted)
            miss($sformatf("row %0d read %h, expected %h", row, q, wanted));
    endtask

    task automatic read_all();
        for (int row = 0; row < 16; row++)
            read(row);
    endtask

    task automatic write_all(input bit inverse);
        for (int row = 0; row < 16; row++) begin
            write(row, 2'b11, inverse ? ~checkerboard(row) : checkerboard(row));
            expected[row] = inverse ? ~checkerboard(row) : checkerboard(row);
        end
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) idle();
    endtask

    initial begin
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "no +params=FILE");
        dut.load(params);
        t_access = dut.t_rwl + dut.t_turn_on + dut.c_rbl * vdd * (1.0 - dut.v_trip_ratio) / (dut.i_read - dut.i_keeper) + dut.t_sense;
        for (int row = 0; row < 16; row++)
            expected[row] = 'x;

        // wake at code 7
        #5 en = 1'b1;
        wait_cycles(56);

        // checkerboard and inverse at code 7, where every cell writes
        write_all(0);
        read_all();
        write_all(1);
        read_all();

        // byte 0 of row 2 written, byte 1 half-selected and kept
        word = checkerboard(2);
        write(2, 2'b01, word);
        expected[2][7:0] = word[7:0];
        read(2);

        // half-selected byte 1 of row 9 holds a cell whose flip level is below VWWL: it
        // flips once and stays flipped under a second write
        word = checkerboard(WEAK_FLIP_ROW);
        write(WEAK_FLIP_ROW, 2'b01, word);
        expected[WEAK_FLIP_ROW][7:0] = word[7:0];
        expected[WEAK_FLIP_ROW][WEAK_FLIP_COLUMN] = ~expected[WEAK_FLIP_ROW][WEAK_FLIP_COLUMN];
        read(WEAK_FLIP_ROW);
        write(WEAK_FLIP_ROW, 2'b01, word);
        read(WEAK_FLIP_ROW);

        // code 4: wait t_code, then the cell whose write level is above VWWL keeps its value
        @(posedge clk);
        #1 tcode = 3'd4;
        wait_cycles(12);
        write(WEAK_WRITE_ROW, 2'b11, checkerboard(WEAK_WRITE_ROW));
        word = checkerboard(WEAK_WRITE_ROW);
        expected[WEAK_WRITE_ROW] = word;
        expected[WEAK_WRITE_ROW][WEAK_WRITE_COLUMN] = ~word[WEAK_WRITE_COLUMN];
        read(WEAK_WRITE_ROW);

        // a write within t_code of a code change leaves the row as it was
        @(posedge clk);
        #1 tcode = 3'd5;
        write(0, 2'b11, checkerboard(0));
        read(0);
        wait_cycles(12);
        write(0, 2'b11, checkerboard(0));
        expected[0] = checkerboard(0);
        read(0);

        // standby holds Q, and a write within t_en of EN rising leaves the row as it was
        idle();
        #1 en = 1'b0;
        wait_cycles(4);
        if (q !== expected[0])
            miss($sformatf("Q changed to %h in standby", q));
        @(posedge clk);
        #1 en = 1'b1;
        write(1, 2'b11, checkerboard(1));
        read(1);
        wait_cycles(52);
        write(1, 2'b11, checkerboard(1));
        expected[1] = checkerboard(1);
        read_all();

        $display("reads = %0d", reads);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "%0d of %0d reads missed", failures, reads);
        $finish;
    end

endmodule
