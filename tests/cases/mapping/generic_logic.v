// ============================================================================
// generic_logic.v   unmapped logic beside written cells
// ============================================================================
module check_case (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y
);

    wire inverted;

    assign inverted = ~a;

    sky130_fd_sc_hd__inv_2 unused (
        .A(a),
        .Y()
    );

    sky130_fd_sc_hd__nand3_1 combine (
        .A(inverted),
        .B(b),
        .C(c),
        .Y(y)
    );

endmodule
