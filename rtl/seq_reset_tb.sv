// ==========================================================================
// seq_reset_tb.sv : unknown sequencer outputs after reset
// ==========================================================================

`timescale 1ns/1ps

`ifndef SEQ_INST
`define SEQ_INST sequencer
`endif

`define SEQ_PD  dut_pd.`SEQ_INST
`define SEQ_POR dut_por.`SEQ_INST

module seq_reset_tb;

    localparam realtime CLK_PERIOD  = 625.0;
    localparam real     VDD         = 1.8;
    localparam int      MIN_SAMPLES = 200;

    // ----------------------------------------------------------------------
    // Two amplifiers, reset by PD and by the supply ramp
    // ----------------------------------------------------------------------

    real  inp = 2.51;
    real  inn = 2.50;
    real  vdd_pd = VDD;
    real  vdd_por = 0.0;
    logic clk = 1'b0;
    logic pd_pd = 1'b0;
    logic pd_por = 1'b0;
    real  outp_pd, outn_pd, outp_por, outn_por;
    logic ready_pd, ready_por;

    crux_shunt dut_pd (
        .inp   (inp),
        .inn   (inn),
        .vdd   (vdd_pd),
        .clk   (clk),
        .pd    (pd_pd),
        .outp  (outp_pd),
        .outn  (outn_pd),
        .ready (ready_pd)
    );

    crux_shunt dut_por (
        .inp   (inp),
        .inn   (inn),
        .vdd   (vdd_por),
        .clk   (clk),
        .pd    (pd_por),
        .outp  (outp_por),
        .outn  (outn_por),
        .ready (ready_por)
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    // ----------------------------------------------------------------------
    // Unknown bits
    // ----------------------------------------------------------------------

    function automatic int unknown_bits(input logic [6:0] bits);
        int count;
        count = 0;
        foreach (bits[i])
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // Counting starts once the reset has been seen with a clock edge.
    bit armed_pd  = 1'b0;
    bit armed_por = 1'b0;
    int samples_pd  = 0;
    int samples_por = 0;
    int unknown_pd  = 0;
    int unknown_por = 0;

    always @(posedge `SEQ_PD.clk)
        if (`SEQ_PD.rst === 1'b1) armed_pd <= 1'b1;

    always @(posedge `SEQ_POR.clk)
        if (`SEQ_POR.rst === 1'b1) armed_por <= 1'b1;

    always @(negedge clk) begin
        if (armed_pd) begin
            samples_pd++;
            unknown_pd += unknown_bits({`SEQ_PD.ch, `SEQ_PD.rst_bias, `SEQ_PD.rst_rrl,
                                        `SEQ_PD.rst_hv, `SEQ_PD.ready, `SEQ_PD.smp,
                                        ready_pd});
        end
        if (armed_por) begin
            samples_por++;
            unknown_por += unknown_bits({`SEQ_POR.ch, `SEQ_POR.rst_bias, `SEQ_POR.rst_rrl,
                                         `SEQ_POR.rst_hv, `SEQ_POR.ready, `SEQ_POR.smp,
                                         ready_por});
        end
    end

    // ----------------------------------------------------------------------
    // Stimulus
    // ----------------------------------------------------------------------

    int steps;

    initial begin
        #100 pd_pd = 1'b1;
        #10000 pd_pd = 1'b0;
    end

    initial begin
        #200;
        for (steps = 1; steps <= 2000; steps++)
            #10 vdd_por = VDD * steps / 2000.0;
    end

    initial begin
        #150000;
        $display("samples_pd = %0d", samples_pd);
        $display("samples_por = %0d", samples_por);
        $display("unknown_pd = %0d", unknown_pd);
        $display("unknown_por = %0d", unknown_por);
        if (samples_pd < MIN_SAMPLES || samples_por < MIN_SAMPLES)
            $display("reset test incomplete: no reset seen with a clock edge");
        else
            $display("reset_x = %0d", unknown_pd + unknown_por);
        $finish;
    end

endmodule
