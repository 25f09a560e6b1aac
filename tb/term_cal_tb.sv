// TERM_CAL self-checking test with behavioural replicas, mux and comparator

`timescale 1ns / 1ps

module term_cal_tb;

    localparam int WAIT_CYCLES = 128;
    localparam int LAST_EDGE = WAIT_CYCLES + 49;
    localparam real GATE_STEP = 0.2e-3;
    localparam real DRAIN_STEP = 0.21e-3;
    localparam int NONE = -1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp;
    logic [5:0] code_g;
    logic [5:0] code_d;
    logic       sel;
    logic       swap;
    logic       cmp_en;
    logic       done;
    logic       fail;

    term_cal #(
        .WAIT_CYCLES(WAIT_CYCLES)
    ) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .code_g(code_g),
        .code_d(code_d),
        .sel   (sel),
        .swap  (swap),
        .cmp_en(cmp_en),
        .done  (done),
        .fail  (fail)
    );

    always #10 clk = ~clk;

    // Replicas, mux and comparator
    real  target_g = 32.0;
    real  target_d = 32.0;
    real  offset = 0.0;
    int   reversed_search = NONE;
    logic decision = 1'b0;

    function automatic real comparator_input();
        real sense;
        sense = sel ? DRAIN_STEP * (target_d - code_d) : GATE_STEP * (target_g - code_g);
        return (swap ? -sense : sense) + offset;
    endfunction

    always @(negedge clk) if (cmp_en) decision <= comparator_input() > 0.0;

    // A search with reversed polarity is emulated by inverting the answer it receives.
    assign cmp = decision ^ (reversed_search == int'({sel, swap}));

    // Checks
    int         failures = 0;
    int         case_errors = 0;
    int         step_errors = 0;
    int         edge_number = 0;
    bit         quiet = 1'b0;
    bit         armed = 1'b0;
    logic [5:0] result[4];

    function automatic logic [5:0] mean(input logic [5:0] first, input logic [5:0] second);
        logic [6:0] sum;
        sum = first + second + 7'd1;
        return sum[6:1];
    endfunction

    task automatic report(input string message);
        case_errors++;
        if (!quiet) $display("  edge %0d: %s", edge_number, message);
    endtask

    task automatic expect_outputs(input logic [5:0] gate, input logic [5:0] drain,
                                  input logic [3:0] control, input string label);
        if (code_g !== gate || code_d !== drain || {sel, swap, cmp_en, done} !== control)
            report($sformatf("%s: code_g %0d code_d %0d sel swap cmp_en done %b, expected %0d %0d %b",
                             label, code_g, code_d, {sel, swap, cmp_en, done}, gate, drain, control));
        if (!control[0] && fail !== 1'b0) report($sformatf("%s: fail %b before done", label, fail));
    endtask

    // Icarus returns 1 from $isunknown on a concatenation, so the outputs are gathered first.
    logic [16:0] outputs;
    assign outputs = {code_g, code_d, sel, swap, cmp_en, done, fail};

    always @(posedge clk) begin
        if (armed && $isunknown(outputs)) begin
            failures++;
            $display("  X or Z on an output at %0t", $time);
        end
    end

    always @(posedge clk) begin
        logic [16:0] outputs_before;
        logic [5:0]  searched_before;
        logic [5:0]  searched_after;
        logic [5:0]  expected;
        logic        keep;
        int          step;
        int          sample;
        int          search;
        int          bit_index;

        if (!rst_n || !armed) begin
            edge_number = 0;
        end else begin
            edge_number++;
            outputs_before = outputs;
            searched_before = sel ? code_d : code_g;
            keep = decision ^ swap;
            #1;
            step = edge_number - WAIT_CYCLES - 1;

            if (edge_number <= WAIT_CYCLES) begin
                expect_outputs(6'd0, 6'd63, 4'b0000, "wait");
            end else if (step == 0) begin
                expect_outputs(6'd32, 6'd63, 4'b0010, "first trial");
            end else if (edge_number > LAST_EDGE) begin
                if (outputs !== outputs_before)
                    report("outputs moved after done");
            end else if (step % 2 == 1) begin
                if (outputs !== outputs_before)
                    report("outputs moved at a settling edge");
            end else begin
                sample = step / 2 - 1;
                search = sample / 6;
                bit_index = 5 - sample % 6;
                if (outputs_before[4:2] !== {search[1:0], 1'b1})
                    report($sformatf("sel swap cmp_en %b before a sample of search %0d",
                                     outputs_before[4:2], search));
                if (searched_before[bit_index] !== 1'b1 ||
                    (searched_before & ((6'd1 << bit_index) - 6'd1)) !== 6'd0)
                    report($sformatf("trial code %b for bit %0d", searched_before, bit_index));

                if (bit_index > 0) begin
                    // Code step must follow the polarity table
                    searched_after = sel ? code_d : code_g;
                    if ((searched_after >= searched_before) !== keep) begin
                        step_errors++;
                        report($sformatf("search %0d stepped %s from %0d to %0d", search,
                                         keep ? "down" : "up", searched_before, searched_after));
                    end
                    expected = keep ? searched_before : searched_before & ~(6'd1 << bit_index);
                    expected[bit_index-1] = 1'b1;
                    case (search)
                        0: expect_outputs(expected, 6'd63, 4'b0010, "gate direct");
                        1: expect_outputs(expected, 6'd63, 4'b0110, "gate swapped");
                        2: expect_outputs(mean(result[0], result[1]), expected, 4'b1010, "drain direct");
                        default: expect_outputs(mean(result[0], result[1]), expected, 4'b1110, "drain swapped");
                    endcase
                end else begin
                    result[search] = keep ? searched_before : searched_before & 6'b111110;
                    case (search)
                        0: expect_outputs(6'd32, 6'd63, 4'b0110, "gate direct end");
                        1: expect_outputs(mean(result[0], result[1]), 6'd32, 4'b1010, "gate swapped end");
                        2: expect_outputs(mean(result[0], result[1]), 6'd32, 4'b1110, "drain direct end");
                        default: expect_outputs(mean(result[0], result[1]), mean(result[2], result[3]),
                                                4'b1101, "done");
                    endcase
                end
            end
        end
    end

    // Cases
    function automatic bit near(input logic [5:0] code, input real target);
        return code >= target - 1.0 && code <= target + 1.0;
    endfunction

    task automatic start(input real gate_target, input real drain_target, input real offset_volts,
                         input int reversed);
        target_g = gate_target;
        target_d = drain_target;
        offset = offset_volts;
        reversed_search = reversed;
        quiet = reversed != NONE;
        case_errors = 0;
        step_errors = 0;

        @(negedge clk);
        rst_n = 1'b0;
        armed = 1'b1;
        #1;
        expect_outputs(6'd0, 6'd63, 4'b0000, "reset");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic run_case(input string name, input real gate_target, input real drain_target,
                            input real offset_volts);
        bit direct_ok;

        start(gate_target, drain_target, offset_volts, NONE);
        repeat (LAST_EDGE + 20) @(posedge clk);
        #2;
        if (!near(code_g, gate_target) || !near(code_d, drain_target))
            report("final code more than 1 LSB from the target");
        if (fail !== 1'b0) report("fail raised on an in-range trim");
        if (offset_volts == 0.0) begin
            direct_ok = near(result[0], gate_target) && near(result[2], drain_target);
            if (!direct_ok) report("direct search more than 1 LSB from the target");
        end
        failures += case_errors;
        $display("%-26s code_g %2d (%4.1f, searches %2d %2d)  code_d %2d (%4.1f, searches %2d %2d)  %s",
                 name, code_g, gate_target, result[0], result[1], code_d, drain_target,
                 result[2], result[3], case_errors == 0 ? "pass" : "FAIL");
    endtask

    task automatic run_reversed(input string name, input int reversed);
        start(31.4, 31.4, 0.5e-3, reversed);
        repeat (LAST_EDGE + 20) @(posedge clk);
        #2;
        if (step_errors == 0) failures++;
        $display("%-26s code_g %2d  code_d %2d  wrong steps %0d  %s", name, code_g, code_d,
                 step_errors, step_errors > 0 ? "failed as expected" : "FAIL, not detected");
    endtask

    task automatic reset_during_search();
        start(20.2, 40.6, 0.6e-3, NONE);
        repeat (WAIT_CYCLES + 20) @(posedge clk);
        #3;
        rst_n = 1'b0;
        #1;
        expect_outputs(6'd0, 6'd63, 4'b0000, "reset during search");
        failures += case_errors;
        $display("%-26s %s", "reset during search", case_errors == 0 ? "pass" : "FAIL");
    endtask

    initial begin
        #3;
        run_case("ends, offset +3", 3.2, 60.3, 0.6e-3);
        run_case("ends, offset -3", 3.2, 60.3, -0.6e-3);
        run_case("ends swapped, offset +3", 60.3, 3.2, 0.62e-3);
        run_case("ends swapped, offset -3", 60.3, 3.2, -0.62e-3);
        run_case("middle, offset +5", 31.5, 20.4, 1.0e-3);
        run_case("middle, offset -5", 40.7, 31.5, -1.0e-3);
        run_case("odd sums, offset +3", 20.2, 40.3, 0.54e-3);
        run_case("no offset", 17.3, 45.8, 0.0);
        run_case("no offset, ends", 2.6, 60.4, 0.0);
        run_reversed("gate direct reversed", 0);
        run_reversed("gate swapped reversed", 1);
        run_reversed("drain direct reversed", 2);
        run_reversed("drain swapped reversed", 3);
        reset_during_search();
        run_case("after reset", 12.6, 50.2, 0.4e-3);

        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "term_cal test failed");
        $finish(0);
    end

    initial begin
        #1_000_000;
        $display("time-out");
        $display("failures = %0d", failures + 1);
        $fatal(1, "term_cal test timed out");
    end

endmodule
