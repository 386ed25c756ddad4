// ============================================================================
// foreign_module.v   a cell declared by the netlist itself
// ============================================================================
module check_case (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y
);

    wire inverted;

    local_inverter invert (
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

(* blackbox *)
module local_inverter (
    input  wire A,
    output wire Y
);
endmodule
