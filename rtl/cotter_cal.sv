// cotter-guard calibration logic

module cotter_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       sel_ref,
    output logic [5:0] trim,
    output logic       done
);

    logic       sync1, sync2;
    logic       cmp_q;
    logic [3:0] step;

    // synchronise the reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            sync2 <= sync1;
        end
    end

    // sample the comparator every cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_q <= 1'b0;
        else
            cmp_q <= cmp;
    end

    // search one bit every second edge, MSB first
    // The reset state already holds the first trial, so the comparator settles on it while
    // rst_n is low and bit 5 is decided on the first edge after the synchroniser.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step    <= 4'd0;
            trim    <= 6'b100000;
            sel_ref <= 1'b1;
            done    <= 1'b0;
        end else if (sync2 && !done) begin
            step <= step + 4'd1;
            if (step == 4'd11) begin
                done <= 1'b1;
            end else if (!step[0]) begin
                if (cmp_q)
                    trim[5 - step[3:1]] <= 1'b0;
                if (step == 4'd10)
                    sel_ref <= 1'b0;
                else
                    trim[4 - step[3:1]] <= 1'b1;
            end
        end
    end

endmodule
