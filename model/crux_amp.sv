// ==========================================================================
// crux_amp.sv : real-number model of the chopped analog path
// ==========================================================================

`timescale 1ns / 1ps

module crux_amp #(
    parameter bit     NOISE = 1'b1,
    parameter int     SEED  = 1,
    parameter real    VOS1  = 0.0
) (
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

    // ----------------------------------------------------------------------
    // Parameters from the block simulations
    // ----------------------------------------------------------------------

    // bridge, opamp, RRL, swing and noise
    `include "crux_amp_params.svh"

    // Four steps per 1.6 MHz clock period
    localparam real DT_NS = 156.25;
    localparam real DT    = DT_NS * 1e-9;
    localparam real PI    = 3.141592653589793;

    localparam real K_DOMINANT = 1.0 - $exp(-2.0 * PI * F_DOMINANT * DT);
    localparam real K_SECOND   = 1.0 - $exp(-2.0 * PI * F_SECOND * DT);

    // white density over the Nyquist band of the step
    localparam real NOISE_RMS = NOISE_DENSITY / $sqrt(2.0 * DT);

    // ----------------------------------------------------------------------
    // State
    // ----------------------------------------------------------------------

    real    stage1;          // dominant-pole state, V differential at the output
    real    vod;             // differential output
    real    vod_last;
    real    rrl_int;         // RRL integrator, V differential
    real    rrl_held;        // value held ahead of Gm5
    integer seed_state;

    initial begin
        stage1     = 0.0;
        vod        = 0.0;
        vod_last   = 0.0;
        rrl_int    = 0.0;
        rrl_held   = 0.0;
        seed_state = SEED;
        voutp      = 0.0;
        voutn      = 0.0;
    end

    function automatic real clip(input real value);
        if (value > VOD_HIGH) return VOD_HIGH;
        if (value < VOD_LOW)  return VOD_LOW;
        return value;
    endfunction

    // ----------------------------------------------------------------------
    // RRL hold: the sample passes to Gm5 when the strobe falls
    // ----------------------------------------------------------------------

    always @(negedge smp or posedge rst_rrl or posedge pd)
        if (rst_rrl || pd) rrl_held = 0.0;
        else               rrl_held = rrl_int;

    // ----------------------------------------------------------------------
    // Signal path, one step
    // ----------------------------------------------------------------------

    real m, vid, vg, current1, u;

    always #(DT_NS) begin
        m   = ch ? -1.0 : 1.0;
        vid = vinp - vinn;
        if (NOISE)
            vid = vid + NOISE_RMS * 1e-6 * $dist_normal(seed_state, 0, 1000000);

        // bridge: input chopper on Cin, CH_fb crossing the outputs onto Cfb
        vg = ALPHA_IN * m * vid - ALPHA_FB * m * vod;

        // stage 1 with its offset and the RRL correction, then CH_out
        current1 = GM1 * (vg + VOS1) - GM5 * rrl_held;
        u        = m * current1 / GM1;

        if (pd || rst_bias) begin
            stage1 = 0.0;
            vod    = 0.0;
        end else begin
            stage1 = clip(stage1 + K_DOMINANT * (A0 * u - stage1));
            vod    = clip(vod + K_SECOND * (stage1 - vod));
        end

        // RRL: the output slope through Cs, demodulated onto Cint
        if (pd || rst_rrl) rrl_int = 0.0;
        else               rrl_int = rrl_int + RRL_SHARE * m * (vod - vod_last);
        vod_last = vod;

        voutp = pd ? 0.0 : VOUT_CM + 0.5 * vod;
        voutn = pd ? 0.0 : VOUT_CM - 0.5 * vod;
    end

endmodule
