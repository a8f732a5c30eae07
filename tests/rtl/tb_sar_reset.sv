// SAR logic reset testbench

`timescale 1ns/1ps

module tb_sar_reset;

    localparam real PERIOD = 625.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic       comp_p = 1'b0;
    logic       sample;
    logic       comp_clk;
    logic [9:0] dac_p;
    logic [9:0] dac_n;
    logic [9:0] data;
    logic       valid;

    sar_logic dut (.*);

    int passed = 0;
    int failed = 0;
    int errors = 0;
    int unknown_outputs = 0;
    int logic_clock_edges = 0;
    int seed = 11;

    always #(PERIOD / 2.0) clk = !clk;

    always @(posedge dut.logic_clk) logic_clock_edges++;

    // Drive comp_p at random in the low half of every cycle
    always @(negedge clk) begin
        #20.0;
        comp_p = $urandom(seed) % 2;
    end

    // Test each output on its own: Icarus reads a concatenation wider than 32 bits as unknown
    function automatic bit outputs_known();
        return !$isunknown(sample) && !$isunknown(comp_clk) && !$isunknown(dac_p) && !$isunknown(dac_n)
               && !$isunknown(data) && !$isunknown(valid);
    endfunction

    task automatic expect_true(input bit condition, input string what);
        if (!condition) begin
            errors++;
            if (errors <= 5)
                $display("  %s at %0t", what, $realtime);
        end
    endtask

    task automatic finish_test(input string name);
        if (errors == 0) begin
            passed++;
            $display("ok    %s", name);
        end else begin
            failed++;
            $display("FAIL  %s (%0d errors)", name, errors);
        end
        errors = 0;
    endtask

    // Check for unknown outputs every quarter period
    task automatic watch(input int cycles, input string where);
        for (int i = 0; i < 4 * cycles; i++) begin
            #(PERIOD / 4.0);
            if (!outputs_known()) begin
                unknown_outputs++;
                expect_true(1'b0, $sformatf("unknown output %s", where));
            end
        end
    endtask

    task automatic expect_reset_values(input string where);
        expect_true(sample === 1'b0 && dac_p === 10'd0 && dac_n === 10'd0 && data === 10'd0 && valid === 1'b0,
                    $sformatf("reset values wrong %s", where));
    endtask

    initial begin
        $display("SAR logic reset testbench, clock period %0.1f ns", PERIOD);

        // Reset from power-up with the clock running
        #(PERIOD * 0.1);
        rst_n = 1'b0;
        #(PERIOD * 2.0);
        expect_reset_values("in reset");
        watch(2, "in reset");
        finish_test("outputs known in reset from power-up");

        // Run conversions with random decisions
        @(negedge clk);
        rst_n = 1'b1;
        watch(64, "while converting");
        finish_test("outputs known over four conversions");

        // Reset in the middle of a conversion
        wait (dut.cycle == 4'd9);
        #(PERIOD / 4.0);
        rst_n = 1'b0;
        #1.0;
        expect_reset_values("right after reset in cycle 9");
        watch(3, "in reset");
        expect_reset_values("after three cycles in reset");
        expect_true(comp_clk === 1'b0, "comp_clk high in reset");
        @(negedge clk);
        #(PERIOD / 4.0);
        expect_true(comp_clk === 1'b0, "comp_clk high with clk low in reset");
        rst_n = 1'b1;
        watch(20, "after reset");
        finish_test("reset in cycle 9");

        // Reset with pd high, then wake
        rst_n = 1'b0;
        pd = 1'b1;
        watch(2, "in reset with pd high");
        rst_n = 1'b1;
        watch(3, "entering power-down");
        begin
            int edges;
            edges = logic_clock_edges;
            watch(8, "in power-down");
            expect_true(logic_clock_edges == edges, "logic clock ran in power-down after reset");
        end
        expect_true(sample === 1'b1 && dac_p === 10'd0 && dac_n === 10'd0 && valid === 1'b0 && comp_clk === 1'b0,
                    "not parked after reset with pd high");
        pd = 1'b0;
        watch(40, "after wake");
        finish_test("reset with pd high parks, then wakes");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
