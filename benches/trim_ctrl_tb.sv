// ============================================================================
// trim_ctrl_tb.sv           self-checking testbench of trim_ctrl
// ============================================================================

`timescale 1ns / 10ps

module trim_ctrl_tb;

    localparam real        HALF_PERIOD = 10.0;
    localparam logic [3:0] RESET_CODE  = 4'd7;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       load  = 1'b0;
    logic [3:0] code  = 4'd0;
    logic [3:0] trim;
    logic [3:0] trimb;

    int failures = 0;
    int checks   = 0;
    int gated_edges = 0;

    trim_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .load  (load),
        .code  (code),
        .trim  (trim),
        .trimb (trimb)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // edges that reach the flip-flops
    always @(posedge dut.gclk) gated_edges++;

    task automatic expect_code(input logic [3:0] expected, input string what);
        checks++;
        if (trim !== expected || trimb !== ~expected) begin
            failures++;
            $display("FAIL %s: trim %b trimb %b, expected %b %b",
                     what, trim, trimb, expected, ~expected);
        end
    endtask

    task automatic expect_edges(input int expected, input int seen, input string what);
        checks++;
        if (seen != expected) begin
            failures++;
            $display("FAIL %s: %0d gated clock edges, expected %0d", what, seen, expected);
        end
    endtask

    // Inputs change on the falling edge, half a period from the rising
    // edge that samples them.
    task automatic load_code(input logic [3:0] value);
        @(negedge clk);
        code = value;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
    endtask

    initial begin
        int edges_before;

        // reset value
        #3 rst_n = 1'b0;
        #1 expect_code(RESET_CODE, "reset value");
        repeat (2) @(posedge clk);
        expect_code(RESET_CODE, "reset held over clock edges");
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #1 expect_code(RESET_CODE, "reset code after release");

        // every code, loaded and read back
        for (int value = 0; value < 16; value++) begin
            load_code(value[3:0]);
            expect_code(value[3:0], $sformatf("code %0d loaded", value));
        end

        // load low holds the code while code moves, with the gate shut
        load_code(4'd5);
        edges_before = gated_edges;
        for (int value = 0; value < 16; value++) begin
            @(negedge clk);
            code = value[3:0];
            @(posedge clk);
            #1 expect_code(4'd5, $sformatf("code 5 held, code input %0d", value));
        end
        expect_edges(0, gated_edges - edges_before, "load low for 16 cycles");

        // the gate passes exactly one edge a load
        edges_before = gated_edges;
        load_code(4'd12);
        load_code(4'd3);
        load_code(4'd9);
        expect_edges(3, gated_edges - edges_before, "three loads");
        expect_code(4'd9, "last of three loads");

        // reset asserted while load is high, mid-way through the low phase
        @(negedge clk);
        code = 4'd14;
        load = 1'b1;
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        #1 expect_code(RESET_CODE, "reset during a load");
        @(posedge clk);
        #1 expect_code(RESET_CODE, "reset dominates the load edge");
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #1 expect_code(4'd14, "load after reset release");
        @(negedge clk);
        load = 1'b0;

        // reset in a loaded, idle part
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        #1 expect_code(RESET_CODE, "reset while idle");
        #(HALF_PERIOD) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 expect_code(RESET_CODE, "reset code kept after idle release");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a hung bench prints no figure
    initial begin
        #100000;
        $display("FAIL testbench timed out");
        $fatal(1);
    end

endmodule
