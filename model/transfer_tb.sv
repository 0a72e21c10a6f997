// Transfer of the readout model under the sequencer: one line of dC and output a sample.
`timescale 1ns / 1ps

module transfer_tb #(
    parameter real VREF_V = 0.9,
    parameter real VR_V = 0.9,
    parameter real C2_FF = 200.0,
    parameter real VOS_MV = 0.0,
    parameter real BETA = 0.06,
    parameter real LOOP_GAIN = 400.0,
    parameter real GAIN_K2 = 0.0,
    parameter real GAIN_K3 = 0.0,
    parameter real TAU_NS = 50.0,
    parameter real P2_DELAY_NS = 5.0,
    parameter real STROBE_DELAY_NS = 1.0,
    parameter bit NOISE = 1'b0,
    parameter integer SEED = 1,
    parameter real TEMP_C = 27.0,
    parameter real SENSOR_FF = 0.0,
    parameter real CSENSE_FF = 2500.0,
    parameter real NOISE_P1_UV = 0.0,
    parameter real NOISE_P2_UV = 0.0,
    parameter real PERIOD_NS = 1000.0,
    parameter real HIGH_NS = 600.0
);

    logic clk = 1'b0;
    logic pd;
    logic [3:0] count = 4'd1;
    logic phase_req;
    logic ready;
    logic p1;
    logic p2;
    logic strobe;
    real dc_ff = 0.0;
    real vout;
    real vo;

    hs_sequencer sequencer (
        .clk(clk), .pd(pd), .count(count), .phase_req(phase_req), .ready(ready)
    );

    hs_readout #(
        .VREF_V(VREF_V), .VR_V(VR_V), .C2_FF(C2_FF), .VOS_MV(VOS_MV), .BETA(BETA),
        .LOOP_GAIN(LOOP_GAIN), .GAIN_K2(GAIN_K2), .GAIN_K3(GAIN_K3), .TAU_NS(TAU_NS), .P2_DELAY_NS(P2_DELAY_NS), .STROBE_DELAY_NS(STROBE_DELAY_NS),
        .NOISE(NOISE), .SEED(SEED), .TEMP_C(TEMP_C), .SENSOR_FF(SENSOR_FF),
        .CSENSE_FF(CSENSE_FF),
        .NOISE_P1_UV(NOISE_P1_UV), .NOISE_P2_UV(NOISE_P2_UV)
    ) readout (
        .pd(pd), .phase_req(phase_req), .dc_ff(dc_ff), .p1(p1), .p2(p2), .strobe(strobe),
        .vout(vout), .vo(vo)
    );

    // CLOCK
    // 1 MHz by default, high for phase 1, as the transistor benches drive it
    initial forever begin
        clk = 1'b1;
        #(HIGH_NS);
        clk = 1'b0;
        #(PERIOD_NS - HIGH_NS);
    end

    // SCHEDULE
    // Each step holds for a number of samples; the first samples after pd falls are skipped,
    // as the transistor sweep skips its wake-up.
    integer steps = 11;
    integer per_step = 1;
    integer skip = 2;
    real low_ff;
    real high_ff;
    integer file;
    integer sample = 0;
    integer step = 0;
    string out;

    function automatic real level(input integer index);
        level = steps > 1 ? low_ff + (high_ff - low_ff) * index / (steps - 1) : low_ff;
    endfunction

    initial begin
        void'($value$plusargs("steps=%d", steps));
        void'($value$plusargs("per_step=%d", per_step));
        void'($value$plusargs("skip=%d", skip));
        if (!$value$plusargs("low_ff=%f", low_ff) || !$value$plusargs("high_ff=%f", high_ff)) begin
            $display("transfer_tb: +low_ff and +high_ff are missing");
            $fatal(1);
        end
        if (!$value$plusargs("out=%s", out)) begin
            $display("transfer_tb: +out=FILE is missing");
            $fatal(1);
        end
        file = $fopen(out, "w");
        if (file == 0) begin
            $display("transfer_tb: cannot write %s", out);
            $fatal(1);
        end
        dc_ff = level(0);

        // The sequencer resets on the rising edge of pd alone.
        pd = 1'bx;
        #1 pd = 1'b1;
        #199 pd = 1'b0;
    end

    // SAMPLES
    always @(negedge strobe) begin
        if (sample >= skip) begin
            $fwrite(file, "%.6f %.9f\n", dc_ff, vo);
            if ((sample - skip + 1) % per_step == 0) begin
                step = step + 1;
                if (step == steps) begin
                    $fclose(file);
                    $finish;
                end
                dc_ff = level(step);
            end
        end
        sample = sample + 1;
    end

endmodule
