// ==========================================================================
// seq.sv : wake-up sequencer and chopping clock divider
// ==========================================================================

module seq #(
    parameter int N_RST = 2,
    parameter int N_RDY = 9
) (
    input  logic clk,
    input  logic rst,
    output logic ch,
    output logic rst_bias,
    output logic rst_hv,
    output logic rst_rrl,
    output logic ready,
    output logic smp
);

    localparam int PERIOD_BITS = $clog2(N_RDY + 2);

    // ----------------------------------------------------------------------
    // Reset synchroniser
    // ----------------------------------------------------------------------

    logic [1:0] sync;
    logic       hold;

    always_ff @(posedge clk or posedge rst)
        if (rst) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};

    assign hold = ~sync[1];

    // ----------------------------------------------------------------------
    // Phase and period counters
    // ----------------------------------------------------------------------

    logic [3:0]             phase;
    logic [PERIOD_BITS-1:0] period;
    logic                   period_end;
    logic                   release_now;
    logic                   rst_bias_next;
    logic                   ready_next;

    assign period_end = (phase == 4'd15);

    always_ff @(posedge clk or posedge hold)
        if (hold) phase <= '0;
        else      phase <= phase + 4'd1;

    always_ff @(posedge clk or posedge hold)
        if (hold)                             period <= '0;
        else if (period_end && !ready_next)   period <= period + 1'b1;

    assign ch = phase[3];

    // ----------------------------------------------------------------------
    // RRL strobe
    // ----------------------------------------------------------------------

    // High while the counter reads 1 to 3 and 9 to 11, so it falls on the
    // edge that releases rst_bias.
    always_ff @(posedge clk or posedge hold)
        if (hold) smp <= 1'b0;
        else      smp <= (phase[2:0] < 3'd3);

    // ----------------------------------------------------------------------
    // Reset and ready flags
    // ----------------------------------------------------------------------

    // The release lands 4 clk cycles after a ch edge, in the middle of a half-period.
    assign release_now   = (period == PERIOD_BITS'(N_RST)) && (phase == 4'd3);
    assign rst_bias_next = rst_bias && !release_now;
    assign ready_next    = ready || (N_RDY == 0) ||
                           (period_end && (period == PERIOD_BITS'(N_RDY - 1)));

    always_ff @(posedge clk or posedge hold)
        if (hold) begin
            rst_bias <= 1'b1;
            rst_rrl  <= 1'b1;
            ready    <= 1'b0;
        end else begin
            rst_bias <= rst_bias_next;
            rst_rrl  <= rst_bias_next;
            ready    <= ready_next;
        end

    // rst_hv is reset by rst itself, not by hold, so that it can rise on the
    // same clk edge that ends the synchroniser.
    always_ff @(posedge clk or posedge rst)
        if (rst) rst_hv <= 1'b0;
        else     rst_hv <= sync[0] && rst_bias_next;

endmodule
