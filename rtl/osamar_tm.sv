module osamar_tm #(
    parameter int EN_CYCLES = 50,
    // one cycle over t_code, because the macro takes the code at CLK falling and a write
    // captured exactly t_code later sits on the edge of the rule
    parameter int CODE_CYCLES = 11,
    parameter int HAMMER_WRITES = 16
) (
    input  logic        CLK,
    input  logic        reset_n,
    input  logic        start,
    input  logic [2:0]  code,
    output logic        busy,
    output logic        done,
    output logic        write_fail,
    output logic        hs_fail,

    output logic        EN,
    output logic [2:0]  TCODE,
    output logic [3:0]  A,
    output logic        WE,
    output logic        RE,
    output logic [1:0]  BWE,
    output logic [15:0] D,
    input  logic [15:0] Q
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        WRITE,
        READ,
        HAMMER,
        HAMMER_READ,
        FINAL_READ,
        FINISH
    } state_t;

    state_t      state;
    logic [5:0]  wait_count;
    logic [3:0]  row;
    logic [1:0]  pass;
    logic        byte_select;
    logic [4:0]  hammer_count;

    logic        check_valid;
    logic        check_hs;
    logic [15:0] check_data;
    logic [15:0] check_mask;
    logic        read_matches;

    // checkerboard, inverted on passes 1 and 3
    function automatic logic [15:0] pattern(input logic [3:0] address, input logic invert);
        return (address[0] ? 16'h5555 : 16'haaaa) ^ {16{invert}};
    endfunction

    assign read_matches = ((Q ^ check_data) & check_mask) == 16'h0000;

    always_ff @(posedge CLK) begin
        if (!reset_n) begin
            state <= IDLE;
            wait_count <= '0;
            row <= '0;
            pass <= '0;
            byte_select <= 1'b0;
            hammer_count <= '0;
            check_valid <= 1'b0;
            check_hs <= 1'b0;
            check_data <= '0;
            check_mask <= '0;
            busy <= 1'b0;
            done <= 1'b0;
            write_fail <= 1'b0;
            hs_fail <= 1'b0;
            EN <= 1'b0;
            TCODE <= '0;
            A <= '0;
            WE <= 1'b0;
            RE <= 1'b0;
            BWE <= '0;
            D <= '0;
        end else begin
            WE <= 1'b0;
            RE <= 1'b0;
            check_valid <= 1'b0;

            // the read launched last cycle; an unknown Q takes the else branch, so a read
            // of cells never written fails in simulation too
            if (check_valid) begin
                if (read_matches) begin
                end else if (check_hs) begin
                    hs_fail <= 1'b1;
                end else begin
                    write_fail <= 1'b1;
                end
            end

            case (state)
                IDLE: begin
                    if (start) begin
                        TCODE <= code;
                        EN <= 1'b1;
                        wait_count <= EN ? 6'(CODE_CYCLES - 2) : 6'(EN_CYCLES - 2);
                        busy <= 1'b1;
                        done <= 1'b0;
                        write_fail <= 1'b0;
                        hs_fail <= 1'b0;
                        state <= SETTLE;
                    end
                end

                SETTLE: begin
                    if (wait_count == 0) begin
                        row <= '0;
                        pass <= '0;
                        state <= WRITE;
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end
                end

                // pattern, inverse and pattern, each written whole and read back, then the
                // inverse again (pass 3) ahead of the second hammer
                WRITE: begin
                    WE <= 1'b1;
                    BWE <= 2'b11;
                    A <= row;
                    D <= pattern(row, pass[0]);
                    row <= row + 1'b1;
                    if (row == 4'd15) begin
                        if (pass == 2'd3)
                            state <= HAMMER;
                        else
                            state <= READ;
                    end
                end

                READ: begin
                    RE <= 1'b1;
                    A <= row;
                    check_valid <= 1'b1;
                    check_hs <= 1'b0;
                    check_data <= pattern(row, pass[0]);
                    check_mask <= 16'hffff;
                    row <= row + 1'b1;
                    if (row == 4'd15) begin
                        if (pass == 2'd2) begin
                            byte_select <= 1'b0;
                            hammer_count <= '0;
                            state <= HAMMER;
                        end else begin
                            pass <= pass + 1'b1;
                            state <= WRITE;
                        end
                    end
                end

                // One byte is written again and again while the other is half-selected, first
                // with the pattern (pass 2) and then with its inverse (pass 3), so that every cell
                // is half-selected holding either value.
                HAMMER: begin
                    WE <= 1'b1;
                    BWE <= byte_select ? 2'b10 : 2'b01;
                    A <= row;
                    D <= pattern(row, pass[0]);
                    hammer_count <= hammer_count + 1'b1;
                    if (hammer_count == 5'(HAMMER_WRITES - 1)) begin
                        hammer_count <= '0;
                        state <= HAMMER_READ;
                    end
                end

                // the half-selected byte is read before the other byte's hammer rewrites it
                HAMMER_READ: begin
                    RE <= 1'b1;
                    A <= row;
                    check_valid <= 1'b1;
                    check_hs <= 1'b1;
                    check_data <= pattern(row, pass[0]);
                    check_mask <= byte_select ? 16'h00ff : 16'hff00;
                    byte_select <= ~byte_select;
                    state <= HAMMER;
                    if (byte_select) begin
                        row <= row + 1'b1;
                        if (row == 4'd15) begin
                            pass <= 2'd3;
                            if (pass == 2'd3)
                                state <= FINAL_READ;
                            else
                                state <= WRITE;
                        end
                    end
                end

                FINAL_READ: begin
                    RE <= 1'b1;
                    A <= row;
                    check_valid <= 1'b1;
                    check_hs <= 1'b1;
                    check_data <= pattern(row, 1'b1);
                    check_mask <= 16'hffff;
                    row <= row + 1'b1;
                    if (row == 4'd15)
                        state <= FINISH;
                end

                FINISH: begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
