// cotter_cal self-checking testbench

`timescale 1ns / 1ps

module cotter_cal_tb;

    localparam real PERIOD = 100.0;
    localparam real STEP_MV = 1.5;
    localparam real REF_MV = 700.0;
    localparam int DONE_EDGE = 14;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'b0;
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

    // free-running 10 MHz clock
    always #(PERIOD / 2.0) clk = ~clk;

    // comparator model
    // The trip point falls by one step a code, and cmp is high while it sits below REF. While the
    // pad is selected, cmp follows an unrelated pad pattern, which the logic must ignore.
    real  trip_at_zero_mv;
    real  cmp_delay_ns;
    logic pad_level = 1'b0;
    logic cmp_model;

    function automatic real trip_mv(input logic [5:0] code);
        return trip_at_zero_mv - STEP_MV * code;
    endfunction

    always @(sel_ref, trim, trip_at_zero_mv, pad_level)
        cmp_model = sel_ref ? (trip_mv(trim) < REF_MV) : pad_level;
    always @(cmp_model) cmp <= #(cmp_delay_ns) cmp_model;

    int seed = 7;
    int failures = 0;
    int unknown_outputs = 0;
    int searches = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    // check the reset state
    // Any X or Z on an output counts as unknown and fails the test.
    function automatic bit unknown_bit(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    function automatic int count_unknown();
        int unknown;
        unknown = 0;
        for (int i = 0; i < 6; i++)
            if (unknown_bit(trim[i])) unknown++;
        if (unknown_bit(sel_ref)) unknown++;
        if (unknown_bit(done)) unknown++;
        return unknown;
    endfunction

    task automatic check_reset_state(input string when);
        int unknown;
        unknown = count_unknown();
        if (unknown != 0) begin
            unknown_outputs += unknown;
            fail($sformatf("%0d outputs unknown %s (sel_ref=%b trim=%b done=%b)",
                           unknown, when, sel_ref, trim, done));
        end else if (sel_ref !== 1'b1 || trim !== 6'b100000 || done !== 1'b0) begin
            fail($sformatf("reset state %s is sel_ref=%b trim=%b done=%b", when, sel_ref, trim, done));
        end
    endtask

    // expected SAR result: the largest code whose trip point is not below REF, else 0
    function automatic logic [5:0] expected_code();
        logic [5:0] best;
        best = 6'd0;
        for (int code = 0; code < 64; code++)
            if (!(trip_mv(code) < REF_MV)) best = code;
        return best;
    endfunction

    // run one search after a release at the given phase before edge 1
    // A reference model steps alongside the logic, fed with cmp as sampled at each edge, and
    // every output is compared with it just after every edge.
    task automatic search(input real offset_steps, input real release_before_edge_ns,
                          input real delay_ns, input int after_edges);
        logic [5:0] model_trim;
        logic       model_sel_ref, model_done;
        logic       cmp_sampled, cmp_held;
        logic [5:0] want;
        int         bit_index, done_edge;
        realtime    next_edge;

        trip_at_zero_mv = REF_MV + STEP_MV * offset_steps;
        cmp_delay_ns = delay_ns;
        want = expected_code();
        searches++;

        // assert reset away from any edge and hold it for three cycles
        @(negedge clk);
        #(PERIOD / 5.0) rst_n = 1'b0;
        #1 check_reset_state("just after rst_n fell");
        repeat (3) begin
            @(posedge clk);
            #1 check_reset_state("with rst_n low and the clock running");
        end

        // restart the comparator output, since a change of delay can reorder pending updates
        cmp = cmp_model;

        // release rst_n the given time before the next rising edge
        @(posedge clk);
        next_edge = $realtime + PERIOD;
        #(next_edge - $realtime - release_before_edge_ns) rst_n = 1'b1;
        #0 check_reset_state("at the release");

        model_trim = 6'b100000;
        model_sel_ref = 1'b1;
        model_done = 1'b0;
        cmp_held = 1'b0;
        done_edge = 0;

        for (int edge_number = 1; edge_number <= DONE_EDGE + after_edges; edge_number++) begin
            @(posedge clk);
            cmp_sampled = cmp;

            // step the reference model on this edge
            if (edge_number >= 3 && edge_number <= 13 && edge_number % 2 == 1) begin
                bit_index = 5 - (edge_number - 3) / 2;
                if (cmp_held)
                    model_trim[bit_index] = 1'b0;
                if (bit_index > 0)
                    model_trim[bit_index - 1] = 1'b1;
                else
                    model_sel_ref = 1'b0;
            end
            if (edge_number == DONE_EDGE)
                model_done = 1'b1;
            cmp_held = cmp_sampled;

            // toggle the pad pattern once the pad is selected
            if (!sel_ref)
                pad_level = $random(seed) & 1;

            #1;
            if (count_unknown() != 0) begin
                unknown_outputs += count_unknown();
                fail($sformatf("unknown output after edge %0d (sel_ref=%b trim=%b done=%b)",
                               edge_number, sel_ref, trim, done));
            end
            if (trim !== model_trim || sel_ref !== model_sel_ref || done !== model_done)
                fail($sformatf("edge %0d: trim=%b sel_ref=%b done=%b, expected %b %b %b",
                               edge_number, trim, sel_ref, done,
                               model_trim, model_sel_ref, model_done));
            if (done === 1'b1 && done_edge == 0)
                done_edge = edge_number;
        end

        if (trim !== want)
            fail($sformatf("offset %0.1f steps: final code %0d, expected %0d",
                           offset_steps, trim, want));
        if (done_edge != DONE_EDGE)
            fail($sformatf("done rose at edge %0d, expected %0d", done_edge, DONE_EDGE));
        $display("search %0d: offset %5.1f steps, release %4.1f ns before edge 1, cmp delay %4.1f ns: code %2d (expected %2d), done at edge %0d",
                 searches, offset_steps, release_before_edge_ns, delay_ns, trim, want, done_edge);
    endtask

    // reset in the middle of a search
    // The reset must act at once, without a clock edge, and the next search must start over.
    task automatic interrupted_search(input int edges_before_reset);
        trip_at_zero_mv = REF_MV + STEP_MV * 20.3;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD / 3.0) rst_n = 1'b1;
        repeat (edges_before_reset) @(posedge clk);
        #(PERIOD / 4.0) rst_n = 1'b0;
        #1 check_reset_state($sformatf("after a reset at edge %0d of a search", edges_before_reset));
        $display("reset after edge %0d of a search returns the reset state", edges_before_reset);
    endtask

    real offsets[] = '{-5.0, -0.5, 0.3, 1.3, 16.7, 30.8, 31.2, 31.5, 47.9, 62.4, 63.3, 70.0};
    real phases[] = '{1.0, 5.0, 25.0, 50.0, 75.0, 99.0};

    initial begin
        // power-up with rst_n unknown, then asserted before the first check
        rst_n = 1'bx;
        #2 rst_n = 1'b0;
        #10 check_reset_state("at power-up");
        repeat (2) @(posedge clk);
        #1 check_reset_state("two cycles after power-up");

        // every offset, including both ends of the code range
        foreach (offsets[i])
            search(offsets[i], phases[i % phases.size()], 10.0, 6);

        // every release phase, with a slow comparator
        foreach (phases[i])
            search(23.6, phases[i], 90.0, 4);

        // a reset during the search and after done
        interrupted_search(4);
        interrupted_search(9);
        interrupted_search(20);
        search(40.2, 30.0, 40.0, 20);

        $display("searches = %0d", searches);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        // A failed check ends the run normally, so the logic bench still reads its counts.
        if (failures == 0)
            $display("PASS cotter_cal_tb");
        $finish;
    end

    // stop a hung run
    initial begin
        #1_000_000;
        $fatal(1, "cotter_cal_tb: time-out");
    end

endmodule
