`timescale 1ns / 1ps

// Self-checking bench of faintleak_ctrl inside the model, run on +params=tests/cases/model_tt.params
module logic_tb;

    localparam real PERIOD = 20.0;
    // first passing code when no code passes
    localparam int  NONE = 16;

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
    real         vdd   = 1.8;
    real         vref  = 1.55;
    real         ibias = 10.0;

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

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %.1f ns: %s", $realtime, message);
    endtask

    // Replica timing
    //
    // The file's delays are kept and t_replica is moved between the windows of
    // two neighbouring codes, so the replica passes from code first_pass up.
    int first_pass = NONE;

    function automatic real window(input int tried);
        return dut.t_clk_start + dut.t_start_sae[tried] - dut.t_clk_ren;
    endfunction

    task automatic set_first_pass(input int k);
        first_pass = k;
        if (k >= 16)     dut.t_replica = window(15) + 1.0;
        else if (k == 0) dut.t_replica = window(0) - 0.5 * (window(1) - window(0));
        else             dut.t_replica = 0.5 * (window(k - 1) + window(k));
    endtask

    // Calibration reads
    //
    // Each code tried is kept, and the replica's result is checked on the
    // falling edge where the logic samples it.
    int trace [$];

    always @(posedge clk) begin
        int tried;
        if (cal_read) begin
            tried = code;
            trace.push_back(tried);
            @(negedge clk);
            if (rst_n && rep_q !== (tried >= first_pass ? 1'b0 : 1'b1))
                fail($sformatf("code %0d read with rep_q = %b, first passing code %0d", tried, rep_q, first_pass));
        end
    end

    // Reset and calibration
    real release_time;
    real done_time;

    always @(posedge cal_done) done_time = $realtime;

    // Reset is asserted and released a quarter cycle after a falling edge,
    // away from both edges of the logic.
    task automatic assert_reset();
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #0.1;
        if (cal_done !== 1'b0 || code !== 4'd0 || cal_read !== 1'b0)
            fail($sformatf("reset leaves cal_done = %b, code = %0d, cal_read = %b", cal_done, code, cal_read));
    endtask

    task automatic release_reset();
        @(negedge clk);
        @(negedge clk);
        #(PERIOD / 4);
        trace.delete();
        rst_n = 1'b1;
        release_time = $realtime;
    endtask

    task automatic wait_done(input string name);
        for (int cycle = 0; cycle < 20 && !cal_done; cycle++) @(posedge clk);
        if (!cal_done) fail($sformatf("%s: no cal_done within 20 cycles of the release of rst_n", name));
        else if (done_time - release_time > 8.0 * PERIOD)
            fail($sformatf("%s: cal_done %.2f cycles after the release of rst_n", name, (done_time - release_time) / PERIOD));
    endtask

    task automatic calibrate(input string name, input int k);
        set_first_pass(k);
        assert_reset();
        release_reset();
        wait_done(name);
    endtask

    // Successive approximation
    //
    // The read of weight b tries found + b - 1, and a fail adds b to found.
    task automatic check_search(input string name, input int k);
        int found;
        int tried;
        int step;
        int expected_code;

        found = 0;
        step  = 0;
        for (int weight = 8; weight >= 1; weight = weight / 2) begin
            tried = found + weight - 1;
            if (step < trace.size() && trace[step] != tried)
                fail($sformatf("%s: read %0d tried code %0d, expected %0d", name, step + 1, trace[step], tried));
            if (tried < k) found += weight;
            step++;
        end
        if (trace.size() != 4) fail($sformatf("%s: %0d calibration reads, expected 4", name, trace.size()));

        expected_code = (k >= 14) ? 15 : k + 1;
        if (code !== expected_code) fail($sformatf("%s: final code %0d, expected %0d", name, code, expected_code));
    endtask

    // Accesses
    //
    // Pins change a quarter cycle after the falling edge, and a read's word is
    // checked on the next falling edge.
    task automatic idle();
        we = 1'b0;
        re = 1'b0;
    endtask

    task automatic write_word(input int address, input logic [15:0] data);
        @(negedge clk);
        #(PERIOD / 4);
        addr = address;
        din  = data;
        we   = 1'b1;
        re   = 1'b0;
        @(negedge clk);
        idle();
    endtask

    task automatic read_word(input string name, input int address, input logic [15:0] expected);
        @(negedge clk);
        #(PERIOD / 4);
        addr = address;
        we   = 1'b0;
        re   = 1'b1;
        @(negedge clk);
        idle();
        if (dout !== expected) fail($sformatf("%s: word %0d read %h, expected %h", name, address, dout, expected));
    endtask

    int dout_changes = 0;

    always @(dout) dout_changes++;

    int changes_before;

    initial begin
        // Data reads pass at any code here, since the sense window is the March bench's to check
        #1;
        dut.t_data = 0.0;

        // Every first passing code, and none
        for (int k = 0; k < 16; k++) begin
            calibrate($sformatf("first pass %0d", k), k);
            check_search($sformatf("first pass %0d", k), k);
        end
        calibrate("no pass", NONE);
        check_search("no pass", NONE);

        // Reset during the third calibration read, before its sae
        set_first_pass(9);
        assert_reset();
        release_reset();
        while (trace.size() < 3) begin
            @(posedge clk);
            #0.5;
        end
        #0.5;
        rst_n = 1'b0;
        #0.1;
        if (cal_done !== 1'b0 || code !== 4'd0)
            fail($sformatf("reset in mid-search leaves cal_done = %b, code = %0d", cal_done, code));
        release_reset();
        wait_done("reset in mid-search");
        check_search("reset in mid-search", 9);

        // A pass on the first read, then a replica that never discharges: the
        // pass must not carry over, so reads 2 to 4 fail and found ends at 7.
        set_first_pass(0);
        assert_reset();
        release_reset();
        while (trace.size() < 1) begin
            @(posedge clk);
            #0.5;
        end
        @(negedge clk);
        #1;
        set_first_pass(NONE);
        wait_done("stale pass");
        if (trace.size() != 4 || trace[0] != 7 || trace[1] != 3 || trace[2] != 5 || trace[3] != 6)
            fail($sformatf("stale pass: %0d calibration reads, expected codes 7, 3, 5, 6", trace.size()));
        if (code !== 4'd8) fail($sformatf("stale pass: final code %0d, expected 8", code));

        // we with re: a write, and dout holds
        calibrate("we with re", 2);
        check_search("we with re", 2);
        write_word(9, 16'hABCD);
        write_word(4, 16'h1234);
        read_word("we with re", 9, 16'hABCD);
        changes_before = dout_changes;
        @(negedge clk);
        #(PERIOD / 4);
        addr = 4;
        din  = 16'hBEEF;
        we   = 1'b1;
        re   = 1'b1;
        @(negedge clk);
        idle();
        @(negedge clk);
        if (dout_changes != changes_before || dout !== 16'hABCD)
            fail($sformatf("we with re: dout moved to %h", dout));
        read_word("we with re", 4, 16'hBEEF);

        // Accesses from the assertion of reset to cal_done, in alternate cycles
        // a write of word 4 and a read of word 9; words survive the reset
        changes_before = dout_changes;
        set_first_pass(5);
        assert_reset();
        fork
            begin
                release_reset();
                wait_done("accesses before cal_done");
            end
            begin
                for (int cycle = 0; cycle < 30 && !cal_done; cycle++) begin
                    @(negedge clk);
                    #1;
                    if (cal_done) break;
                    addr = (cycle % 2) ? 4'd9 : 4'd4;
                    din  = 16'h0F0F;
                    we   = !(cycle % 2);
                    re   = cycle % 2;
                end
                idle();
            end
        join
        check_search("accesses before cal_done", 5);
        if (dout_changes != changes_before) fail($sformatf("accesses before cal_done: dout moved to %h", dout));
        read_word("accesses before cal_done", 4, 16'hBEEF);
        read_word("accesses before cal_done", 9, 16'hABCD);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
