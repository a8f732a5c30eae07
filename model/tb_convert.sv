// Amesar model conversion testbench

`timescale 1ns/1ps

module tb_convert;

    localparam real PERIOD = 625.0;
    localparam real INPUT_STEP = 5.0;
    localparam real COMMON_MODE = 0.9;
    localparam real FULL_SCALE = 1.2;
    localparam real PI = 3.14159265358979;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic       sample;
    logic       comp_clk;
    logic       comp_p;
    logic       comp_n;
    logic [9:0] dac_p;
    logic [9:0] dac_n;
    logic [9:0] data;
    logic       valid;

    real vinp = COMMON_MODE;
    real vinn = COMMON_MODE;
    real vref = 1.2;
    real vdda = 1.8;
    real vss = 0.0;
    real differential = 0.0;

    sar_logic logic_core (.*);

    amesar_model analog (
        .vinp, .vinn, .vref, .vdda, .vss, .sample, .comp_clk, .dac_p, .dac_n, .comp_p, .comp_n
    );

    always #(PERIOD / 2.0) clk = !clk;

    // Inputs
    string input_path;
    string code_path;
    real   dc_inputs[$];
    int    samples = 0;
    int    sine_bin = 0;
    real   amplitude_dbfs = 0.0;
    real   amplitude;
    real   frequency;

    // Drive each pin at half the differential input about the common mode
    always #(INPUT_STEP) begin
        if (sine_bin > 0)
            differential = amplitude * $sin(2.0 * PI * frequency * $realtime);
        vinp = COMMON_MODE + differential / 2.0;
        vinn = COMMON_MODE - differential / 2.0;
    end

    // Read the DC inputs, one differential voltage a line
    task automatic read_inputs(input string path);
        int    file;
        string line;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tb_convert: cannot open %s", path);
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            if ($sscanf(line, "%f", value) != 1)
                $fatal(1, "tb_convert: unreadable input line: %s", line);
            dc_inputs.push_back(value);
        end
        $fclose(file);
        if (dc_inputs.size() == 0)
            $fatal(1, "tb_convert: no inputs in %s", path);
    endtask

    initial begin
        static int codes;
        static int converted = 0;
        static int skip = 1;

        if (!$value$plusargs("codes=%s", code_path))
            $fatal(1, "tb_convert: give +codes=FILE");
        if ($value$plusargs("dc_inputs=%s", input_path)) begin
            read_inputs(input_path);
            samples = dc_inputs.size();
        end else if ($value$plusargs("sine_bin=%d", sine_bin) && $value$plusargs("samples=%d", samples)) begin
            if (!$value$plusargs("amplitude_dbfs=%f", amplitude_dbfs))
                $fatal(1, "tb_convert: give +amplitude_dbfs=X with the sine");
            amplitude = FULL_SCALE * 10.0 ** (amplitude_dbfs / 20.0);
            frequency = sine_bin / (samples * 16.0 * PERIOD);
        end else
            $fatal(1, "tb_convert: give +dc_inputs=FILE, or +sine_bin=N and +samples=N");
        if (dc_inputs.size() > 0)
            differential = dc_inputs[0];

        codes = $fopen(code_path, "w");
        if (codes == 0)
            $fatal(1, "tb_convert: cannot write %s", code_path);

        // Release reset between clock edges, then throw away the conversion that reset cut short
        #(PERIOD * 2.3) rst_n = 1'b1;
        while (converted < samples) begin
            @(posedge valid);
            if (skip > 0) begin
                skip--;
            end else begin
                $fdisplay(codes, "%0d", data);
                converted++;
                if (dc_inputs.size() > converted)
                    differential = dc_inputs[converted];
                if (converted % 256 == 0)
                    $display("tb_convert: %0d of %0d conversions", converted, samples);
            end
        end
        $fclose(codes);
        $display("tb_convert: %0d codes written to %s, %0d comparator decisions", converted, code_path, analog.decisions);
        $finish;
    end

endmodule
