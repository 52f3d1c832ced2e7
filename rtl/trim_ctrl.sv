// ============================================================================
// trim_ctrl.sv              f0 trim register for bias_ref
// ============================================================================

`timescale 1ns / 10ps

// Inputs left open by a chip must be tied low. rst_n low then holds the
// reset code 7 (k = 1), and load low keeps the clock gate shut.
//
// The clock gate is the kit's sg13g2_lgcp_1, instanced rather than inferred,
// so that the gate appears in the RTL, the testbench and the equivalence run
// alike. The synthesis script would not infer one for a four-bit register.
// Its latch is open while clk is low, so load must be held around the rising
// edge that takes the code.

module trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous, active low
    input  logic       load,
    input  logic [3:0] code,    // c, code[3] most significant
    output logic [3:0] trim,    // bias_ref trim3..trim0, high: group to sink
    output logic [3:0] trimb    // bias_ref trimb3..trimb0, high: group to dump
);

    localparam logic [3:0] RESET_CODE = 4'd7;

    logic gclk;

    // clock gate
    sg13g2_lgcp_1 u_icg (
        .CLK  (clk),
        .GATE (load),
        .GCLK (gclk)
    );

    // Each line of a pair has its own flip-flop, so every control line
    // leaves a flip-flop output with no gate after it.
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            trim  <= RESET_CODE;
            trimb <= ~RESET_CODE;
        end else begin
            trim  <= code;
            trimb <= ~code;
        end
    end

endmodule
