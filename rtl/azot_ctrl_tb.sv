// ============================================================================
// rtl/azot_ctrl_tb.sv   Self-checking testbench of azot_ctrl
// ============================================================================
`timescale 1ns / 1ps

module azot_ctrl_tb;

    localparam time PERIOD     = 200;
    localparam int  READY_EDGE = 64;
    localparam int  LOAD_EDGE  = 3;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [4:0] trim_in;
    logic [4:0] trim;
    logic       ready;

    integer seed     = 1729;
    integer failures = 0;
    integer checks   = 0;
    integer reported = 0;

    azot_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    // Rising edges are counted with rst_n high. The code is taken from the
    // third of them on, once the reset synchroniser has let go, and ready
    // is high from the 64th on.

    integer     edges       = 0;
    logic [4:0] model_trim  = '0;
    logic       model_ready = 1'b0;
    logic       ready_seen  = 1'b0;

    always @(negedge rst_n) begin
        edges       = 0;
        model_trim  = '0;
        model_ready = 1'b0;
    end

    always @(posedge clk)
        if (rst_n === 1'b1) begin
            edges = edges + 1;
            if (edges >= LOAD_EDGE)
                model_trim = trim_in;
            if (edges >= READY_EDGE)
                model_ready = 1'b1;
        end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input string where);
        checks = checks + 1;
        if (model_ready)
            ready_seen = 1'b1;
        if (trim !== model_trim || ready !== model_ready) begin
            failures = failures + 1;
            if (reported < 20) begin
                reported = reported + 1;
                $display("mismatch at %0t ns (%s): trim %b ready %b, expected %b %b",
                         $time, where, trim, ready, model_trim, model_ready);
            end
        end
    endtask

    always @(posedge clk) begin
        #1 check("after rise");
        #(PERIOD / 2 - 3) check("before fall");
    end

    always @(negedge clk) begin
        #1 check("after fall");
        #(PERIOD / 2 - 3) check("before rise");
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Codes change at one of four points of the cycle, two of them 1 ns
    // either side of the falling edge.
    task automatic step(input logic [4:0] code, input integer point);
        @(posedge clk);
        case (point)
            0: #(PERIOD / 4) trim_in = code;
            1: #(PERIOD / 2 - 1) trim_in = code;
            2: #(PERIOD / 2 + 1) trim_in = code;
            default: #(3 * PERIOD / 4) trim_in = code;
        endcase
    endtask

    task automatic random_steps(input integer count);
        repeat (count)
            step(5'($random(seed)), $unsigned($random(seed)) % 4);
    endtask

    task automatic assert_reset(input time delay);
        #(delay) rst_n = 1'b0;
        #1;
        checks = checks + 1;
        if (trim !== 5'd0 || ready !== 1'b0) begin
            failures = failures + 1;
            $display("reset not asserted at once at %0t ns", $time);
        end
    endtask

    localparam logic [49:0] DIRECTED = {5'd0, 5'd31, 5'd1, 5'd2, 5'd4,
                                        5'd8, 5'd16, 5'd21, 5'd10, 5'd0};

    initial begin
        rst_n   <= 1'b0;
        trim_in <= 5'd17;

        // First release in the hold phase
        repeat (3) @(posedge clk);
        @(negedge clk);
        #37 rst_n = 1'b1;

        // Directed codes, each at every change point
        for (int index = 0; index < 10; index++)
            for (int point = 0; point < 4; point++)
                step(DIRECTED[5 * index +: 5], point);

        random_steps(150);

        // Reset inside a hold, released in track
        @(negedge clk);
        assert_reset(60);
        random_steps(3);
        @(posedge clk);
        #50 rst_n = 1'b1;
        random_steps(120);

        // Reset inside a track, released 5 ns before a rising edge
        @(posedge clk);
        assert_reset(30);
        random_steps(2);
        @(negedge clk);
        #(PERIOD / 2 - 5) rst_n = 1'b1;
        random_steps(40);

        // Short reset pulse before ready
        @(negedge clk);
        assert_reset(20);
        #10 rst_n = 1'b1;
        random_steps(100);

        @(posedge clk);
        if (!ready_seen) begin
            failures = failures + 1;
            $display("ready never expected, the bench ran too short");
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
