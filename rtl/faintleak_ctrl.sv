`timescale 1ns / 1ps

// Start-up calibration of the sense-enable delay. Once rst_n has been released
// through two flip-flops, we run one replica read a cycle and find the shortest
// passing code k by successive approximation, most significant bit first: each
// read tries found + weight - 1, a pass keeps the bit clear and a fail adds the
// weight to found. After four reads the code is set to found + 1 (15 at most) and
// cal_done rises. The replica latch is sampled, and the code moved, on the falling
// edge, half a cycle after each read and half a cycle before the next. Both
// outcomes of each read are worked out ahead, so rep_q, which can settle late in
// the first half of the cycle, only picks between them.
module faintleak_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rep_q,
    output logic [3:0] code,
    output logic       cal_done,
    output logic       cal_read
);

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        DONE
    } state_t;

    logic [1:0] release_sync;
    state_t     state;
    logic [3:0] found;
    logic [3:0] weight;

    // reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    // Next found, code and final code for a pass and for a fail. rep_q high means
    // the replica bitline was still above vref at sae, a fail. Outside the search
    // rep_q is masked, as the replica latch holds no fresh result then.
    logic       fail;
    logic [3:0] found_pass, found_fail;
    logic [3:0] code_pass, code_fail;
    logic [3:0] final_pass, final_fail;

    assign fail       = rep_q & (state == SEARCH);
    assign found_pass = found;
    assign found_fail = found + weight;
    assign code_pass  = found + (weight >> 1) - 4'd1;
    assign code_fail  = found + weight + (weight >> 1) - 4'd1;
    assign final_pass = (found_pass == 4'd15) ? 4'd15 : found_pass + 4'd1;
    assign final_fail = (found_fail == 4'd15) ? 4'd15 : found_fail + 4'd1;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            found    <= 4'd0;
            weight   <= 4'd8;
            code     <= 4'd0;
            cal_done <= 1'b0;
            cal_read <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (release_sync[1]) begin
                        state    <= SEARCH;
                        found    <= 4'd0;
                        weight   <= 4'd8;
                        code     <= 4'd7;
                        cal_read <= 1'b1;
                    end
                end

                SEARCH: begin
                    found <= fail ? found_fail : found_pass;
                    if (weight == 4'd1) begin
                        state    <= DONE;
                        cal_done <= 1'b1;
                        cal_read <= 1'b0;
                        code     <= fail ? final_fail : final_pass;
                    end else begin
                        weight <= weight >> 1;
                        code   <= fail ? code_fail : code_pass;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
