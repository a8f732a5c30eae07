// Amesar SAR logic

`timescale 1ns/1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       comp_p,
    output logic       sample,
    output logic       comp_clk,
    output logic [9:0] dac_p,
    output logic [9:0] dac_n,
    output logic [9:0] data,
    output logic       valid
);

    logic       pd_seen;
    logic       parked;
    logic       track;
    logic       logic_clk;
    logic       clk_n;
    logic       comp_enable;
    logic       last_bit;
    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic [8:0] p_units;

    // Sample power-down on the free-running clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            pd_seen <= 1'b0;
        else
            pd_seen <= pd;

    // Gate the logic clock once parked with power-down still requested
    sky130_fd_sc_hd__dlclkp_1 logic_clock_gate (
        .GCLK (logic_clk),
        .GATE (!(pd_seen && parked)),
        .CLK  (clk)
    );

    // The gate runs on the inverted clock, so comp_clk is high only while clk is low and the
    // enable set on a rising edge takes effect in the low half of that same cycle.
    assign clk_n = !clk;

    sky130_fd_sc_hd__dlclkp_1 comp_clock_gate (
        .GCLK (comp_clk),
        .GATE (comp_enable),
        .CLK  (clk_n)
    );

    assign next_cycle = cycle + 4'd1;

    // Add up the units switched on the P side: 248, 128, 64, 32, 16, 8, 8, 4, 2 and 1 for bits 9 to 0.
    // Bit 4 is the redundant step, which absorbs an early decision's error of up to 8 units.
    assign p_units = (dac_p[9] ? 9'd248 : 9'd0) + (dac_p[8] ? 9'd128 : 9'd0) + (dac_p[7] ? 9'd64 : 9'd0)
                   + (dac_p[6] ? 9'd32 : 9'd0) + (dac_p[5] ? 9'd16 : 9'd0) + (dac_p[4] ? 9'd8 : 9'd0)
                   + (dac_p[3] ? 9'd8 : 9'd0) + (dac_p[2] ? 9'd4 : 9'd0) + (dac_p[1] ? 9'd2 : 9'd0)
                   + (dac_p[0] ? 9'd1 : 9'd0);

    // Open the sampler for the wake cycle, so the bootstrap capacitor is charged again before
    // cycle 0 however long power-down lasted. Reset waits in the same state.
    assign sample = track && !(parked && !pd_seen);

    // Conversion sequence
    always_ff @(posedge logic_clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle       <= 4'd0;
            parked      <= 1'b1;
            track       <= 1'b1;
            comp_enable <= 1'b0;
            dac_p       <= 10'd0;
            dac_n       <= 10'd0;
            last_bit    <= 1'b0;
            data        <= 10'd0;
            valid       <= 1'b0;
        end else if (pd_seen) begin
            // Park as at the end of a conversion and drop any partial result
            cycle       <= 4'd0;
            parked      <= 1'b1;
            track       <= 1'b1;
            comp_enable <= 1'b0;
            dac_p       <= 10'd0;
            dac_n       <= 10'd0;
            valid       <= 1'b0;
        end else if (parked) begin
            // Leave the wake cycle into cycle 0
            cycle  <= 4'd0;
            parked <= 1'b0;
        end else begin
            cycle       <= next_cycle;
            track       <= next_cycle <= 4'd3;
            comp_enable <= next_cycle >= 4'd4 && next_cycle <= 4'd14;
            valid       <= next_cycle == 4'd0;

            // Register the first ten decisions, MSB first, and switch that step on the higher side
            if (cycle >= 4'd4 && cycle <= 4'd13) begin
                if (comp_p)
                    dac_p[4'd13 - cycle] <= 1'b1;
                else
                    dac_n[4'd13 - cycle] <= 1'b1;
            end

            // Register the last decision, which switches nothing
            if (cycle == 4'd14)
                last_bit <= comp_p;

            // Load the result and return the bottom plates to VREF. dac_p holds the decisions that
            // switched the P side, so the code is twice their units plus the last decision, 0 to 1023.
            if (next_cycle == 4'd0) begin
                data  <= {p_units, last_bit};
                dac_p <= 10'd0;
                dac_n <= 10'd0;
            end
        end
    end

endmodule
