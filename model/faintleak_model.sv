`timescale 1ns / 1ps

// Behavioural real-number model of the faintleak-sram macro, for Icarus only. Each
// read is timed as a sum of per-corner delays from block runs, read at time 0 from
// the file given by +params=FILE, and +params_after_cal=FILE swaps in a second set
// once cal_done has risen. The real calibration logic chooses the code from the
// replica's result, and a stored '0' reads as '1' when the sense window is too short.
module faintleak_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        we,
    input  logic        re,
    output logic [15:0] dout,
    output logic        cal_done,
    output logic [3:0]  code,
    output logic        cal_read,
    output logic        rep_q,
    // The analog pins carry no timing here, because the parameter file already
    // holds what the corner's supply, reference and bias do to the delays.
    input  real         vref,
    input  real         ibias,
    input  real         vdd
);

    // per-corner parameters (ns, uA)
    string corner;
    real   corner_vdd;
    real   corner_temp;
    real   t_clk_start;
    real   t_clk_ren;
    real   t_start_sae [16];
    real   t_replica;
    real   t_data;
    real   t_sae_dout;
    real   t_sae_rep;
    real   leak_ua;

    // last read
    real   access_ns;
    real   window_ns;

    localparam int COUNT = 23;
    string names [COUNT];

    function automatic int slot(input string name);
        for (int index = 0; index < COUNT; index++)
            if (names[index] == name) return index;
        return -1;
    endfunction

    task automatic load_params(input string file_name);
        int          fd;
        int          line_number;
        int          count;
        int          index;
        string       line;
        string       name;
        string       text;
        string       rest;
        real         value;
        logic [COUNT-1:0] seen;

        names[0] = "t_clk_start";
        names[1] = "t_clk_ren";
        for (int k = 0; k < 16; k++) names[2 + k] = $sformatf("t_start_sae%0d", k);
        names[18] = "t_replica";
        names[19] = "t_data";
        names[20] = "t_sae_dout";
        names[21] = "t_sae_rep";
        names[22] = "leak_ua";

        fd = $fopen(file_name, "r");
        if (fd == 0) $fatal(1, "faintleak_model: cannot open parameter file '%s'", file_name);

        seen = '0;
        line_number = 0;
        while ($fgets(line, fd)) begin
            line_number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            count = $sscanf(line, "%s %s %s", name, text, rest);
            if (count <= 0) continue;
            if (count != 2)
                $fatal(1, "faintleak_model: %s line %0d is not 'name value'", file_name, line_number);

            if (name == "corner") begin
                corner = text;
                continue;
            end
            if ($sscanf(text, "%f%s", value, rest) != 1)
                $fatal(1, "faintleak_model: %s line %0d: '%s' is not a number", file_name, line_number, text);
            if (name == "vdd") begin
                corner_vdd = value;
                continue;
            end
            if (name == "temp") begin
                corner_temp = value;
                continue;
            end

            index = slot(name);
            if (index < 0)
                $fatal(1, "faintleak_model: %s line %0d: unknown parameter '%s'", file_name, line_number, name);
            if (seen[index])
                $fatal(1, "faintleak_model: %s line %0d: '%s' given twice", file_name, line_number, name);
            if (value < 0.0)
                $fatal(1, "faintleak_model: %s line %0d: '%s' is negative", file_name, line_number, name);
            seen[index] = 1'b1;

            case (index)
                0:       t_clk_start = value;
                1:       t_clk_ren   = value;
                18:      t_replica   = value;
                19:      t_data      = value;
                20:      t_sae_dout  = value;
                21:      t_sae_rep   = value;
                22:      leak_ua     = value;
                default: t_start_sae[index - 2] = value;
            endcase
        end
        $fclose(fd);

        for (int index = 0; index < COUNT; index++)
            if (!seen[index]) $fatal(1, "faintleak_model: %s gives no '%s'", file_name, names[index]);
        $display("faintleak_model: %s (%.2f V, %.0f C) from %s", corner, corner_vdd, corner_temp, file_name);
    endtask

    // parameters at start-up, and after calibration
    string params_file;
    string after_cal_file;

    initial begin
        corner = "unnamed";
        if (!$value$plusargs("params=%s", params_file))
            $fatal(1, "faintleak_model: no +params=FILE given");
        load_params(params_file);
        if (!$value$plusargs("params_after_cal=%s", after_cal_file)) after_cal_file = "";
    end

    always @(posedge cal_done)
        if (after_cal_file != "") load_params(after_cal_file);

    // calibration logic
    faintleak_ctrl ctrl (
        .clk      (clk),
        .rst_n    (rst_n),
        .rep_q    (rep_q),
        .code     (code),
        .cal_done (cal_done),
        .cal_read (cal_read)
    );

    // mode gates ahead of the input registers
    logic write;
    logic read;
    assign write = we & cal_done;
    assign read  = (re & !we & cal_done) | cal_read;

    logic [15:0] memory [16];

    // Reset stops a read in flight before sae, as timing_ctrl does, so each read
    // carries a number and its latches act only while it is still the latest.
    int unsigned read_id;

    // latches taken as cleared at power-up
    initial begin
        read_id = 0;
        rep_q   = 1'b1;
        dout    = '0;
    end

    always @(negedge rst_n) read_id++;

    // The core's data latches fire in calibration reads too, but dout means
    // nothing before cal_done, so only data reads move it here.
    task automatic sense(input int unsigned id, input logic data_read, input logic [15:0] word,
                         input real sae, input real window);
        fork
            begin
                #(sae + t_sae_rep);
                if (id == read_id && window >= t_replica) rep_q = 1'b0;
            end
            begin
                #(sae + t_sae_dout);
                if (id == read_id && data_read) dout = (window >= t_data) ? word : 16'hFFFF;
            end
        join
    endtask

    // read timing
    real         sae_time;
    logic [15:0] word;
    logic        data_read;

    always @(posedge clk) begin
        if (write) memory[addr] <= din;

        if (read) begin
            read_id++;
            sae_time  = t_clk_start + t_start_sae[code];
            window_ns = sae_time - t_clk_ren;
            access_ns = sae_time + t_sae_dout;
            word      = memory[addr];
            data_read = !cal_read;

            // replica latch cleared to fail, so only this read's decision can pass
            rep_q = 1'b1;
            fork
                sense(read_id, data_read, word, sae_time, window_ns);
            join_none
        end
    end

endmodule
