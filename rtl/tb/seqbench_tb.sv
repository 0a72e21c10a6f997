// Self-checking bench of the wake-up sequencer driving the readout model.
`timescale 1ns / 1ps

module seqbench_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam real HIGH_NS = 600.0;
    localparam real LOW_NS = PERIOD_NS - HIGH_NS;
    localparam real SLACK_NS = 5.0;     // cell delays after a clock or pd edge
    localparam real WINDOW_NS = 1.0;
    localparam real START_NS = 10.0;
    localparam real VREF_V = 0.9;
    localparam real P2_DELAY_NS = 5.0;
    localparam real DC_FF = 50.0;
    localparam real LIMIT_PCT = 0.1;

    logic clk = 1'b1;
    logic pd;
    logic [3:0] count = 4'd0;
    logic phase_req;
    logic ready;
    logic [3:0] mirror_count;
    logic mirror_phase_req;
    logic mirror_ready;
    logic p1;
    logic p2;
    logic strobe;
    real dc_ff = DC_FF;
    real vout;
    real vo;

    hs_sequencer sequencer (
        .clk(clk), .pd(pd), .count(count), .phase_req(phase_req), .ready(ready)
    );

    // The flow's netlist has the counter's bits as nets of their own.
`ifdef SEQUENCER_NETLIST
    wire [3:0] remaining = {sequencer.\remaining[3] , sequencer.\remaining[2] ,
                            sequencer.\remaining[1] , sequencer.\remaining[0] };
`else
    wire [3:0] remaining = sequencer.remaining;
`endif

    // MIRROR
    // A second sequencer on the same clk and pd is set to 3 whenever count is 0, 1 or 2, and
    // to count otherwise, so that counts 0 to 2 are held to count 3's waveforms edge for edge.
    assign mirror_count = count < 4'd3 ? 4'd3 : count;

    hs_sequencer mirror (
        .clk(clk), .pd(pd), .count(mirror_count), .phase_req(mirror_phase_req), .ready(mirror_ready)
    );

    hs_readout #(
        .VREF_V(VREF_V), .P2_DELAY_NS(P2_DELAY_NS), .NOISE(1'b0)
    ) readout (
        .pd(pd), .phase_req(phase_req), .dc_ff(dc_ff), .p1(p1), .p2(p2), .strobe(strobe),
        .vout(vout), .vo(vo)
    );

    // CLOCK
    // Rising edges at whole microseconds, falling edges 600 ns later.
    initial forever begin
        clk = 1'b1;
        #(HIGH_NS);
        clk = 1'b0;
        #(LOW_NS);
    end

    // FAILURES
    integer failures = 0;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAILURE at %0.3f ns: %s", $realtime, what);
    endtask

    // CLOCK EDGES
    function automatic real next_rise(input real time_ns);
        next_rise = ($floor(time_ns / PERIOD_NS) + 1.0) * PERIOD_NS;
    endfunction

    function automatic real next_fall(input real time_ns);
        next_fall = ($floor((time_ns - HIGH_NS) / PERIOD_NS) + 1.0) * PERIOD_NS + HIGH_NS;
    endfunction

    function automatic real nearest_fall(input real time_ns);
        nearest_fall = $floor((time_ns - HIGH_NS) / PERIOD_NS + 0.5) * PERIOD_NS + HIGH_NS;
    endfunction

    function automatic real magnitude(input real value);
        magnitude = value < 0.0 ? -value : value;
    endfunction

    // PD DRIVE
    // Only these two tasks move pd, so pd_rise_ns is set before any monitor sees the edge.
    real pd_rise_ns = -1.0e9;
    logic watching = 1'b0;

    task automatic raise_pd();
        pd_rise_ns = $realtime;
        watching = 1'b0;
        pd = 1'b1;
    endtask

    task automatic lower_pd();
        pd = 1'b0;
    endtask

    // WAKE-UP RECORD
    // Cleared as pd falls; the monitors keep the first of each event after it.
    real ready_rise_ns;
    real request_fall_ns;
    real strobe_rise_ns;
    real strobe_fall_ns;
    real first_vo;
    integer ready_rises = 0;

    task automatic clear_record();
        ready_rise_ns = -1.0;
        request_fall_ns = -1.0;
        strobe_rise_ns = -1.0;
        strobe_fall_ns = -1.0;
        first_vo = 0.0;
    endtask

    // READY MONITOR
    always @(posedge ready) begin
        ready_rises = ready_rises + 1;
        if (pd) fail("ready rose in power-down");
        if (watching && ready_rise_ns < 0.0) ready_rise_ns = $realtime;
    end

    always @(negedge ready)
        if (!pd) fail("ready fell while pd is low");

    always @(ready)
        if ($realtime >= START_NS && $isunknown(ready)) fail($sformatf("ready is %b", ready));

    // STROBE MONITOR
    always @(posedge strobe) begin
        if (!ready) fail("the model's strobe rose before ready");
        if (watching && strobe_rise_ns < 0.0) strobe_rise_ns = $realtime;
    end

    always @(negedge strobe)
        if (watching && strobe_rise_ns >= 0.0 && strobe_fall_ns < 0.0) begin
            strobe_fall_ns = $realtime;
            first_vo = vo;
        end

    // PHASE_REQ MONITOR
    // A pulse shorter than the clock phase it stands for, less the cells' delays, is a glitch.
    // A low pulse that pd cuts short is exempt: power-down forces phase 1 at once, by design.
    real request_edge_ns = 0.0;

    always @(phase_req) begin : request_monitor
        real width_ns;
        width_ns = $realtime - request_edge_ns;
        if ($realtime >= START_NS) begin
            if ($isunknown(phase_req)) fail($sformatf("phase_req is %b", phase_req));
            else if (phase_req && width_ns < LOW_NS - SLACK_NS && $realtime - pd_rise_ns > SLACK_NS)
                fail($sformatf("phase_req low pulse of %0.3f ns", width_ns));
            else if (!phase_req && width_ns < HIGH_NS - SLACK_NS)
                fail($sformatf("phase_req high pulse of %0.3f ns", width_ns));
        end
        request_edge_ns = $realtime;
    end

    always @(negedge phase_req) begin
        if (pd) fail("phase_req fell in power-down");
        if (watching && request_fall_ns < 0.0) request_fall_ns = $realtime;
    end

    // MIRROR MONITOR
    // Every edge is on a whole nanosecond, so 1 ps after any change both sequencers have
    // settled; outputs that still differ then moved at different times or to different values.
    always @(phase_req or ready or mirror_phase_req or mirror_ready) begin
        #(0.001);
        if (phase_req !== mirror_phase_req || ready !== mirror_ready)
            fail($sformatf("count %0d: phase_req %b ready %b, but count %0d gives phase_req %b ready %b",
                           count, phase_req, ready, mirror_count, mirror_phase_req, mirror_ready));
    end

    // POWER-DOWN CHECK
    task automatic power_down(input real time_ns, input string label);
        #(time_ns - $realtime);
        raise_pd();
        #(SLACK_NS);
        if (ready !== 1'b0) fail($sformatf("%s: ready is %b %0.1f ns after pd rose", label, ready, SLACK_NS));
        if (phase_req !== 1'b1) fail($sformatf("%s: phase_req is %b %0.1f ns after pd rose", label, phase_req, SLACK_NS));
    endtask

    // WAKE-UP CHECK
    // The first falling edge after pd falls arms, the next rising edge releases, and ready rises
    // max(count, 3) - 1 periods after it, so counts 0 to 2 wake as 3 does; phase_req then stays
    // high to the next falling edge, and that phase 2 gives the first valid sample.
    task automatic wake(input integer setting, input real fall_ns, input string label);
        real early_ns;
        real late_ns;
        real matched_ns;
        real phase2_ns;
        real settled;
        real error_pct;
        integer candidates;
        integer periods;
        string subject;

        count = setting;
        periods = setting > 3 ? setting : 3;
        #(fall_ns - $realtime);
        clear_record();
        watching = 1'b1;
        lower_pd();
        subject = $sformatf("count %0d, pd fell at %0.3f ns (%s)", setting, fall_ns, label);

        // ARMING EDGES
        // pd is asynchronous to clk: within a nanosecond of a falling edge the fall gate's latch,
        // closing on that edge, may or may not take enable, so that edge or the next one arms.
        // Both keep phase 1 for max(count, 3) periods; no other edge may arm.
        if (magnitude(fall_ns - nearest_fall(fall_ns)) <= WINDOW_NS) begin
            candidates = 2;
            early_ns = nearest_fall(fall_ns) + LOW_NS + (periods - 1) * PERIOD_NS;
        end else begin
            candidates = 1;
            early_ns = next_fall(fall_ns) + LOW_NS + (periods - 1) * PERIOD_NS;
        end
        late_ns = candidates == 2 ? early_ns + PERIOD_NS : early_ns;

        #(late_ns + 3.0 * PERIOD_NS - $realtime);

        // READY EDGE
        matched_ns = -1.0;
        if (ready_rise_ns >= early_ns && ready_rise_ns <= early_ns + SLACK_NS) matched_ns = early_ns;
        if (ready_rise_ns >= late_ns && ready_rise_ns <= late_ns + SLACK_NS) matched_ns = late_ns;
        if (ready_rise_ns < 0.0) begin
            fail($sformatf("%s: ready never rose, expected at %0.3f ns", subject, early_ns));
            return;
        end
        if (matched_ns < 0.0) begin
            if (candidates == 2)
                fail($sformatf("%s: ready rose at %0.3f ns, expected at %0.3f or %0.3f ns", subject,
                               ready_rise_ns, early_ns, late_ns));
            else
                fail($sformatf("%s: ready rose at %0.3f ns, expected at %0.3f ns", subject,
                               ready_rise_ns, early_ns));
            return;
        end

        // PHASE 1 THROUGH THE EDGE
        phase2_ns = matched_ns + HIGH_NS;
        if (request_fall_ns < phase2_ns || request_fall_ns > phase2_ns + SLACK_NS) begin
            fail($sformatf("%s: phase_req first fell at %0.3f ns, expected at %0.3f ns", subject,
                           request_fall_ns, phase2_ns));
            return;
        end
        if (request_fall_ns - fall_ns < periods * PERIOD_NS)
            fail($sformatf("%s: phase 1 lasted %0.3f ns, under %0d periods", subject,
                           request_fall_ns - fall_ns, periods));

        // FIRST SAMPLE
        if (strobe_rise_ns < 0.0 || strobe_fall_ns < 0.0) begin
            fail($sformatf("%s: no sample after ready", subject));
            return;
        end
        if (strobe_rise_ns > request_fall_ns + P2_DELAY_NS + SLACK_NS)
            fail($sformatf("%s: first phase 2 began at %0.3f ns, expected at %0.3f ns", subject,
                           strobe_rise_ns, request_fall_ns + P2_DELAY_NS));
        if (strobe_fall_ns - strobe_rise_ns < LOW_NS - P2_DELAY_NS - SLACK_NS)
            fail($sformatf("%s: first phase 2 lasted %0.3f ns", subject, strobe_fall_ns - strobe_rise_ns));
        settled = readout.settled_v(dc_ff);
        error_pct = 100.0 * magnitude(first_vo - settled) / magnitude(settled - VREF_V);
        if (error_pct > LIMIT_PCT)
            fail($sformatf("%s: first sample %0.6f V, settled %0.6f V, error %0.4f %%", subject,
                           first_vo, settled, error_pct));
    endtask

    // LOW GLITCH CHECK
    // A low pulse shorter than the low phase cannot hold both the arming falling edge and the
    // releasing rising edge, so no count lets ready rise.
    task automatic low_glitch(input real start_ns, input real width_ns, input string label);
        integer rises_before;
        string subject;

        subject = $sformatf("pd low %0.1f ns from %0.3f ns (%s)", width_ns, start_ns, label);
        rises_before = ready_rises;
        #(start_ns - $realtime);
        lower_pd();
        #(width_ns);
        raise_pd();
        #(SLACK_NS);

        // RESET STATE
        // The register names survive the flow, so these probes read the RTL and the netlist.
        if (sequencer.armed !== 1'b0 || sequencer.released !== 1'b0 || sequencer.hold !== 1'b1
            || remaining !== 4'd0 || ready !== 1'b0 || phase_req !== 1'b1)
            fail($sformatf("%s: not in reset after it: armed %b released %b hold %b remaining %b ready %b phase_req %b",
                           subject, sequencer.armed, sequencer.released, sequencer.hold,
                           remaining, ready, phase_req));

        #(2.0 * PERIOD_NS);
        if (ready_rises != rises_before) fail($sformatf("%s: ready rose", subject));
    endtask

    // SCHEDULE
    // Every count from 0 to 15 wakes with pd mid-phase and near each clock edge; the glitches
    // run at counts 0 to 3, where ready rises soonest.
    real middles[2] = '{300.0, 800.0};
    real offsets[10] = '{-3.0, -1.0, 0.0, 1.0, 3.0, 597.0, 599.0, 600.0, 601.0, 603.0};
    real glitch_starts[4] = '{200.0, 700.0, 550.0, 950.0};
    real glitch_widths[4] = '{50.0, 100.0, 100.0, 100.0};
    real low_starts[5] = '{200.0, 500.0, 900.0, 605.0, 550.0};
    real low_widths[5] = '{50.0, 200.0, 200.0, 390.0, 390.0};
    integer setting;
    integer index;
    real base;

    initial begin
        // RESET
        // Raise pd from X after time zero: the RTL's registers reset on pd's edge, and an
        // initial value would give none.
        clear_record();
        #(1.0);
        raise_pd();
        #(2.0 * PERIOD_NS + 300.0 - $realtime);

        // COUNTS, PD MID-PHASE
        for (setting = 0; setting < 16; setting = setting + 1)
        for (index = 0; index < 2; index = index + 1) begin
            base = next_rise($realtime + PERIOD_NS);
            wake(setting, base + middles[index], "mid-phase");
            power_down(next_rise($realtime) + 300.0, "power-down");
        end

        // PD NEAR CLOCK EDGES
        for (index = 0; index < 10; index = index + 1)
        for (setting = 0; setting < 16; setting = setting + 1) begin
            base = next_rise($realtime + PERIOD_NS);
            wake(setting, base + offsets[index], "near an edge");
            power_down(next_rise($realtime) + 300.0, "power-down");
        end

        // PD HIGH GLITCHES WHILE RUNNING
        for (setting = 0; setting < 4; setting = setting + 1) begin
            base = next_rise($realtime + PERIOD_NS);
            wake(setting, base + 300.0, "before the glitches");
            for (index = 0; index < 4; index = index + 1) begin
                base = next_rise($realtime + PERIOD_NS);
                power_down(base + glitch_starts[index], "pd glitch while running");
                wake(setting, base + glitch_starts[index] + glitch_widths[index], "after a pd glitch");
            end
            power_down(next_rise($realtime) + 300.0, "power-down");
        end

        // PD LOW GLITCHES IN POWER-DOWN
        for (setting = 0; setting < 4; setting = setting + 1) begin
            count = setting;
            for (index = 0; index < 5; index = index + 1) begin
                base = next_rise($realtime + PERIOD_NS);
                low_glitch(base + low_starts[index], low_widths[index], "in power-down");
                base = next_rise($realtime + PERIOD_NS);
                wake(setting, base + 300.0, "after a low glitch");
                power_down(next_rise($realtime) + 300.0, "power-down");
            end
        end

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
