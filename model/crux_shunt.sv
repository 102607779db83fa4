// ==========================================================================
// crux_shunt.sv : real-number model of the amplifier, top level
// ==========================================================================

`timescale 1ns / 1ps

module crux_shunt #(
    parameter bit  NOISE = 1'b1,
    parameter int  SEED  = 1,
    parameter real VOS1  = 0.0
) (
    input  real  inp,
    input  real  inn,
    input  real  vdd,
    input  logic clk,
    input  logic pd,
    output real  outp,
    output real  outn,
    output logic ready
);

    // ----------------------------------------------------------------------
    // Clock driver: power-on reset, PD hold and isolation
    // ----------------------------------------------------------------------

    // The power-on reset of clk_drv let go of srst at 1.5 V on a 20 us supply
    // ramp at tt (schematic). It is an RC delay, so a slower ramp releases it
    // lower; the threshold stands in for that delay.
    parameter real VDD_POR = 1.5;

    // pd_hold keeps the reset about 50 ns past the fall of PD while vddl comes up
    parameter real PD_HOLD_NS = 50.0;

    logic por;
    wire  pd_hold;
    logic rst;

    assign por = (vdd < VDD_POR);

    assign #(0, PD_HOLD_NS) pd_hold = pd;

    assign rst = pd_hold || por;

    // ----------------------------------------------------------------------
    // Sequencer
    // ----------------------------------------------------------------------

    logic ch_seq, rst_bias_seq, rst_hv_seq, rst_rrl_seq, ready_seq, smp_seq;

    seq u_seq (
        .clk      (clk),
        .rst      (rst),
        .ch       (ch_seq),
        .rst_bias (rst_bias_seq),
        .rst_hv   (rst_hv_seq),
        .rst_rrl  (rst_rrl_seq),
        .ready    (ready_seq),
        .smp      (smp_seq)
    );

    // isolation: the outputs stay parked until rst itself has fallen
    logic ch, smp, rst_bias, rst_rrl;

    assign ch       = rst ? 1'b0 : ch_seq;
    assign smp      = rst ? 1'b0 : smp_seq;
    assign rst_bias = rst ? 1'b1 : rst_bias_seq;
    assign rst_rrl  = rst ? 1'b1 : rst_rrl_seq;
    assign ready    = rst ? 1'b0 : ready_seq;

    // ----------------------------------------------------------------------
    // Analog path
    // ----------------------------------------------------------------------

    crux_amp #(
        .NOISE (NOISE),
        .SEED  (SEED),
        .VOS1  (VOS1)
    ) u_amp (
        .vinp     (inp),
        .vinn     (inn),
        .ch       (ch),
        .smp      (smp),
        .rst_bias (rst_bias),
        .rst_rrl  (rst_rrl),
        .pd       (pd || por),
        .voutp    (outp),
        .voutn    (outn)
    );

endmodule
