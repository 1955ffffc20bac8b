`timescale 1ns / 1ps

// March C- on the model at one corner's parameters (+params=FILE)
module march_tb;

    localparam real PERIOD = 20.0;

    logic        clk   = 1'b1;
    logic        rst_n = 1'b0;
    logic [3:0]  addr  = '0;
    logic [15:0] din   = '0;
    logic        we    = 1'b0;
    logic        re    = 1'b0;
    logic [15:0] dout;
    logic        cal_done;
    logic [3:0]  code;
    logic        cal_read;
    logic        rep_q;
    real         vdd;
    real         vref;
    real         ibias;

    faintleak_model dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .addr     (addr),
        .din      (din),
        .we       (we),
        .re       (re),
        .dout     (dout),
        .cal_done (cal_done),
        .code     (code),
        .cal_read (cal_read),
        .rep_q    (rep_q),
        .vref     (vref),
        .ibias    (ibias),
        .vdd      (vdd)
    );

    assign vdd   = dut.corner_vdd;
    assign vref  = dut.corner_vdd - 0.25;
    assign ibias = 10.0;

    always #(PERIOD / 2) clk = ~clk;

    // results
    int  errors       = 0;
    real worst_access = 0.0;
    real least_window = 1.0e9;

    // Pins change on the falling edge, half a cycle ahead of the edge that
    // registers them, and a read's word is checked half a cycle after its edge.
    task automatic write_word(input int address, input logic [15:0] data);
        addr = address;
        din  = data;
        we   = 1'b1;
        re   = 1'b0;
        @(negedge clk);
    endtask

    task automatic read_word(input int address, input logic [15:0] expected);
        addr = address;
        we   = 1'b0;
        re   = 1'b1;
        @(negedge clk);
        if (dout !== expected) errors++;
        if (dut.access_ns > worst_access) worst_access = dut.access_ns;
        if (dut.window_ns < least_window) least_window = dut.window_ns;
    endtask

    task automatic march(input logic [15:0] background);
        for (int word = 0; word < 16; word++) write_word(word, background);
        for (int word = 0; word < 16; word++) begin
            read_word(word, background);
            write_word(word, ~background);
        end
        for (int word = 0; word < 16; word++) begin
            read_word(word, ~background);
            write_word(word, background);
        end
        for (int word = 15; word >= 0; word--) begin
            read_word(word, background);
            write_word(word, ~background);
        end
        for (int word = 15; word >= 0; word--) begin
            read_word(word, ~background);
            write_word(word, background);
        end
        for (int word = 0; word < 16; word++) read_word(word, background);
    endtask

    real release_time;
    real done_time;

    always @(posedge cal_done) done_time = $realtime;

    initial begin
        // reset, released at 1.5 cycles on a falling edge
        #(1.5 * PERIOD);
        rst_n = 1'b1;
        release_time = $realtime;

        for (int cycle = 0; cycle < 20 && !cal_done; cycle++) @(posedge clk);
        if (!cal_done) $fatal(1, "march_tb: no cal_done within 20 cycles of the release of rst_n");
        @(negedge clk);

        march(16'h0000);
        march(16'h5555);
        we = 1'b0;
        re = 1'b0;

        $display("model_code = %0d", code);
        $display("cal_cycles = %.2f", (done_time - release_time) / PERIOD);
        $display("march_errors = %0d", errors);
        $display("model_access_ns = %.4f", worst_access);
        $display("leak_ua = %.6g", dut.leak_ua);
        $display("window_ns = %.4f", least_window);
        $display("t_data_ns = %.4f", dut.t_data);
        $finish;
    end

endmodule
