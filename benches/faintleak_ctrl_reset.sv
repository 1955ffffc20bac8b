`timescale 1ns / 1ps

// Reset test of faintleak_ctrl: no output may be X or Z from the first reset on
module faintleak_ctrl_reset;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       rep_q = 1'bx;
    wire  [3:0] code;
    wire        cal_done;
    wire        cal_read;

    faintleak_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .rep_q    (rep_q),
        .code     (code),
        .cal_done (cal_done),
        .cal_read (cal_read)
    );

    // 50 MHz
    always #10 clk = ~clk;

    // Replica read model
    // The replica latch is cleared to fail 1 ns into a read and passes (low) at
    // 5 ns when the read's code reaches the shortest passing code. Reset does not
    // reach it, so it stays unknown from power-up until the first read.
    int         shortest = 16;
    logic [3:0] read_code;

    always @(posedge clk) begin
        if (cal_read === 1'b1) begin
            read_code = code;
            #1 rep_q = 1'b1;
            #4 rep_q = (read_code >= shortest) ? 1'b0 : 1'b1;
        end else if (cal_read !== 1'b0) begin
            #1 rep_q = 1'bx;
        end
    end

    // Unknown outputs at every edge
    bit armed = 1'b0;
    int unknown = 0;
    int edges = 0;

    always @(clk) begin
        if (armed) begin
            edges++;
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if (code[bit_index] !== 1'b0 && code[bit_index] !== 1'b1) unknown++;
            if (cal_done !== 1'b0 && cal_done !== 1'b1) unknown++;
            if (cal_read !== 1'b0 && cal_read !== 1'b1) unknown++;
        end
    end

    // Sequence
    int unfinished = 0;
    int calibrations = 0;

    task automatic assert_reset(input int cycles);
        @(posedge clk);
        #7 rst_n = 1'b0;
        armed = 1'b1;
        repeat (cycles) @(posedge clk);
        #3 rst_n = 1'b1;
    endtask

    // cal_done must rise within eight cycles of the release
    task automatic await_calibration;
        int cycle;
        for (cycle = 0; cycle < 8 && cal_done !== 1'b1; cycle++) @(posedge clk);
        if (cal_done === 1'b1) calibrations++;
        else unfinished++;
        repeat (2) @(posedge clk);
    endtask

    initial begin
        // Power-up with the reset pin unknown, then high
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // One calibration for each shortest passing code, 16 for none at all
        for (int target = 0; target <= 16; target++) begin
            shortest = target;
            assert_reset(target == 0 ? 4 : 2);
            await_calibration();
        end

        // A reset in mid-search, then a whole search
        shortest = 5;
        assert_reset(2);
        repeat (4) @(posedge clk);
        assert_reset(1);
        await_calibration();

        $display("edges_checked = %0d", edges);
        $display("calibrations = %0d", calibrations);
        $display("unfinished_calibrations = %0d", unfinished);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
