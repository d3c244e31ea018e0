// ============================================================================
// rtl/azot_ctrl.sv   Trim register and ready counter of AZOT
// ============================================================================

module azot_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] trim_in,
    output logic [4:0] trim,
    output logic       ready
);

    localparam int CYCLES      = 64;
    localparam int SYNC_STAGES = 2;
    localparam int LAST        = CYCLES - SYNC_STAGES - 1;

    logic [SYNC_STAGES-1:0] reset_sync;
    logic                   reset_n;
    logic [5:0]             count;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    // rst_n comes from a macro pin with no fixed phase to clk, so it is
    // asserted at once and released on a clock edge, never inside a hold.
    // The two synchroniser edges are part of the 64 cycles to ready.

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[SYNC_STAGES-2:0], 1'b1};

    assign reset_n = reset_sync[SYNC_STAGES-1];

    // ------------------------------------------------------------------------
    // Trim register
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            trim <= '0;
        else
            trim <= trim_in;

    // ------------------------------------------------------------------------
    // Ready counter
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            count <= '0;
            ready <= 1'b0;
        end else if (!ready) begin
            count <= count + 6'd1;
            ready <= (count == 6'(LAST));
        end

endmodule
