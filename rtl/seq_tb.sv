// ==========================================================================
// seq_tb.sv : self-checking testbench of the wake-up sequencer
// ==========================================================================

`timescale 1ns/1ps

`ifndef SEQ_INST
`define SEQ_INST sequencer
`endif

`define SEQ dut.`SEQ_INST

module seq_tb;

    // ----------------------------------------------------------------------
    // Design values
    // ----------------------------------------------------------------------

    // Kept apart from the parameters of seq, so that a wrong count there
    // shows up as a difference.
    localparam int      N_RST         = 2;
    localparam int      N_RDY         = 9;
    localparam int      SYNC_CYCLES   = 2;
    localparam int      CHOP_CYCLES   = 16;
    localparam int      RELEASE_CYCLE = SYNC_CYCLES + N_RST * CHOP_CYCLES + CHOP_CYCLES / 4;
    localparam int      READY_CYCLE   = SYNC_CYCLES + N_RDY * CHOP_CYCLES;
    localparam realtime CLK_PERIOD    = 625.0;
    localparam realtime CHOP_PERIOD   = CHOP_CYCLES * CLK_PERIOD;
    localparam realtime TOLERANCE     = 0.01;
    localparam real     VDD           = 1.8;
    localparam int      MAX_WAKE      = 400;
    localparam int      REPORT_MAX    = 30;

    // ----------------------------------------------------------------------
    // Device under test
    // ----------------------------------------------------------------------

    real  inp, inn, vdd;
    logic clk, pd;
    real  outp, outn;
    logic ready;

    crux_shunt dut (
        .inp   (inp),
        .inn   (inn),
        .vdd   (vdd),
        .clk   (clk),
        .pd    (pd),
        .outp  (outp),
        .outn  (outn),
        .ready (ready)
    );

    initial clk = 1'b0;
    always #(CLK_PERIOD / 2) clk = ~clk;

    // ----------------------------------------------------------------------
    // Check bookkeeping
    // ----------------------------------------------------------------------

    int failures = 0;
    int checks   = 0;

    task automatic check(input string name, input logic actual, input logic wanted);
        checks++;
        if (actual !== wanted) begin
            failures++;
            if (failures <= REPORT_MAX)
                $display("FAIL %t: %s is %b, expected %b", $realtime, name, actual, wanted);
        end
    endtask

    task automatic check_time(input string name, input realtime actual, input realtime wanted);
        checks++;
        if (actual < wanted - TOLERANCE || actual > wanted + TOLERANCE) begin
            failures++;
            if (failures <= REPORT_MAX)
                $display("FAIL %t: %s is %0.3f ns, expected %0.3f ns", $realtime, name, actual, wanted);
        end
    endtask

    task automatic check_window(input string name, input realtime actual,
                                input realtime low, input realtime high);
        checks++;
        if (actual <= low || actual > high) begin
            failures++;
            if (failures <= REPORT_MAX)
                $display("FAIL %t: %s is %0.3f ns, expected %0.3f to %0.3f ns",
                         $realtime, name, actual, low, high);
        end
    endtask

    task automatic check_count(input string name, input int actual, input int wanted);
        checks++;
        if (actual != wanted) begin
            failures++;
            if (failures <= REPORT_MAX)
                $display("FAIL %t: %s is %0d, expected %0d", $realtime, name, actual, wanted);
        end
    endtask

    // ----------------------------------------------------------------------
    // Reference sequence
    // ----------------------------------------------------------------------

    // cycle counts the clock edges that seq has seen since its reset fell,
    // and each expected output is a function of that count alone.

    function automatic logic expect_ch(input int cycle);
        return cycle >= SYNC_CYCLES &&
               (cycle - SYNC_CYCLES) % CHOP_CYCLES >= CHOP_CYCLES / 2;
    endfunction

    function automatic logic expect_rst_bias(input int cycle);
        return cycle < RELEASE_CYCLE;
    endfunction

    function automatic logic expect_rst_hv(input int cycle);
        return cycle >= SYNC_CYCLES && expect_rst_bias(cycle);
    endfunction

    function automatic logic expect_ready(input int cycle);
        return cycle >= READY_CYCLE;
    endfunction

    function automatic logic expect_smp(input int cycle);
        int step;
        step = (cycle - SYNC_CYCLES) % (CHOP_CYCLES / 2);
        return cycle > SYNC_CYCLES && step >= 1 && step <= 3;
    endfunction

    int cycle    = 0;
    bit checking = 1'b0;

    always @(posedge `SEQ.clk or posedge `SEQ.rst)
        if (`SEQ.rst) cycle <= 0;
        else          cycle <= cycle + 1;

    always @(posedge `SEQ.clk)
        if (`SEQ.rst === 1'b1) checking <= 1'b1;

    // Outputs are compared in the middle of each clock cycle, once the
    // reset has been seen with a clock edge.
    always @(negedge `SEQ.clk)
        if (checking) begin
            check("ch",       `SEQ.ch,       expect_ch(cycle));
            check("rst_bias", `SEQ.rst_bias, expect_rst_bias(cycle));
            check("rst_rrl",  `SEQ.rst_rrl,  expect_rst_bias(cycle));
            check("rst_hv",   `SEQ.rst_hv,   expect_rst_hv(cycle));
            check("ready",    `SEQ.ready,    expect_ready(cycle));
            check("smp",      `SEQ.smp,      expect_smp(cycle));
            check("READY",    ready,         expect_ready(cycle) && !pd);
        end

    // ----------------------------------------------------------------------
    // Edge timing
    // ----------------------------------------------------------------------

    realtime reset_fall    = 0;
    realtime ch_edge       = -1;
    realtime ch_rise       = -1;
    realtime smp_fall      = -1;
    int      ch_rises      = 0;
    int      ch_falls      = 0;
    int      period_checks = 0;
    int      releases      = 0;
    int      wakes         = 0;

    always @(posedge `SEQ.rst) begin
        ch_edge  = -1;
        ch_rise  = -1;
        ch_rises = 0;
        ch_falls = 0;
    end

    always @(negedge `SEQ.rst)
        reset_fall = $realtime;

    // ch at 100 kHz and 50 % duty, timed from edge to edge
    always @(posedge `SEQ.ch)
        if (!`SEQ.rst) begin
            if (ch_rise >= 0) begin
                check_time("ch period", $realtime - ch_rise, CHOP_PERIOD);
                period_checks++;
            end
            ch_rise = $realtime;
            ch_edge = $realtime;
            ch_rises++;
        end

    always @(negedge `SEQ.ch)
        if (!`SEQ.rst) begin
            check_time("ch high time", $realtime - ch_rise, CHOP_PERIOD / 2);
            ch_edge = $realtime;
            ch_falls++;
        end

    // smp rises one clock after each ch edge and falls three clocks later
    always @(posedge `SEQ.smp)
        if (!`SEQ.rst && ch_edge >= 0)
            check_time("smp rise after ch edge", $realtime - ch_edge, CLK_PERIOD);

    always @(negedge `SEQ.smp)
        if (!`SEQ.rst) begin
            smp_fall = $realtime;
            if (ch_edge >= 0)
                check_time("smp fall after ch edge", $realtime - ch_edge, CHOP_PERIOD / 4);
        end

    // reset release after N_RST chopping periods, in mid half-period, with smp
    always @(negedge `SEQ.rst_bias)
        if (!`SEQ.rst) begin
            releases++;
            check_count("ch periods in reset", ch_rises, N_RST);
            check_time("release after ch edge", $realtime - ch_edge, CHOP_PERIOD / 4);
            // The reset falls between two clock edges, so a count from it
            // is known to within one clock.
            check_window("release after reset", $realtime - reset_fall,
                         (RELEASE_CYCLE - 1) * CLK_PERIOD, RELEASE_CYCLE * CLK_PERIOD);
            #1;
            check("rst_rrl at release", `SEQ.rst_rrl, 1'b0);
            check_time("smp fall at release", smp_fall, $realtime - 1);
        end

    // ready after N_RDY chopping periods, with a falling edge of ch
    always @(posedge `SEQ.ready)
        if (!`SEQ.rst) begin
            wakes++;
            check_window("ready after reset", $realtime - reset_fall,
                         (READY_CYCLE - 1) * CLK_PERIOD, READY_CYCLE * CLK_PERIOD);
            #1;
            check_count("ch periods before ready", ch_falls, N_RDY);
            check_time("ready after ch edge", $realtime - ch_edge, 1);
        end

    // ----------------------------------------------------------------------
    // Power-down
    // ----------------------------------------------------------------------

    // PD resets seq at once, with no clock edge needed.
    always @(posedge pd) begin
        #20;
        check("rst in power-down",      `SEQ.rst,      1'b1);
        check("ch in power-down",       `SEQ.ch,       1'b0);
        check("rst_bias in power-down", `SEQ.rst_bias, 1'b1);
        check("rst_rrl in power-down",  `SEQ.rst_rrl,  1'b1);
        check("rst_hv in power-down",   `SEQ.rst_hv,   1'b0);
        check("smp in power-down",      `SEQ.smp,      1'b0);
        check("ready in power-down",    `SEQ.ready,    1'b0);
        check("READY in power-down",    ready,         1'b0);
    end

    // The reset falls within one clock of the release of PD.
    always @(negedge pd) begin
        #(CLK_PERIOD);
        if (vdd > 0.9 * VDD)
            check("rst one clock after PD", `SEQ.rst, 1'b0);
    end

    // ----------------------------------------------------------------------
    // Stimulus
    // ----------------------------------------------------------------------

    // PD and supply steps land 200 ns after a clock edge, clear of the next.
    task automatic after_clocks(input int count);
        repeat (count) @(posedge clk);
        #200;
    endtask

    task automatic wait_ready(input string scenario);
        int count;
        count = 0;
        while (ready !== 1'b1 && count < MAX_WAKE) begin
            @(negedge clk);
            count++;
        end
        checks++;
        if (ready !== 1'b1) begin
            failures++;
            $display("FAIL %t: READY never rose in %s", $realtime, scenario);
        end
        after_clocks(3 * CHOP_CYCLES);
    endtask

    task automatic power_down(input realtime length);
        pd = 1'b1;
        #(length);
        pd = 1'b0;
    endtask

    int steps;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        inp = 2.51;
        inn = 2.50;
        vdd = 0.0;
        pd  = 1'b0;

        // power-on: supply ramp of 20 us with PD low
        #200;
        for (steps = 1; steps <= 2000; steps++) begin
            #10 vdd = VDD * steps / 2000.0;
            if (steps == 500)
                check("rst at half a volt", `SEQ.rst, 1'b1);
        end
        for (steps = 0; steps < 2 * CHOP_CYCLES && `SEQ.rst !== 1'b0; steps++)
            @(negedge clk);
        check("rst after the ramp", `SEQ.rst, 1'b0);
        wait_ready("power-on");

        // power-down of 20 us
        power_down(20000);
        wait_ready("wake after 20 us");

        // PD pulse of one clock after READY
        power_down(CLK_PERIOD);
        wait_ready("wake after one clock");

        // PD during the reset count
        after_clocks(2 * CHOP_CYCLES);
        power_down(20000);
        after_clocks(SYNC_CYCLES + CHOP_CYCLES);
        check("rst_bias before the second PD", `SEQ.rst_bias, 1'b1);
        power_down(2000);
        wait_ready("PD during the reset");

        // PD during the ready count
        power_down(20000);
        after_clocks(SYNC_CYCLES + (N_RST + 2) * CHOP_CYCLES);
        check("rst_bias before PD in the ready count", `SEQ.rst_bias, 1'b0);
        check("READY before PD in the ready count",    ready,         1'b0);
        power_down(5000);
        wait_ready("PD during the ready count");

        // PD of 50 us after READY
        power_down(50000);
        wait_ready("wake after 50 us");

        check_count("READY rises", wakes, 6);
        check_count("reset releases", releases, 7);
        checks++;
        if (period_checks < 6 * N_RDY) begin
            failures++;
            $display("FAIL: %0d ch periods timed", period_checks);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
