`timescale 1ns/1ps

// The sequencer is instantiated once as seq wake (...) below.
module crux_shunt (input real inp, inn, vdd, input logic clk, pd,
                   output real outp, outn, output logic ready);
    logic rst, ch, rst_bias, rst_hv, rst_rrl, flag, smp;
    /* seq spare (.clk(clk)); was removed */
    seq #(.N_RDY(9)) wake_sequencer (
        .clk(clk), .rst(rst), .ch(ch), .rst_bias(rst_bias), .rst_hv(rst_hv),
        .rst_rrl(rst_rrl), .ready(flag), .smp(smp));
endmodule
