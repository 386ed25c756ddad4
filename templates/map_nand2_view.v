// ============================================================================
// map_nand2_view.v   ABC's two-input view back onto nand3_1
// ============================================================================
module nand3_1_as_nand2 (
    input  A,
    input  B,
    output Y
);

    sky130_fd_sc_hd__nand3_1 _TECHMAP_REPLACE_ (
        .A(A),
        .B(B),
        .C(B),
        .Y(Y)
    );

endmodule
