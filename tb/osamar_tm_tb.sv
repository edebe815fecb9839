`timescale 1ns / 1ps

module osamar_tm_tb;

    localparam real VDD_TEST = 1.08;
    localparam int RUN_LIMIT = 2000;
    localparam int FUSE_STEPS = 2;

    real vdd = VDD_TEST;
    real temp = -40.0;
    real ibias = 5.0e-6;

    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        start = 1'b0;
    logic [2:0]  code = '0;
    logic        busy, done, write_fail, hs_fail;
    logic        EN, WE, RE;
    logic [2:0]  TCODE;
    logic [3:0]  A;
    logic [1:0]  BWE;
    logic [15:0] D, Q;

    always #10 clk = ~clk;

    osamar_tm sequencer (
        .CLK(clk), .reset_n(reset_n), .start(start), .code(code),
        .busy(busy), .done(done), .write_fail(write_fail), .hs_fail(hs_fail),
        .EN(EN), .TCODE(TCODE), .A(A), .WE(WE), .RE(RE), .BWE(BWE), .D(D), .Q(Q)
    );

    osamar_model macro (
        .VDD(vdd), .TEMP(temp), .IBIAS(ibias),
        .CLK(clk), .EN(EN), .TCODE(TCODE), .A(A), .WE(WE), .RE(RE), .BWE(BWE), .D(D), .Q(Q)
    );

    // protocol at the macro's pins
    int protocol_errors = 0;
    realtime en_rise_time = -1.0e9;
    realtime code_time = -1.0e9;
    logic [2:0] macro_code = 'x;
    logic running = 1'b0;
    bit written_one [0:255];
    bit written_zero [0:255];
    logic commanded [0:255];
    bit held_one [0:255];
    bit held_zero [0:255];

    // $isunknown of a concatenation with one-bit parts reads 1 in Icarus 13, so the
    // bench tests a reduction instead
    function automatic bit unknown(input logic [31:0] value);
        return (^value) === 1'bx;
    endfunction

    task automatic protocol_error(input string what);
        protocol_errors++;
        $display("protocol error at %0t: %s", $realtime, what);
    endtask

    always @(EN) begin
        if ($realtime > 0 && clk !== 1'b1)
            protocol_error("EN changed while CLK was low");
        if (EN === 1'b1)
            en_rise_time = $realtime;
    end

    always @(TCODE)
        if (EN !== 1'b1 && TCODE !== macro_code) begin
            macro_code = TCODE;
            code_time = $realtime;
        end

    always @(negedge clk) begin
        if (EN === 1'b1) begin
            if (unknown({WE, RE, TCODE}))
                protocol_error("WE, RE or TCODE unknown at capture");
            if (WE === 1'b1 && RE === 1'b1)
                protocol_error("WE and RE both high");
            if ((WE === 1'b1 || RE === 1'b1) && unknown(A))
                protocol_error("A unknown at an access");
            if (WE === 1'b1 && unknown({BWE, D}))
                protocol_error("BWE or D unknown at a write");
            if (TCODE !== macro_code) begin
                macro_code = TCODE;
                code_time = $realtime;
            end
            if (WE === 1'b1) begin
                if ($realtime - en_rise_time < 1000.0)
                    protocol_error("write before t_en");
                if ($realtime - code_time < 200.0)
                    protocol_error("write before t_code");
                if (running)
                    note_write();
            end
        end else if (EN !== 1'b0) begin
            protocol_error("EN unknown at CLK falling");
        end
    end

    // What each run commanded: every cell written both ways, and every cell half-selected
    // while the value last written to it was 1 and while it was 0. The cells' own state is not
    // used, so a flip does not count as coverage.
    task automatic note_write();
        int cell_number;
        for (int column = 0; column < 16; column++) begin
            cell_number = 16 * A + column;
            if (BWE[column / 8]) begin
                if (D[column]) written_one[cell_number] = 1'b1;
                else written_zero[cell_number] = 1'b1;
                commanded[cell_number] = D[column];
            end else if (BWE == 2'b01 || BWE == 2'b10) begin
                if (commanded[cell_number] === 1'b1) held_one[cell_number] = 1'b1;
                if (commanded[cell_number] === 1'b0) held_zero[cell_number] = 1'b1;
            end
        end
    endtask

    function automatic bit coverage_complete();
        for (int cell_number = 0; cell_number < 256; cell_number++)
            if (!written_one[cell_number] || !written_zero[cell_number]
                    || !held_one[cell_number] || !held_zero[cell_number])
                return 1'b0;
        return 1'b1;
    endfunction

    // one run of the sequencer at one code
    int coverage_misses = 0;
    int timeouts = 0;

    task automatic run(input int at_code, output bit failed_write, output bit failed_hs,
                       output int cycles);
        for (int cell_number = 0; cell_number < 256; cell_number++) begin
            written_one[cell_number] = 1'b0;
            written_zero[cell_number] = 1'b0;
            commanded[cell_number] = 1'bx;
            held_one[cell_number] = 1'b0;
            held_zero[cell_number] = 1'b0;
        end

        @(negedge clk);
        code = at_code[2:0];
        start = 1'b1;
        running = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 1;
        while (done !== 1'b1 && cycles < RUN_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        running = 1'b0;

        if (done !== 1'b1) begin
            timeouts++;
            $display("timeout at code %0d", at_code);
        end
        if (busy !== 1'b0)
            protocol_error("busy still high with done");
        if (!coverage_complete()) begin
            coverage_misses++;
            $display("coverage miss at code %0d", at_code);
        end
        failed_write = write_fail !== 1'b0;
        failed_hs = hs_fail !== 1'b0;
    endtask

    // tester: every code at 1.08 V, cold then hot, then the fuse rule
    bit write_failed [0:1][0:7];
    bit hs_failed [0:1][0:7];

    function automatic int lowest_passing(input int side);
        for (int step = 0; step < 8; step++)
            if (!write_failed[side][step])
                return step;
        return -1;
    endfunction

    initial begin
        string die;
        real temps [0:1];
        int cycles, c0_cold, c0_hot, fused;
        bit rejected, hs_cold, hs_hot;

        temps[0] = -40.0;
        temps[1] = 85.0;
        if (!$value$plusargs("die=%s", die))
            $fatal(1, "no +die=FILE given");
        macro.load(die);

        repeat (3) @(posedge clk);
        @(negedge clk);
        reset_n = 1'b1;

        for (int side = 0; side < 2; side++) begin
            temp = temps[side];
            for (int step = 0; step < 8; step++) begin
                run(step, write_failed[side][step], hs_failed[side][step], cycles);
                $display("run temp %0d code %0d write_fail %0d hs_fail %0d cycles %0d",
                         $rtoi(temp), step, write_failed[side][step], hs_failed[side][step], cycles);
            end
        end

        c0_cold = lowest_passing(0);
        c0_hot = lowest_passing(1);
        fused = -1;
        hs_cold = 1'b0;
        hs_hot = 1'b0;
        rejected = 1'b1;
        if (c0_cold >= 0 && c0_hot >= 0) begin
            fused = (c0_cold > c0_hot ? c0_cold : c0_hot) + FUSE_STEPS;
            if (fused <= 7) begin
                hs_cold = hs_failed[0][fused];
                hs_hot = hs_failed[1][fused];
                // a tap out of order can fail the write test at the fused code above c0
                rejected = hs_cold || hs_hot || write_failed[0][fused] || write_failed[1][fused];
            end
        end
        $display("tester c0_cold %0d c0_hot %0d fused %0d hs_fail_cold %0d hs_fail_hot %0d rejected %0d",
                 c0_cold, c0_hot, fused, hs_cold, hs_hot, rejected);
        $display("checks protocol_errors %0d coverage_misses %0d timeouts %0d",
                 protocol_errors, coverage_misses, timeouts);
        $finish;
    end

endmodule
