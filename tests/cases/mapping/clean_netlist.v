// ============================================================================
// clean_netlist.v   written cells only, a mapping check case
// ============================================================================
module check_case (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y
);

    wire inverted;

    sky130_fd_sc_hd__inv_2 invert (
        .A(a),
        .Y(inverted)
    );

    sky130_fd_sc_hd__nand3_1 combine (
        .A(inverted),
        .B(b),
        .C(c),
        .Y(y)
    );

endmodule
