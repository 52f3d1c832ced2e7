// ============================================================================
// trim_ctrl_cosim.sv        trim_ctrl on two buses for d_cosim
// ============================================================================

`timescale 1ns / 10ps

// d_cosim maps the first node of each bracket to the bus's most significant
// bit, so the bit order below is the order of the nodes in the deck.
module trim_ctrl_cosim (
    input  wire [6:0] digital_in,   // clk, rst_n, load, code[3:0]
    output wire [7:0] digital_out   // trim[3:0], trimb[3:0]
);

    trim_ctrl u_trim_ctrl (
        .clk   (digital_in[6]),
        .rst_n (digital_in[5]),
        .load  (digital_in[4]),
        .code  (digital_in[3:0]),
        .trim  (digital_out[7:4]),
        .trimb (digital_out[3:0])
    );

endmodule
