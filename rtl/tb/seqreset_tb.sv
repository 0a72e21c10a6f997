// Reset test of the wake-up sequencer from an unknown start, with the clock running and stopped.
`timescale 1ns / 1ps

module seqreset_case #(
    parameter integer STOPPED = 0,      // 0 running, 1 stopped low, 2 stopped high, 3 late
    parameter integer COUNT = 3,
    parameter real END_NS = 11000.0,
    parameter string NAME = "clock running"
);

    localparam real PERIOD_NS = 1000.0;
    localparam real HIGH_NS = 600.0;
    localparam real SLACK_NS = 5.0;
    localparam real RESET_NS = 2500.0;
    localparam real COUNT_NS = 3000.0;
    localparam real START_NS = 4000.0;
    localparam real WAKE_NS = STOPPED == 3 ? 3500.0 : 5300.0;
    localparam real GRID_NS = 50.0;

    logic clk = STOPPED == 2 ? 1'b1 : 1'b0;   // case 3 stops it low
    logic pd = 1'bx;
    logic [3:0] count = 4'bxxxx;
    logic phase_req;
    logic ready;

    hs_sequencer sequencer (
        .clk(clk), .pd(pd), .count(count), .phase_req(phase_req), .ready(ready)
    );

    // CLOCK
    // A stopped clock starts, in phase with the running one, while pd is still high. Were pd
    // released first with the clock stopped low since time zero, the fall gate's latch would
    // never have been open and would give X, and the kit's flop model turns armed to X when its
    // reset lifts under an X clock, though a static clock pin cannot clock it. Case 3 is that
    // order, kept as a case of its own: it reads X on the netlist and is not in unknown_outputs.
    initial begin
        if (STOPPED != 0) #(START_NS);
        forever begin
            clk = 1'b1;
            #(HIGH_NS);
            clk = 1'b0;
            #(PERIOD_NS - HIGH_NS);
        end
    end

    // STIMULUS
    initial begin
        #(RESET_NS) pd = 1'b1;
        #(COUNT_NS - RESET_NS) count = COUNT;
        #(WAKE_NS - COUNT_NS) pd = 1'b0;
    end

    // UNKNOWN OUTPUTS
    // unknown_outputs counts, from 5 ns after pd rises to the end of the run, every sample of
    // phase_req or ready on a 50 ns grid that is X or Z, and every change of either to X or Z.
    // The grid sits 25 ns off the clock edges, so a sample never races an edge.
    integer unknowns = 0;
    logic checking = 1'b0;

    task automatic note(input string output_name, input logic value, input string how);
        unknowns = unknowns + 1;
        $display("UNKNOWN at %0.3f ns: %s, count %0d, %s %s is %b", $realtime, NAME, COUNT, how,
                 output_name, value);
    endtask

    initial begin
        #(RESET_NS + SLACK_NS) checking = 1'b1;
        #(GRID_NS / 2.0 - SLACK_NS);
        while ($realtime < END_NS) begin
            if ($isunknown(phase_req)) note("phase_req", phase_req, "sample");
            if ($isunknown(ready)) note("ready", ready, "sample");
            #(GRID_NS);
        end
        checking = 1'b0;
    end

    always @(phase_req) if (checking && $isunknown(phase_req)) note("phase_req", phase_req, "change");
    always @(ready) if (checking && $isunknown(ready)) note("ready", ready, "change");

endmodule

// Every count from 0 to 15, each run past the rising edge of ready at count 15 (20 us).
module seqreset_tb;

    localparam real END_NS = 22000.0;

    integer unknowns = 0;

    for (genvar setting = 0; setting < 16; setting = setting + 1) begin : counts
        seqreset_case #(.STOPPED(0), .COUNT(setting), .END_NS(END_NS), .NAME("clock running")) running ();
        seqreset_case #(.STOPPED(1), .COUNT(setting), .END_NS(END_NS), .NAME("clock stopped low")) stopped_low ();
        seqreset_case #(.STOPPED(2), .COUNT(setting), .END_NS(END_NS), .NAME("clock stopped high")) stopped_high ();

        initial begin
            #(END_NS + 0.5);
            unknowns = unknowns + running.unknowns + stopped_low.unknowns + stopped_high.unknowns;
        end
    end

    initial begin
        #(END_NS + 1.0);
        $display("unknown_outputs = %0d", unknowns);
        $finish(0);
    end

endmodule

module seqreset_late_tb;

    seqreset_case #(.STOPPED(3), .NAME("clock stopped low until after pd falls")) late ();

    initial begin
        #(late.END_NS + 1.0);
        $display("unknown_outputs_late_clock = %0d", late.unknowns);
        $finish(0);
    end

endmodule
