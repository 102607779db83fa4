// ==========================================================================
// model_tb.sv : model runs for the model bench and make model
// ==========================================================================

`timescale 1ns / 1ps

module model_tb #(
    parameter bit  NOISE = 1'b0,
    parameter real VOS1  = 0.0
);

    real  inp, inn, vdd;
    logic clk, pd;
    real  outp, outn;
    logic ready;

    crux_shunt #(
        .NOISE (NOISE),
        .VOS1  (VOS1)
    ) dut (.*);

    // ----------------------------------------------------------------------
    // Clock and settings
    // ----------------------------------------------------------------------

    localparam real CLK_HALF_NS = 312.5;
    localparam real PERIOD_NS   = 10000.0;

    initial clk = 1'b0;
    always #(CLK_HALF_NS) clk = ~clk;

    real    vcm, supply, level_ns, offset, amplitude, frequency, seconds;
    integer levels, out_file;
    string  mode, out_name;

    // ----------------------------------------------------------------------
    // Output mean over whole chopping periods
    // ----------------------------------------------------------------------

    real    vod_sum;
    integer vod_count;

    always @(posedge clk) begin
        vod_sum   = vod_sum + (outp - outn);
        vod_count = vod_count + 1;
    end

    task automatic mean_over(input real span_ns, output real mean);
        vod_sum   = 0.0;
        vod_count = 0;
        #(span_ns);
        mean = (vod_count > 0) ? vod_sum / vod_count : 0.0;
    endtask

    // ----------------------------------------------------------------------
    // Runs
    // ----------------------------------------------------------------------

    real    vid, mean, time_s;
    integer index, count;

    initial begin
        if (!$value$plusargs("mode=%s", mode))   mode     = "sweep";
        if (!$value$plusargs("out=%s", out_name)) out_name = "model.txt";
        if (!$value$plusargs("vdd=%f", supply))  supply   = 1.8;
        if (!$value$plusargs("vcm=%f", vcm))     vcm      = 2.5;
        $display("model_tb: parameters from %s", dut.u_amp.PARAM_SOURCE);
        out_file = $fopen(out_name, "w");
        if (out_file == 0) begin
            $display("model_tb: cannot open %s", out_name);
            $fatal(1);
        end

        // power-up with PD high, then release
        vdd = 0.0;
        inp = vcm;
        inn = vcm;
        pd  = 1'b1;
        #1000 vdd = supply;
        #4000 pd = 1'b0;

        wait (ready === 1'b1);
        #(2.0 * PERIOD_NS);

        if (mode == "sweep") begin
            // full scale in equal steps, each read over its last five periods
            if (!$value$plusargs("levels=%d", levels)) levels = 13;
            level_ns = 20.0 * PERIOD_NS;
            for (index = 0; index < levels; index++) begin
                vid = -30e-3 + 60e-3 * index / (levels - 1);
                inp = vcm + vid / 2.0;
                inn = vcm - vid / 2.0;
                #(level_ns - 5.0 * PERIOD_NS);
                mean_over(5.0 * PERIOD_NS, mean);
                $fdisplay(out_file, "%.9e %.9e", vid, mean);
            end
        end else if (mode == "record") begin
            // slow telemetry input, one output mean per chopping period
            if (!$value$plusargs("offset=%f", offset))       offset    = 10e-3;
            if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 5e-3;
            if (!$value$plusargs("frequency=%f", frequency)) frequency = 50.0;
            if (!$value$plusargs("seconds=%f", seconds))     seconds   = 1.0;
            count = $rtoi(seconds * 1e9 / PERIOD_NS);
            for (index = 0; index < count; index++) begin
                time_s = index * PERIOD_NS * 1e-9;
                vid = offset + amplitude * $sin(2.0 * 3.141592653589793 * frequency * time_s);
                inp = vcm + vid / 2.0;
                inn = vcm - vid / 2.0;
                mean_over(PERIOD_NS, mean);
                $fdisplay(out_file, "%.6e %.9e %.9e", time_s, vid, mean);
            end
        end else begin
            $display("model_tb: unknown mode %s", mode);
            $fatal(1);
        end

        $fclose(out_file);
        $display("model_tb: done");
        $finish;
    end

endmodule
