// cotter_cal reset test

`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD = 100.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic       sel_ref;
    logic [5:0] trim;
    logic       done;

    cotter_cal dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp     (cmp),
        .sel_ref (sel_ref),
        .trim    (trim),
        .done    (done)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    int seed = 11;
    int checks = 0;
    int unknown_outputs = 0;

    // count X and Z bits on the outputs
    task automatic check(input string when);
        logic [7:0] outputs;
        int unknown;
        outputs = {done, sel_ref, trim};
        unknown = 0;
        for (int i = 0; i < 8; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
        checks++;
        unknown_outputs += unknown;
        if (unknown != 0)
            $display("unknown outputs %s: done=%b sel_ref=%b trim=%b", when, done, sel_ref, trim);
    endtask

    // assert rst_n between edges, then check while it is held
    task automatic assert_reset(input string when);
        @(negedge clk);
        #(PERIOD / 4.0) rst_n = 1'b0;
        #1 check($sformatf("just after rst_n fell %s", when));
        repeat (3) begin
            @(posedge clk);
            #1 check($sformatf("with rst_n held low %s", when));
        end
    endtask

    // release rst_n and check after every edge, with a random comparator
    task automatic run_edges(input int edges, input string when);
        @(negedge clk);
        rst_n = 1'b1;
        for (int edge_number = 1; edge_number <= edges; edge_number++) begin
            @(posedge clk);
            #1 check($sformatf("at edge %0d %s", edge_number, when));
            cmp = $random(seed) & 1;
        end
    endtask

    initial begin
        // power-up with rst_n and the comparator unknown
        rst_n = 1'bx;
        cmp = 1'bx;
        #2 rst_n = 1'b0;
        #1 check("at power-up");
        repeat (2) @(posedge clk);
        #1 check("two edges after power-up");
        cmp = 1'b0;

        // a whole search, a reset after DONE, then one during a search
        run_edges(20, "of the first search");
        assert_reset("after DONE");
        run_edges(7, "of a search cut short");
        assert_reset("during a search");
        run_edges(20, "of the search after it");

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // stop a hung run
    initial begin
        #100_000;
        $fatal(1, "logic_reset: time-out");
    end

endmodule
