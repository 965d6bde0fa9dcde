// ---------------------------------------------------------------------------
// map_foreign_cell.v: design using a cell outside the mapping Liberty
// ---------------------------------------------------------------------------

(* blackbox *)
module sky130_fd_sc_hd__nand2_1 (input A, input B, output Y);
endmodule

module foreign_cell (
    input  a,
    input  b,
    input  c,
    output y0,
    output y1
);

    sky130_fd_sc_hd__nand2_1 nand_gate (.A(a), .B(b), .Y(y0));

    assign y1 = a | c;

endmodule
