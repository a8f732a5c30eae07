// SAR logic testbench around the analog model

`timescale 1ns/1ps

module tb_sar_logic;

    localparam real PERIOD = 625.0;
    localparam real INPUT_STEP = 5.0;
    localparam real COMMON_MODE = 0.9;
    localparam real FULL_SCALE = 1.2;
    localparam real LSB = 2.4 / 1024.0;
    localparam real PI = 3.14159265358979;
    localparam int PARKED_CYCLES = 8;
    localparam int SWEEP_INPUTS = 64;
    localparam int SINE_SAMPLES = 64;
    localparam int SINE_BIN = 31;
    localparam real SINE_DBFS = -0.5;
    localparam int RAMP_CONVERSIONS = 2048;
    localparam real RAMP_START = -1.22;
    localparam real RAMP_END = 1.22;
    localparam real TIME_LIMIT = 200.0e6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic       comp_p;
    logic       comp_n;
    logic       sample;
    logic       comp_clk;
    logic [9:0] dac_p;
    logic [9:0] dac_n;
    logic [9:0] data;
    logic       valid;

    real vinp = COMMON_MODE;
    real vinn = COMMON_MODE;
    real vref = 1.2;
    real vdda = 1.8;
    real vss = 0.0;

    sar_logic dut (.*);

    amesar_model analog (
        .vinp, .vinn, .vref, .vdda, .vss, .sample, .comp_clk, .dac_p, .dac_n, .comp_p, .comp_n
    );

    int  passed = 0;
    int  failed = 0;
    int  errors = 0;
    int  monitor_errors = 0;
    int  valid_pulses = 0;
    int  logic_clock_edges = 0;
    realtime valid_rise = -1.0;

    always #(PERIOD / 2.0) clk = !clk;

    // Differential input
    real     level = 0.0;
    real     ramp_rate = 0.0;
    real     sine_amplitude = 0.0;
    real     sine_frequency = 0.0;
    realtime wave_start = 0.0;

    // Drive each pin at half the differential input about the common mode. Step a ramp or a sine
    // every INPUT_STEP only while the sampler tracks, and wait for a change otherwise, because the
    // model reads the pins only then and the steps would take most of the run time.
    always begin
        real elapsed;
        real differential;
        elapsed = $realtime - wave_start;
        differential = level + ramp_rate * elapsed + sine_amplitude * $sin(2.0 * PI * sine_frequency * elapsed);
        vinp = COMMON_MODE + differential / 2.0;
        vinn = COMMON_MODE - differential / 2.0;
        if ((ramp_rate != 0.0 || sine_amplitude != 0.0) && sample !== 1'b0)
            #(INPUT_STEP);
        else
            @(level, ramp_rate, sine_amplitude, wave_start, sample);
    end

    // Expected code
    int  reference = -1;
    real reference_margin = 0.0;
    int  codes_checked = 0;
    int  codes_off_by_one = 0;

    // Units that each control bit switches, bits 9 to 0, written out here apart from the logic:
    // 248, 128, 64, 32, 16, then the redundant 8, then 8, 4, 2 and 1
    int weight[10] = '{1, 2, 4, 8, 8, 16, 32, 64, 128, 248};

    // Search the model's held top plates with its own DAC, load and trip point, but no noise.
    // Start from the model's last decision, which sets the sign of its hysteresis. Eleven decisions:
    // each of the first ten switches the higher side by its weight, and the code is twice the units
    // switched on the P side plus the last decision.
    function automatic int reference_code();
        real  top[2];
        real  common;
        real  overdrive;
        logic decision;
        int   side;
        int   code;

        top[0] = analog.held[analog.P];
        top[1] = analog.held[analog.N];
        decision = analog.last_decision;
        code = 0;
        reference_margin = FULL_SCALE;
        for (int bit_index = 9; bit_index >= -1; bit_index--) begin
            common = (top[0] + top[1]) / 2.0;
            overdrive = top[0] - top[1] - analog.at_cm(common, analog.OFFSET)
                        - (decision ? 0.5 : -0.5) * analog.at_cm(common, analog.HYSTERESIS);
            decision = overdrive > 0.0;
            if ((overdrive < 0.0 ? -overdrive : overdrive) < reference_margin)
                reference_margin = overdrive < 0.0 ? -overdrive : overdrive;
            if (bit_index >= 0) begin
                side = decision ? analog.P : analog.N;
                top[side] -= (vref - vss) * analog.dac_fraction[side][bit_index]
                             / (1.0 + analog.top_load_ratio[side]);
                if (decision)
                    code += 2 * weight[bit_index];
            end else if (decision) begin
                code += 1;
            end
        end
        return code;
    endfunction

    // Recompute after the model has taken its hold
    always @(negedge sample) begin
        #1.0;
        reference = reference_code();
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
        logic [9:0] old_p, old_n;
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

    // Stop a hung run without a summary, so that it counts as a run that did not finish
    initial begin
        #(TIME_LIMIT);
        $fatal(1, "tb_sar_logic: still running after %0.0f ns", TIME_LIMIT);
    end

    // Count switched bits without $countones, which Icarus gets wrong on an expression
    function automatic int ones(input logic [9:0] bits);
        int count = 0;
        for (int i = 0; i < 10; i++)
            count += bits[i] === 1'b1;
        return count;
    endfunction

    function automatic real code_input(int code);
        return -FULL_SCALE + (code + 0.5) * LSB;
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

    // Compare data with the reference. Accept one LSB either way, because the model's comparator
    // noise can move a decision taken within the noise of its trip point.
    task automatic check_code(input string where);
        int difference;
        difference = int'(data) - reference;
        codes_checked++;
        if (difference == 1 || difference == -1)
            codes_off_by_one++;
        expect_true(!$isunknown(data) && reference >= 0 && difference >= -1 && difference <= 1,
                    $sformatf("code %0d read %s, %0d expected from %0.5f V held (closest decision %0.3f LSB)",
                              data, where, reference, analog.held[analog.P] - analog.held[analog.N],
                              reference_margin / LSB));
    endtask

    // Move to the middle of the high half of the next cycle
    task automatic next_cycle();
        @(posedge clk);
        #(PERIOD / 4.0);
    endtask

    // Check conversion cycle c from the middle of its high half to the middle of its low half
    task automatic check_cycle(input int c, input bit check_valid);
        int switched;
        switched = c <= 4 ? 0 : (c - 4 > 10 ? 10 : c - 4);
        expect_true(sample === (c <= 3), $sformatf("sample wrong in cycle %0d", c));
        expect_true(ones(dac_p | dac_n) == switched, $sformatf("DAC count wrong in cycle %0d", c));
        if (check_valid)
            expect_true(valid === 1'b0, $sformatf("valid high in cycle %0d", c));
        expect_true(comp_clk === 1'b0, $sformatf("comp_clk high with clk high in cycle %0d", c));
        #(PERIOD / 2.0);
        expect_true(comp_clk === (c >= 4 && c <= 14), $sformatf("comp_clk wrong in cycle %0d", c));
    endtask

    // Check one parked cycle the same way
    task automatic check_parked(input string where, input bit tracking = 1'b1);
        expect_true(sample === tracking && dac_p === 10'd0 && dac_n === 10'd0 && valid === 1'b0,
                    $sformatf("not parked %s", where));
        #(PERIOD / 2.0);
        expect_true(comp_clk === 1'b0, $sformatf("comp_clk high %s", where));
    endtask

    // Check the outputs that reset defines. A comp_clk pulse under way when reset arrives ends
    // with the low half of clk, because the gating latch holds while clk is low.
    task automatic check_reset_values(input string where, input bit check_comp_clk = 1'b1);
        expect_true(sample === 1'b0 && dac_p === 10'd0 && dac_n === 10'd0 && data === 10'd0 && valid === 1'b0,
                    $sformatf("reset values wrong %s", where));
        if (check_comp_clk)
            expect_true(comp_clk === 1'b0, $sformatf("comp_clk high %s", where));
    endtask

    // Convert from the low half of cycle 0 to the low half of the next cycle 0
    task automatic convert();
        for (int c = 1; c < 16; c++) begin
            next_cycle();
            check_cycle(c, 1'b1);
        end
        next_cycle();
        expect_true(valid === 1'b1, "valid low in the cycle after a conversion");
        check_code("after a conversion");
        check_cycle(0, 1'b0);
    endtask

    // Convert a DC input
    task automatic convert_level(input real volts);
        level = volts;
        convert();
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

        level = code_input(code);
        pulses_before = valid_pulses;
        for (int c = 1; c <= raise_cycle; c++) begin
            next_cycle();
            check_cycle(c, 1'b1);
        end
        pd = 1'b1;

        // A request seen on the last edge of a conversion still completes it
        next_cycle();
        if (raise_cycle == 15) begin
            expect_true(valid === 1'b1, "result lost when pd arrived on the last edge");
            check_code("with pd seen on the last edge");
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
    real clipped[$] = '{1.25, 1.5, -1.25, -1.5};

    initial begin
        $display("SAR logic testbench around the analog model, clock period %0.1f ns", PERIOD);

        // Reset, then release it in the high half of cycle 0
        #(PERIOD * 0.1);
        rst_n = 1'b0;
        #(PERIOD * 1.65);
        rst_n = 1'b1;
        check_parked("in the wake cycle after reset", 1'b0);
        next_cycle();
        check_cycle(0, 1'b1);
        finish_test("reset leaves a wake cycle with the sampler open, then cycle 0");

        // Convert the code list, the first conversion right after reset
        $display("converting the inputs at %0d ideal codes", codes.size());
        foreach (codes[i]) begin
            convert_level(code_input(codes[i]));
            finish_test($sformatf("input at ideal code %0d gives code %0d", codes[i], data));
        end

        // Convert full scale
        convert_level(FULL_SCALE);
        expect_true(data === 10'd1023, $sformatf("code %0d read at +1.2 V", data));
        finish_test("input +1.2 V gives 1023");
        convert_level(-FULL_SCALE);
        expect_true(data === 10'd0, $sformatf("code %0d read at -1.2 V", data));
        finish_test("input -1.2 V gives 0");

        // Convert beyond full scale
        foreach (clipped[i]) begin
            convert_level(clipped[i]);
            expect_true(data === (clipped[i] > 0.0 ? 10'd1023 : 10'd0), $sformatf("code %0d read", data));
            finish_test($sformatf("input %+0.2f V clips at %0d", clipped[i], clipped[i] > 0.0 ? 1023 : 0));
        end

        // Convert random codes from a fixed seed
        begin
            int seed;
            int code;
            seed = 7;
            for (int i = 0; i < 20; i++) begin
                code = $urandom(seed) % 1024;
                convert_level(code_input(code));
                finish_test($sformatf("input at random ideal code %0d gives code %0d", code, data));
            end
        end

        // Sweep DC inputs across the whole range
        $display("converting %0d DC inputs from -1.2 to +1.2 V", SWEEP_INPUTS);
        for (int i = 0; i < SWEEP_INPUTS; i++)
            convert_level(-FULL_SCALE + 2.0 * FULL_SCALE * i / (SWEEP_INPUTS - 1));
        finish_test($sformatf("DC sweep of %0d inputs", SWEEP_INPUTS));

        // Convert a sine near Nyquist
        begin
            int lowest;
            int highest;
            lowest = 1023;
            highest = 0;
            $display("converting %0d samples of a %0.1f dBFS sine in bin %0d", SINE_SAMPLES, SINE_DBFS, SINE_BIN);
            level = 0.0;
            sine_amplitude = FULL_SCALE * 10.0 ** (SINE_DBFS / 20.0);
            sine_frequency = SINE_BIN / (SINE_SAMPLES * 16.0 * PERIOD);
            wave_start = $realtime;
            for (int i = 0; i < SINE_SAMPLES; i++) begin
                convert();
                if (data < lowest)
                    lowest = data;
                if (data > highest)
                    highest = data;
            end
            sine_amplitude = 0.0;
            expect_true(highest - lowest > 800, $sformatf("sine codes span only %0d to %0d", lowest, highest));
            finish_test($sformatf("sine of %0.1f kHz, codes %0d to %0d", sine_frequency * 1.0e6, lowest, highest));
        end

        // Ramp slowly through the whole range and watch the codes rise
        begin
            int previous;
            int falls;
            $display("converting a ramp from %0.2f to %0.2f V in %0d conversions", RAMP_START, RAMP_END,
                     RAMP_CONVERSIONS);
            previous = -1;
            falls = 0;
            level = RAMP_START;
            ramp_rate = (RAMP_END - RAMP_START) / (RAMP_CONVERSIONS * 16.0 * PERIOD);
            wave_start = $realtime;
            for (int i = 0; i < RAMP_CONVERSIONS; i++) begin
                convert();
                if (previous >= 0 && int'(data) < previous)
                    falls++;
                expect_true(previous < 0 || int'(data) >= previous - 1,
                            $sformatf("code fell from %0d to %0d on the ramp", previous, data));
                previous = data;
            end
            ramp_rate = 0.0;
            level = 0.0;
            expect_true(previous == 1023, $sformatf("ramp ended at code %0d", previous));
            finish_test($sformatf("ramp codes never fall by more than 1 (%0d falls by 1)", falls));
        end

        // Power-down raised in every cycle, each followed by a wake conversion
        for (int c = 0; c < 16; c++) begin
            enter_power_down(c, 300 + 37 * c);
            wake();
            convert_level(code_input(700 - 23 * c));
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
            convert_level(code_input(42));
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
            convert_level(code_input(900));
            finish_test("one-cycle pd pulse parks for one cycle");
        end

        // Assert reset in cycle 9, hold it for three cycles, then convert
        begin
            int pulses_before;
            level = code_input(600);
            for (int c = 1; c <= 9; c++) begin
                next_cycle();
                check_cycle(c, 1'b1);
            end
            pulses_before = valid_pulses;
            rst_n = 1'b0;
            #1.0;
            check_reset_values("right after reset in cycle 9", 1'b0);
            for (int i = 0; i < 3; i++) begin
                next_cycle();
                check_reset_values("in reset with clk high");
                #(PERIOD / 2.0);
                check_reset_values("in reset with clk low");
            end

            // Release it in the high half, as after power-up
            next_cycle();
            check_reset_values("before release");
            rst_n = 1'b1;
            check_parked("in the wake cycle after reset", 1'b0);
            next_cycle();
            check_cycle(0, 1'b1);
            expect_true(valid_pulses == pulses_before, "valid rose for the conversion that reset cut");
            convert_level(code_input(333));
            expect_true(valid_pulses == pulses_before + 1, "not one valid for the conversion after reset");
            finish_test("reset in cycle 9, then a whole conversion");
        end

        // Monitors
        errors = monitor_errors;
        finish_test("valid width and monotonic switching monitors");

        $display("%0d codes checked against the reference, %0d of them off by one", codes_checked, codes_off_by_one);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
