// Wake-up sequencer of hinge-sense: holds phase 1 after power-down, then flags the first valid sample.
module hs_sequencer (
    input  logic       clk,
    input  logic       pd,
    input  logic [3:0] count,
    output logic       phase_req,
    output logic       ready
);

    logic enable;
    logic clk_inverted;
    logic rise_clock;
    logic fall_clock;
    logic armed;            // first synchroniser stage, falling edge
    logic released;         // second stage, rising edge
    logic hold;
    logic [3:0] remaining;  // rising edges left before the one that ends the hold

    // CLOCK GATES
    // Each edge has its own gate. One gate on clk would swallow the first falling edge
    // whenever pd falls while clk is high, and release would come a period late.
    assign enable = ~pd;
    assign clk_inverted = ~clk;

    sky130_fd_sc_hd__dlclkp_1 rise_gate (.CLK(clk), .GATE(enable), .GCLK(rise_clock));
    sky130_fd_sc_hd__dlclkp_1 fall_gate (.CLK(clk_inverted), .GATE(enable), .GCLK(fall_clock));

    // SYNCHRONISER
    always_ff @(posedge fall_clock or posedge pd)
        if (pd) armed <= 1'b0;
        else armed <= 1'b1;

    always_ff @(posedge rise_clock or posedge pd)
        if (pd) released <= 1'b0;
        else released <= armed;

    // HOLD COUNTER
    // The release edge loads the count from armed, as released does; until then hold and
    // remaining keep their reset values, which makes a runt edge from a gate that opens as pd
    // falls harmless. The hold ends max(count, 3) - 1 rising edges after the release edge, so
    // counts 0 to 2, loaded as 3, wake exactly as 3 does.
    always_ff @(posedge rise_clock or posedge pd)
        if (pd) begin
            hold <= 1'b1;
            remaining <= 4'd0;
        end else if (armed && !released) begin
            remaining <= count > 4'd3 ? count - 4'd2 : 4'd1;
        end else if (released) begin
            if (remaining != 4'd0) remaining <= remaining - 4'd1;
            else hold <= 1'b0;
        end

    // OUTPUTS
    // hold only falls on a rising edge, while clk is already high, so phase_req has no glitch.
    assign phase_req = clk | hold;
    assign ready = ~hold;

endmodule
