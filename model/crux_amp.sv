// ==========================================================================
// crux_amp.sv : real-number model of the analog path
// ==========================================================================

`timescale 1ns / 1ps

module crux_amp (
    input  real  vinp,
    input  real  vinn,
    input  logic ch,
    input  logic smp,
    input  logic rst_bias,
    input  logic rst_rrl,
    input  logic pd,
    output real  voutp,
    output real  voutn
);

    localparam real CIN_UNITS = 20.0;
    localparam real CFB_UNITS = 1.0;
    localparam real VCM       = 0.9;

    real vod;

    always @* begin
        if (pd)            vod = 0.0;
        else if (rst_bias) vod = 0.0;
        else               vod = (CIN_UNITS / CFB_UNITS) * (vinp - vinn);
        voutp = pd ? 0.0 : VCM + vod / 2.0;
        voutn = pd ? 0.0 : VCM - vod / 2.0;
    end

endmodule
