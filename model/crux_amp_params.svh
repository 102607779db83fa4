// ==========================================================================
// crux_amp_params.svh : model parameters, generated
// ==========================================================================

// Written by scripts/model_bench.tcl from the block simulations at tt (schematic). Do not edit.

localparam real ALPHA_IN      = 8.478033765e-01;  // share of the Cin plate voltage at vg
localparam real ALPHA_FB      = 4.241712816e-02;  // share of the Cfb plate voltage at vg
localparam real A0            = 1.313441902e+09;  // opamp DC gain (V/V)
localparam real F_DOMINANT    = 9.920496258e-04;  // opamp dominant pole (Hz)
localparam real F_SECOND      = 9.929498286e+05;  // opamp second pole (Hz)
localparam real GM1           = 2.048016000e-04;  // first-stage transconductance (S)
localparam real GM5           = 1.468810000e-05;  // RRL output transconductance (S)
localparam real RRL_SHARE     = 1.167458000e-01;  // RRL integrator step per demodulated output step
localparam real VOD_HIGH      = 1.777736095e+00;  // highest differential output (V)
localparam real VOD_LOW       = -1.777734852e+00;  // lowest differential output (V)
localparam real VOUT_CM       = 9.197758000e-01;  // output common mode (V)
localparam real NOISE_DENSITY = 3.135219775e-08;  // input-referred white floor (V/rtHz)
localparam string PARAM_SOURCE = "block simulations at tt (schematic)";
