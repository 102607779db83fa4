`timescale 1ns/1ps

// The sequencer is instantiated once as seq wake (...) below.
module crux_shunt (input real inp, inn, vdd, input logic clk, pd,
                   output real outp, outn, output logic ready);
    logic rst, ch, rst_bias, rst_hv, rst_rrl, flag, smp;
    /* seq spare (.clk(clk)); was removed */
endmodule
