// SAR logic conversion and power-down testbench

`timescale 1ns/1ps

module tb_sar_logic;

    localparam real PERIOD = 625.0;
    localparam real VREF = 1.2;
    localparam real LSB = 2.4 / 1024.0;
    localparam int PARKED_CYCLES = 8;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic       comp_p = 1'b0;
    logic       sample;
    logic       comp_clk;
    logic [8:0] dac_p;
    logic [8:0] dac_n;
    logic [9:0] data;
    logic       valid;

    sar_logic dut (.*);

    int  passed = 0;
    int  failed = 0;
    int  errors = 0;
    int  monitor_errors = 0;
    int  valid_pulses = 0;
    int  logic_clock_edges = 0;
    real vin = 0.0;
    real held = 0.0;
    realtime valid_rise = -1.0;

    always #(PERIOD / 2.0) clk = !clk;

    // Hold the differential input when the sampler opens
    always @(negedge sample) held = vin;

    // Comparator model on the differential top-plate voltage
    function automatic real residue();
        real volts;
        volts = sample ? vin : held;
        for (int i = 0; i < 9; i++)
            volts -= ((dac_p[i] ? 1.0 : 0.0) - (dac_n[i] ? 1.0 : 0.0)) * VREF * (2.0 ** i) / 512.0;
        return volts;
    endfunction

    always @(posedge comp_clk) begin
        #5.0;
        comp_p = residue() > 0.0;
    end

    // Watch valid width and the gated clock
    always @(posedge valid) begin
        valid_pulses++;
        valid_rise = $realtime;
    end

    always @(negedge valid) begin
        if (valid_rise >= 0.0 && ($realtime - valid_rise < PERIOD - 1.0 || $realtime - valid_rise > PERIOD + 1.0)) begin
            monitor_errors++;
            $display("  valid was high for %0.1f ns at %0t", $realtime - valid_rise, $realtime);
        end
        valid_rise = -1.0;
    end

    always @(posedge dut.logic_clk) logic_clock_edges++;

    // Check monotonic switching on every edge
    always @(posedge clk) begin
        logic [8:0] old_p, old_n;
        old_p = dac_p;
        old_n = dac_n;
        #1.0;
        if (((old_p & ~dac_p) | (old_n & ~dac_n)) != 0 && !(dac_p == 0 && dac_n == 0 && sample)) begin
            monitor_errors++;
            $display("  DAC bit released mid-conversion at %0t", $realtime);
        end
        if ((dac_p & dac_n) != 0 || ones((dac_p | dac_n) & ~(old_p | old_n)) > 1) begin
            monitor_errors++;
            $display("  DAC switched both sides or two bits at %0t", $realtime);
        end
    end

    // Count switched bits without $countones, which Icarus gets wrong on an expression
    function automatic int ones(input logic [8:0] bits);
        int count = 0;
        for (int i = 0; i < 9; i++)
            count += bits[i] === 1'b1;
        return count;
    endfunction

    function automatic real code_input(int code);
        return -VREF + (code + 0.5) * LSB;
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

    // Move to the middle of the high half of the next cycle
    task automatic next_cycle();
        @(posedge clk);
        #(PERIOD / 4.0);
    endtask

    // Check conversion cycle c from the middle of its high half to the middle of its low half
    task automatic check_cycle(input int c, input bit check_valid);
        int switched;
        switched = c <= 5 ? 0 : (c - 5 > 9 ? 9 : c - 5);
        expect_true(sample === (c <= 4), $sformatf("sample wrong in cycle %0d", c));
        expect_true(ones(dac_p | dac_n) == switched, $sformatf("DAC count wrong in cycle %0d", c));
        if (check_valid)
            expect_true(valid === 1'b0, $sformatf("valid high in cycle %0d", c));
        expect_true(comp_clk === 1'b0, $sformatf("comp_clk high with clk high in cycle %0d", c));
        #(PERIOD / 2.0);
        expect_true(comp_clk === (c >= 5 && c <= 14), $sformatf("comp_clk wrong in cycle %0d", c));
    endtask

    // Check one parked cycle the same way
    task automatic check_parked(input string where, input bit tracking = 1'b1);
        expect_true(sample === tracking && dac_p === 9'd0 && dac_n === 9'd0 && valid === 1'b0,
                    $sformatf("not parked %s", where));
        #(PERIOD / 2.0);
        expect_true(comp_clk === 1'b0, $sformatf("comp_clk high %s", where));
    endtask

    // Convert from the low half of cycle 0 to the low half of the next cycle 0
    task automatic convert(input real volts, input int expected);
        vin = volts;
        for (int c = 1; c < 16; c++) begin
            next_cycle();
            check_cycle(c, 1'b1);
        end
        next_cycle();
        expect_true(valid === 1'b1, "valid low in the cycle after a conversion");
        expect_true(data === expected, $sformatf("code %0d read, %0d expected", data, expected));
        check_cycle(0, 1'b0);
    endtask

    // Hold the parked state and check that the logic clock stays stopped
    task automatic hold_parked(input int cycles);
        int edges_parked;
        edges_parked = logic_clock_edges;
        for (int i = 0; i < cycles; i++) begin
            next_cycle();
            check_parked("in power-down");
        end
        expect_true(logic_clock_edges == edges_parked, "logic clock ran in power-down");
    endtask

    // Raise pd in the low half of raise_cycle and follow it into power-down
    task automatic enter_power_down(input int raise_cycle, input int code);
        int pulses_before;

        vin = code_input(code);
        pulses_before = valid_pulses;
        for (int c = 1; c <= raise_cycle; c++) begin
            next_cycle();
            check_cycle(c, 1'b1);
        end
        pd = 1'b1;

        // A request seen on the last edge of a conversion still completes it
        next_cycle();
        if (raise_cycle == 15) begin
            expect_true(valid === 1'b1 && data === code, "result lost when pd arrived on the last edge");
            check_cycle(0, 1'b0);
        end else begin
            check_cycle(raise_cycle + 1, 1'b1);
        end

        // Park on the next edge
        next_cycle();
        check_parked("after the edge that ends the cycle in which pd was seen");
        hold_parked(PARKED_CYCLES);
        expect_true(valid_pulses - pulses_before == (raise_cycle == 15 ? 1 : 0),
                    $sformatf("%0d valid pulses around power-down", valid_pulses - pulses_before));
    endtask

    // Release pd, pass the wake cycle and stop in the low half of cycle 0
    task automatic wake();
        int edges_parked;
        edges_parked = logic_clock_edges;
        pd = 1'b0;
        next_cycle();
        check_parked("in the wake cycle", 1'b0);
        expect_true(logic_clock_edges == edges_parked, "logic clock ticked on the edge that saw pd low");
        next_cycle();
        check_cycle(0, 1'b1);
    endtask

    int codes[$] = '{0, 1, 2, 255, 256, 511, 512, 513, 767, 1000, 1021, 1022, 1023};

    initial begin
        $display("SAR logic testbench, clock period %0.1f ns", PERIOD);

        // Reset, then release it in the high half of cycle 0
        #(PERIOD * 0.1);
        rst_n = 1'b0;
        #(PERIOD * 1.65);
        rst_n = 1'b1;
        check_parked("in the wake cycle after reset", 1'b0);
        next_cycle();
        check_cycle(0, 1'b1);
        finish_test("reset leaves a wake cycle with the sampler open, then cycle 0");

        // Code list with the first conversion after reset
        $display("converting %0d codes", codes.size());
        foreach (codes[i]) begin
            convert(code_input(codes[i]), codes[i]);
            finish_test($sformatf("code %0d", codes[i]));
        end

        // Full scale and beyond
        convert(1.2, 1023);
        finish_test("input +1.2 V gives 1023");
        convert(-1.2, 0);
        finish_test("input -1.2 V gives 0");
        convert(1.5, 1023);
        finish_test("input +1.5 V clips at 1023");

        // Random codes from a fixed seed
        begin
            int seed;
            int code;
            seed = 7;
            for (int i = 0; i < 20; i++) begin
                code = $urandom(seed) % 1024;
                convert(code_input(code), code);
                finish_test($sformatf("random code %0d", code));
            end
        end

        // Power-down raised in every cycle, each followed by a wake conversion
        for (int c = 0; c < 16; c++) begin
            enter_power_down(c, 300 + 37 * c);
            wake();
            convert(code_input(700 - 23 * c), 700 - 23 * c);
            finish_test($sformatf("pd raised in cycle %0d, seen in cycle %0d, then wake", c, (c + 1) % 16));
        end

        // pd seen in the first cycle 0 after a wake, which has no valid
        begin
            int pulses_before;
            enter_power_down(5, 100);
            pulses_before = valid_pulses;
            pd = 1'b0;
            next_cycle();
            check_parked("in the wake cycle", 1'b0);
            pd = 1'b1;
            next_cycle();
            check_cycle(0, 1'b1);
            next_cycle();
            check_parked("after pd was seen in the first cycle 0");
            hold_parked(4);
            wake();
            expect_true(valid_pulses == pulses_before, "valid rose after pd in the first cycle 0");
            convert(code_input(42), 42);
            finish_test("pd seen in cycle 0 after wake");
        end

        // A one-cycle pd pulse
        begin
            pd = 1'b1;
            next_cycle();
            check_cycle(1, 1'b1);
            pd = 1'b0;
            next_cycle();
            check_parked("in the wake cycle after a one-cycle pd pulse", 1'b0);
            next_cycle();
            check_cycle(0, 1'b1);
            convert(code_input(900), 900);
            finish_test("one-cycle pd pulse parks for one cycle");
        end

        // Monitors
        errors = monitor_errors;
        finish_test("valid width and monotonic switching monitors");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
