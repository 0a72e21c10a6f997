// Real-number model of the hinge-sense readout: charge transfer, offset, settling and noise of one sample.
`timescale 1ns / 1ps

module hs_readout #(
    // TRANSFER
    parameter real VREF_V = 0.9,           // output reference
    parameter real VR_V = 0.9,             // drive step
    parameter real C2_FF = 200.0,          // feedback capacitance
    parameter real VOS_MV = 0.0,           // output offset at dC = 0
    parameter real BETA = 0.06,            // phase-2 feedback factor, C2 over all of sense
    parameter real LOOP_GAIN = 400.0,      // phase-2 loop gain at low frequency, V/V
    parameter real GAIN_K2 = 0.0,          // OTA input against output move, second order, 1/V
    parameter real GAIN_K3 = 0.0,          // third order, 1/V^2

    // TIMING
    parameter real TAU_NS = 50.0,          // phase-2 loop time constant
    parameter real P2_DELAY_NS = 5.0,      // phase_req falling to phase 2 closed
    parameter real STROBE_DELAY_NS = 1.0,  // phase_req rising to strobe falling

    // NOISE
    parameter bit NOISE = 1'b1,
    parameter integer SEED = 1,
    parameter real TEMP_C = 27.0,
    parameter real SENSOR_FF = 0.0,        // C_X + C_R, given by the bench
    parameter real CSENSE_FF = 2500.0,     // everything on sense in phase 2
    parameter real NOISE_P1_UV = 0.0,      // OTA noise held on sense at the end of phase 1
    parameter real NOISE_P2_UV = 0.0       // OTA noise at vout in phase 2
) (
    input  logic pd,
    input  logic phase_req,
    input  real  dc_ff,
    output logic p1,
    output logic p2,
    output logic strobe,
    output real  vout,
    output real  vo                        // vout as strobe begins to fall
);

    localparam real BOLTZMANN = 1.380649e-23;

    integer seed = SEED;
    integer epoch = 0;
    real start_v;
    real final_v;
    real phase2_start_ns;

    // UNIT GAUSSIAN
    // $dist_normal returns an integer, so it draws in millionths.
    function automatic real gaussian();
        gaussian = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // OUTPUT NOISE OF ONE SAMPLE
    // kT/C of C2 and the sensor, and the OTA's phase-1 noise, are charges held on sense that C2
    // turns into volts; the phase-2 noise adds at vout.
    function automatic real noise_v();
        real ktc_coulomb;
        real held_phase1_v;
        ktc_coulomb = $sqrt(BOLTZMANN * (TEMP_C + 273.15) * (C2_FF + SENSOR_FF) * 1.0e-15);
        held_phase1_v = NOISE_P1_UV * 1.0e-6 * CSENSE_FF / C2_FF;
        noise_v = ktc_coulomb / (C2_FF * 1.0e-15) * gaussian()
                + held_phase1_v * gaussian()
                + NOISE_P2_UV * 1.0e-6 * gaussian();
    endfunction

    // SETTLED OUTPUT
    // Charge balance on sense in phase 2: C2 x = dC VR - (C2 / BETA) e(x), where x is the output's
    // move from its level at dC = 0 and e(x) the OTA's input for it,
    // e(x) = (x + GAIN_K2 x^2 + GAIN_K3 x^3) / A0 with A0 = LOOP_GAIN / BETA.
    function automatic real settled_v(input real imbalance_ff);
        real ideal;
        real open_loop;
        real move;
        real input_v;
        real input_slope;
        ideal = imbalance_ff * VR_V / C2_FF;
        open_loop = LOOP_GAIN / BETA;
        move = ideal;

        // Newton steps; the correction is a fraction of a percent, so a few suffice.
        repeat (6) begin
            input_v = (move + GAIN_K2 * move * move + GAIN_K3 * move * move * move) / open_loop;
            input_slope = (1.0 + 2.0 * GAIN_K2 * move + 3.0 * GAIN_K3 * move * move) / open_loop;
            move = move - (move + input_v / BETA - ideal) / (1.0 + input_slope / BETA);
        end

        settled_v = VREF_V + VOS_MV * 1.0e-3 + move;
        if (NOISE) settled_v = settled_v + noise_v();
    endfunction

    // POWER-DOWN
    // The OTA is off and the phases are held in phase 1; the model gives no output then.
    always @(pd) begin
        epoch = epoch + 1;
        p2 = 1'b0;
        strobe = 1'b0;
        p1 = 1'b1;
        vout = pd ? 0.0 : VREF_V;
    end

    // PHASE 2
    always @(negedge phase_req) begin : phase2
        integer mine;
        epoch = epoch + 1;
        mine = epoch;
        if (!pd) begin
            p1 = 1'b0;
            #(P2_DELAY_NS);
            if (mine == epoch && !pd && !phase_req) begin
                start_v = vout;
                final_v = settled_v(dc_ff);
                phase2_start_ns = $realtime;
                p2 = 1'b1;
                strobe = 1'b1;
            end
        end
    end

    // SAMPLE AND PHASE 1
    // The loop settles exponentially from the phase-1 level. Phase 1 puts vout back at vref,
    // since C2 then holds the OTA's offset and the output stays at its reference.
    always @(posedge phase_req) begin : phase1
        integer mine;
        epoch = epoch + 1;
        mine = epoch;
        if (!pd && strobe) begin
            #(STROBE_DELAY_NS);
            if (mine == epoch) begin
                vo = final_v + (start_v - final_v) * $exp(-($realtime - phase2_start_ns) / TAU_NS);
                strobe = 1'b0;
                p2 = 1'b0;
                p1 = 1'b1;
                vout = VREF_V;
            end
        end
    end

    initial begin
        p1 = 1'b1;
        p2 = 1'b0;
        strobe = 1'b0;
        vout = 0.0;
        vo = 0.0;
        if (NOISE && SENSOR_FF <= 0.0) begin
            $display("hs_readout: SENSOR_FF must be given for a model with noise");
            $fatal(1);
        end
    end

endmodule
