// ============================================================================
// rtl/azot_ctrl_reset_tb.sv   Unknown outputs of azot_ctrl from time zero
// ============================================================================
`timescale 1ns / 1ps

module azot_ctrl_reset_tb;

    localparam time PERIOD = 200;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n;
    logic [4:0] trim_in;
    logic [4:0] trim;
    logic       ready;

    integer seed    = 4242;
    integer unknown = 0;
    integer samples = 0;

    azot_ctrl dut (.*);

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // ------------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------------
    // Every output bit is sampled four times a cycle from 1 ns on.

    initial begin
        #1;
        forever begin
            for (int bit_index = 0; bit_index < 5; bit_index++) begin
                samples = samples + 1;
                if ($isunknown(trim[bit_index]))
                    unknown = unknown + 1;
            end
            samples = samples + 1;
            if ($isunknown(ready))
                unknown = unknown + 1;
            #(PERIOD / 4);
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // The clock stands still for the first microsecond of reset, so the
    // outputs must come from the asynchronous reset alone.

    initial begin
        rst_n   <= 1'b0;
        trim_in <= 5'd21;

        #1000 clock_on = 1'b1;
        repeat (4) @(posedge clk);
        @(negedge clk);
        #50 rst_n = 1'b1;

        repeat (80) begin
            @(negedge clk);
            #10 trim_in = 5'($random(seed));
        end

        @(negedge clk);
        #30 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #40 rst_n = 1'b1;
        repeat (80) @(posedge clk);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
