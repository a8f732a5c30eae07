// Amesar analog real-number model

`timescale 1ns/1ps

module amesar_model #(
    parameter real TRACK_STEP = 5.0,
    parameter real DECISION_MIN = 0.5,
    parameter real DECISION_MAX = 300.0
) (
    input  real        vinp,
    input  real        vinn,
    input  real        vref,
    input  real        vdda,
    input  real        vss,
    input  logic       sample,
    input  logic       comp_clk,
    input  logic [9:0] dac_p,
    input  logic [9:0] dac_n,
    output logic       comp_p,
    output logic       comp_n
);

    localparam int PINS = 5;
    localparam int COMMON_MODES = 3;
    localparam int BITS = 10;
    localparam int MAX_NAMES = 128;

    // Parameter file
    string names[MAX_NAMES];
    real   numbers[MAX_NAMES];
    int    name_count = 0;
    int    seed;

    // Sampler against pin voltage
    localparam int TAU = 0;
    localparam int HOLD_STEP = 1;
    real pin[PINS];
    real sampler[2][PINS];

    // DAC, as fractions of each side's own array, and the load beside it on the top plate
    localparam int P = 0;
    localparam int N = 1;
    real dac_fraction[2][BITS];
    real top_load_ratio[2];

    // Comparator against input common mode
    localparam int OFFSET = 0;
    localparam int HYSTERESIS = 1;
    localparam int NOISE = 2;
    localparam int DECISION = 3;
    localparam int SLOPE = 4;
    real common_mode[COMMON_MODES];
    real comparator[5][COMMON_MODES];

    // Top plates
    real tracked[2] = '{0.0, 0.0};
    real held[2] = '{0.0, 0.0};
    logic last_decision = 1'b0;
    int  decisions = 0;

    function automatic real lookup(input string name);
        for (int i = 0; i < name_count; i++)
            if (names[i] == name)
                return numbers[i];
        $fatal(1, "amesar_model: parameter %s missing", name);
        return 0.0;
    endfunction

    function automatic real indexed(input string name, input int index);
        return lookup($sformatf("%s_%0d", name, index));
    endfunction

    // Read every "name value" line, skipping comments
    task automatic read_parameters(input string path);
        int    file;
        int    fields;
        string line;
        string name;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "amesar_model: cannot open %s", path);
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields != 2)
                $fatal(1, "amesar_model: unreadable line in %s: %s", path, line);
            if (name_count == MAX_NAMES)
                $fatal(1, "amesar_model: more than %0d parameters in %s", MAX_NAMES, path);
            names[name_count] = name;
            numbers[name_count] = value;
            name_count++;
        end
        $fclose(file);
    endtask

    // Interpolate linearly between two table points
    function automatic real between(input real x, input real x0, input real x1, input real y0, input real y1);
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    // Look up a sampler quantity at a pin voltage, holding the end values outside the table
    function automatic real at_pin(input real x, input int quantity);
        if (x <= pin[0])
            return sampler[quantity][0];
        for (int i = 1; i < PINS; i++)
            if (x <= pin[i])
                return between(x, pin[i - 1], pin[i], sampler[quantity][i - 1], sampler[quantity][i]);
        return sampler[quantity][PINS - 1];
    endfunction

    // Look up a comparator quantity at an input common mode, holding the end values outside the table
    function automatic real at_cm(input real x, input int quantity);
        if (x <= common_mode[0])
            return comparator[quantity][0];
        for (int i = 1; i < COMMON_MODES; i++)
            if (x <= common_mode[i])
                return between(x, common_mode[i - 1], common_mode[i], comparator[quantity][i - 1],
                               comparator[quantity][i]);
        return comparator[quantity][COMMON_MODES - 1];
    endfunction

    initial begin
        string path;

        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "amesar_model: give +model_parameters=FILE");
        if (!$value$plusargs("model_seed=%d", seed))
            $fatal(1, "amesar_model: give +model_seed=N");
        read_parameters(path);

        for (int i = 0; i < PINS; i++) begin
            pin[i] = indexed("sampler_pin", i);
            sampler[HOLD_STEP][i] = indexed("sampler_hold_step", i);
            sampler[TAU][i] = indexed("sampler_tau", i) * 1e9;
        end
        for (int i = 0; i < BITS; i++) begin
            dac_fraction[P][i] = indexed("dac_fraction_p", i);
            dac_fraction[N][i] = indexed("dac_fraction_n", i);
        end
        top_load_ratio[P] = lookup("top_load_ratio_p");
        top_load_ratio[N] = lookup("top_load_ratio_n");
        for (int i = 0; i < COMMON_MODES; i++) begin
            common_mode[i] = indexed("comparator_cm", i);
            comparator[OFFSET][i] = indexed("comparator_offset", i);
            comparator[HYSTERESIS][i] = indexed("comparator_hysteresis", i);
            comparator[NOISE][i] = indexed("comparator_noise", i);
            comparator[DECISION][i] = indexed("comparator_decision", i) * 1e9;
            comparator[SLOPE][i] = indexed("comparator_slope", i) * 1e9;
        end
        $display("amesar_model: %0d parameters from %s, seed %0d", name_count, path, seed);
    end

    // Track the pins as a first-order lag whose time constant follows the pin voltage
    always begin
        #(TRACK_STEP);
        if (sample) begin
            tracked[P] += (vinp - tracked[P]) * (1.0 - $exp(-TRACK_STEP / at_pin(vinp, TAU)));
            tracked[N] += (vinn - tracked[N]) * (1.0 - $exp(-TRACK_STEP / at_pin(vinn, TAU)));
        end
    end

    // Hold with the charge that the opening switch leaves on each plate
    always @(negedge sample) begin
        held[P] = tracked[P] + at_pin(vinp, HOLD_STEP);
        held[N] = tracked[N] + at_pin(vinn, HOLD_STEP);
    end

    // Move a top plate down by the share of each switched bottom plate in the whole plate's capacitance
    function automatic real top_plate(input int side);
        logic [9:0] switched;
        real volts;

        if (sample)
            return tracked[side];
        switched = side == P ? dac_p : dac_n;
        volts = held[side];
        for (int i = 0; i < BITS; i++)
            if (switched[i])
                volts -= (vref - vss) * dac_fraction[side][i] / (1.0 + top_load_ratio[side]);
        return volts;
    endfunction

    // Decide on the comparator clock's rise, after a delay that grows as the overdrive shrinks
    always @(posedge comp_clk) begin
        real  top_p;
        real  top_n;
        real  cm;
        real  trip;
        real  overdrive;
        real  delay;
        logic result;

        top_p = top_plate(P);
        top_n = top_plate(N);
        cm = (top_p + top_n) / 2.0;
        trip = at_cm(cm, OFFSET) + (last_decision ? 0.5 : -0.5) * at_cm(cm, HYSTERESIS);
        overdrive = top_p - top_n - trip + at_cm(cm, NOISE) * $dist_normal(seed, 0, 1000000) / 1.0e6;
        result = overdrive > 0.0;
        delay = at_cm(cm, DECISION) - at_cm(cm, SLOPE) * $ln((overdrive < 0.0 ? -overdrive : overdrive) / 1.0e-3 + 1.0e-12);
        if (delay < DECISION_MIN)
            delay = DECISION_MIN;
        if (delay > DECISION_MAX)
            delay = DECISION_MAX;
        last_decision = result;
        decisions++;
        comp_p <= #(delay) result;
        comp_n <= #(delay) !result;
    end

    initial begin
        comp_p = 1'b0;
        comp_n = 1'b1;
    end

endmodule
