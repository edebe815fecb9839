`timescale 1ns / 1ps

module osamar_model (
    input  real         VDD,
    input  real         TEMP,
    input  real         IBIAS,
    input  logic        CLK,
    input  logic        EN,
    input  logic [2:0]  TCODE,
    input  logic [3:0]  A,
    input  logic        WE,
    input  logic        RE,
    input  logic [1:0]  BWE,
    input  logic [15:0] D,
    output logic [15:0] Q
);

    localparam real TEMP_COLD = -40.0;
    localparam real TEMP_HOT = 85.0;
    localparam real T_EN = 1.0e-6;
    localparam real T_CODE = 200.0e-9;

    // die and corner parameters, nominal until load() replaces them
    real vwwl_ratio [0:7];
    real write_ratio_cold [0:255];
    real write_ratio_hot [0:255];
    real flip_ratio_cold [0:255];
    real flip_ratio_hot [0:255];
    real c_rbl = 20.0e-15;
    real i_read = 20.0e-6;
    real i_keeper = 0.5e-6;
    real v_trip_ratio = 0.5;
    real t_sense = 0.2e-9;
    real t_rwl = 0.5e-9;
    real t_turn_on = 0.0;

    logic [15:0] cells [0:15];
    logic [15:0] flipped [0:15];

    logic [2:0] code;
    real en_rise_time = -1.0;
    real code_change_time = -1.0;

    real vwwl;
    real t_read;
    real t_access;
    int read_count = 0;

    initial begin
        for (int step = 0; step < 8; step++)
            vwwl_ratio[step] = 0.72 + 0.03 * step;
        for (int cell_number = 0; cell_number < 256; cell_number++) begin
            write_ratio_cold[cell_number] = 0.68;
            write_ratio_hot[cell_number] = 0.66;
            flip_ratio_cold[cell_number] = 1.10;
            flip_ratio_hot[cell_number] = 1.05;
        end
        for (int row = 0; row < 16; row++) begin
            cells[row] = 'x;
            flipped[row] = '0;
        end
        code = 'x;
        Q = 'x;
    end

    function automatic real at_temp(real cold, real hot);
        return cold + (hot - cold) * (TEMP - TEMP_COLD) / (TEMP_HOT - TEMP_COLD);
    endfunction

    function automatic real write_level(int cell_number);
        return at_temp(write_ratio_cold[cell_number], write_ratio_hot[cell_number]) * VDD;
    endfunction

    function automatic real flip_level(int cell_number);
        return at_temp(flip_ratio_cold[cell_number], flip_ratio_hot[cell_number]) * VDD;
    endfunction

    // parameter file
    function automatic real number(string text, string name, int line_number, string path);
        real value;
        string rest;
        if ($sscanf(text, "%g%s", value, rest) != 1)
            $fatal(1, "%s:%0d: %s has no number in '%s'", path, line_number, name, text);
        return value;
    endfunction

    function automatic int index(string text, int last, string name, int line_number, string path);
        int value;
        string rest;
        if ($sscanf(text, "%d%s", value, rest) != 1 || value < 0 || value > last)
            $fatal(1, "%s:%0d: %s has no index 0..%0d in '%s'", path, line_number, name, last, text);
        return value;
    endfunction

    task automatic set_cells(input string name, input string where, input real value,
                             input int line_number, input string path);
        int first, last;
        if (where == "*") begin
            first = 0;
            last = 255;
        end else begin
            first = index(where, 255, name, line_number, path);
            last = first;
        end
        for (int cell_number = first; cell_number <= last; cell_number++)
            if (name == "write_ratio_cold") write_ratio_cold[cell_number] = value;
            else if (name == "write_ratio_hot") write_ratio_hot[cell_number] = value;
            else if (name == "flip_ratio_cold") flip_ratio_cold[cell_number] = value;
            else flip_ratio_hot[cell_number] = value;
    endtask

    task automatic load(input string path);
        int file;
        int line_number = 0;
        int count;
        int hash;
        string line, name, first, second, extra;
        real value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open parameter file %s", path);
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number++;
            hash = -1;
            for (int position = 0; position < line.len(); position++)
                if (hash < 0 && line[position] == "#")
                    hash = position;
            if (hash >= 0)
                line = line.substr(0, hash - 1);
            name = "";
            first = "";
            second = "";
            extra = "";
            count = $sscanf(line, "%s %s %s %s", name, first, second, extra);
            if (count <= 0 || name == "")
                continue;
            if (count == 4)
                $fatal(1, "%s:%0d: too many fields in '%s'", path, line_number, line);

            if (name == "vwwl_ratio" || name == "write_ratio_cold" || name == "write_ratio_hot"
                    || name == "flip_ratio_cold" || name == "flip_ratio_hot") begin
                if (count != 3)
                    $fatal(1, "%s:%0d: %s needs an index and a value", path, line_number, name);
                value = number(second, name, line_number, path);
                if (name == "vwwl_ratio")
                    vwwl_ratio[index(first, 7, name, line_number, path)] = value;
                else
                    set_cells(name, first, value, line_number, path);
            end else if (name == "c_rbl" || name == "i_read" || name == "i_keeper" || name == "v_trip_ratio"
                    || name == "t_sense" || name == "t_rwl" || name == "t_turn_on") begin
                if (count != 2)
                    $fatal(1, "%s:%0d: %s needs exactly one value", path, line_number, name);
                value = number(first, name, line_number, path);
                if (name == "c_rbl") c_rbl = value;
                else if (name == "i_read") i_read = value;
                else if (name == "i_keeper") i_keeper = value;
                else if (name == "v_trip_ratio") v_trip_ratio = value;
                else if (name == "t_sense") t_sense = value;
                else if (name == "t_rwl") t_rwl = value;
                else t_turn_on = value;
            end else begin
                $fatal(1, "%s:%0d: unknown parameter '%s'", path, line_number, name);
            end
        end
        $fclose(file);
    endtask

    // read access from CLK falling, in seconds; a negative value means RBL never reaches the trip
    function automatic real access_time();
        real v_trip;
        v_trip = v_trip_ratio * VDD;
        if (i_read <= i_keeper || c_rbl <= 0.0 || v_trip >= VDD)
            return -1.0;
        t_read = c_rbl * (VDD - v_trip) / (i_read - i_keeper);
        return t_rwl + t_turn_on + t_read + t_sense;
    endfunction

    // standby and code latch
    always @(posedge EN)
        en_rise_time = $realtime * 1.0e-9;

    always @(TCODE)
        if (EN !== 1'b1 && TCODE !== code) begin
            code = TCODE;
            code_change_time = $realtime * 1.0e-9;
        end

    // one access a cycle, captured at CLK falling
    always @(negedge CLK) begin
        if (EN === 1'b1) begin
            if (TCODE !== code) begin
                code = TCODE;
                code_change_time = $realtime * 1.0e-9;
            end
            if (WE === 1'b1 && RE === 1'b1) begin
                $error("osamar_model: WE and RE both high at %0t", $realtime);
                Q = 'x;
            end else if (WE === 1'b1) begin
                write(A, BWE, D);
            end else if (RE === 1'b1) begin
                read(A);
            end else if (WE !== 1'b0 || RE !== 1'b0) begin
                corrupt();
            end
        end else if (EN !== 1'b0) begin
            corrupt();
        end
    end

    task automatic corrupt();
        for (int row = 0; row < 16; row++)
            cells[row] = 'x;
        Q = 'x;
    endtask

    task automatic write(input logic [3:0] row, input logic [1:0] enables, input logic [15:0] data);
        real now;
        int cell_number;
        now = $realtime * 1.0e-9;

        if ($isunknown(row) || $isunknown(enables) || $isunknown(code)) begin
            corrupt();
            return;
        end

        // the level is not trusted until the generator has settled
        if (en_rise_time < 0.0 || now - en_rise_time < T_EN || now - code_change_time < T_CODE)
            return;

        vwwl = vwwl_ratio[code] * VDD;
        for (int column = 0; column < 16; column++) begin
            cell_number = 16 * row + column;
            if (enables[column / 8]) begin
                if (vwwl >= write_level(cell_number)) begin
                    cells[row][column] = data[column];
                    flipped[row][column] = 1'b0;
                end
            end else if (vwwl >= flip_level(cell_number) && !flipped[row][column]) begin
                // an aged cell flips away from the value it held, and the flip leaves it stable
                cells[row][column] = ~cells[row][column];
                flipped[row][column] = 1'b1;
            end
        end
    endtask

    task automatic read(input logic [3:0] row);
        int this_read;
        logic [15:0] data;
        real delay;

        read_count++;
        this_read = read_count;
        Q = 'x;
        if ($isunknown(row))
            return;
        data = cells[row];
        delay = access_time();
        t_access = delay;
        if (delay < 0.0)
            return;
        fork
            begin
                #(delay * 1.0e9);
                if (read_count == this_read)
                    Q = data;
            end
        join_none
    endtask

endmodule
