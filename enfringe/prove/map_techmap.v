// ---------------------------------------------------------------------------
// map_techmap.v: Yosys gates built from the Liberty's cells
// ---------------------------------------------------------------------------
// Read with one HAVE_ define per cell of the Liberty, so each gate takes the
// first form whose cells are at hand. A form built from other Yosys gates is
// mapped again in the next pass of techmap.
//
// Each chain ends in a form that needs an inverter and an OR or NOR, which
// mapping.py checks the Liberty for. That also keeps OR and NOR, which fall
// back on each other, from looping.
//
// No input is tied to a constant, so a spare mux or NOR input repeats a
// signal that makes it harmless.

// ---------------------------------------------------------------------------
// Inverter, buffer, OR and NOR
// ---------------------------------------------------------------------------

module \$_NOT_ (input A, output Y);
`ifdef HAVE_INV_1
    sky130_fd_sc_hd__inv_1   _TECHMAP_REPLACE_ (.A(A), .Y(Y));
`elsif HAVE_NOR3_1
    sky130_fd_sc_hd__nor3_1  _TECHMAP_REPLACE_ (.A(A), .B(A), .C(A), .Y(Y));
`else
    sky130_fd_sc_hd__a21oi_2 _TECHMAP_REPLACE_ (.A1(A), .A2(A), .B1(A), .Y(Y));
`endif
endmodule

module \$_BUF_ (input A, output Y);
`ifdef HAVE_BUF_8
    sky130_fd_sc_hd__buf_8 _TECHMAP_REPLACE_ (.A(A), .X(Y));
`else
    wire inverted;
    \$_NOT_ first_stage       (.A(A), .Y(inverted));
    \$_NOT_ _TECHMAP_REPLACE_ (.A(inverted), .Y(Y));
`endif
endmodule

// B high selects B itself, a high
module \$_OR_ (input A, input B, output Y);
`ifdef HAVE_MUX2_4
    sky130_fd_sc_hd__mux2_4 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(B), .X(Y));
`else
    wire neither;
    \$_NOR_ nor_stage         (.A(A), .B(B), .Y(neither));
    \$_NOT_ _TECHMAP_REPLACE_ (.A(neither), .Y(Y));
`endif
endmodule

module \$_NOR_ (input A, input B, output Y);
`ifdef HAVE_NOR3_1
    sky130_fd_sc_hd__nor3_1  _TECHMAP_REPLACE_ (.A(A), .B(B), .C(B), .Y(Y));
`elsif HAVE_A21OI_2
    sky130_fd_sc_hd__a21oi_2 _TECHMAP_REPLACE_ (.A1(A), .A2(A), .B1(B), .Y(Y));
`else
    wire either;
    \$_OR_  or_stage          (.A(A), .B(B), .Y(either));
    \$_NOT_ _TECHMAP_REPLACE_ (.A(either), .Y(Y));
`endif
endmodule

// ---------------------------------------------------------------------------
// AND forms
// ---------------------------------------------------------------------------

// B low selects B itself, a low
module \$_AND_ (input A, input B, output Y);
`ifdef HAVE_MUX2_4
    sky130_fd_sc_hd__mux2_4 _TECHMAP_REPLACE_ (.A0(B), .A1(A), .S(B), .X(Y));
`else
    wire a_low;
    wire b_low;
    \$_NOT_ a_inverter        (.A(A), .Y(a_low));
    \$_NOT_ b_inverter        (.A(B), .Y(b_low));
    \$_NOR_ _TECHMAP_REPLACE_ (.A(a_low), .B(b_low), .Y(Y));
`endif
endmodule

module \$_NAND_ (input A, input B, output Y);
    wire both;
    \$_AND_ and_stage         (.A(A), .B(B), .Y(both));
    \$_NOT_ _TECHMAP_REPLACE_ (.A(both), .Y(Y));
endmodule

// A & !B as the NOR of !A and B
module \$_ANDNOT_ (input A, input B, output Y);
    wire a_low;
    \$_NOT_ a_inverter        (.A(A), .Y(a_low));
    \$_NOR_ _TECHMAP_REPLACE_ (.A(a_low), .B(B), .Y(Y));
endmodule

// A | !B, where B low selects !B, a high
module \$_ORNOT_ (input A, input B, output Y);
    wire b_low;
    \$_NOT_ b_inverter (.A(B), .Y(b_low));
`ifdef HAVE_MUX2_4
    sky130_fd_sc_hd__mux2_4 _TECHMAP_REPLACE_ (.A0(b_low), .A1(A), .S(B), .X(Y));
`else
    \$_OR_ _TECHMAP_REPLACE_ (.A(A), .B(b_low), .Y(Y));
`endif
endmodule

// ---------------------------------------------------------------------------
// Three inputs
// ---------------------------------------------------------------------------

module \$_AOI3_ (input A, input B, input C, output Y);
`ifdef HAVE_A21OI_2
    sky130_fd_sc_hd__a21oi_2 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(C), .Y(Y));
`else
    wire both;
    \$_AND_ and_stage         (.A(A), .B(B), .Y(both));
    \$_NOR_ _TECHMAP_REPLACE_ (.A(both), .B(C), .Y(Y));
`endif
endmodule

// made by the extract step of map.ys from !(A | B | C)
module \$__NOR3_ (input A, input B, input C, output Y);
`ifdef HAVE_NOR3_1
    sky130_fd_sc_hd__nor3_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(C), .Y(Y));
`else
    wire either;
    \$_OR_  or_stage          (.A(B), .B(C), .Y(either));
    \$_NOR_ _TECHMAP_REPLACE_ (.A(A), .B(either), .Y(Y));
`endif
endmodule

module \$_MUX_ (input A, input B, input S, output Y);
`ifdef HAVE_MUX2_4
    sky130_fd_sc_hd__mux2_4 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
`else
    wire a_kept;
    wire b_kept;
    \$_ANDNOT_ a_stage           (.A(A), .B(S), .Y(a_kept));
    \$_AND_    b_stage           (.A(B), .B(S), .Y(b_kept));
    \$_OR_     _TECHMAP_REPLACE_ (.A(a_kept), .B(b_kept), .Y(Y));
`endif
endmodule

module \$_NMUX_ (input A, input B, input S, output Y);
    wire selected;
    \$_MUX_ mux_stage         (.A(A), .B(B), .S(S), .Y(selected));
    \$_NOT_ _TECHMAP_REPLACE_ (.A(selected), .Y(Y));
endmodule

// ---------------------------------------------------------------------------
// Exclusive OR
// ---------------------------------------------------------------------------

// a21oi_2 clears the output where both inputs are high, and where both are
// low through the NOR. Without it, B high selects !A.
module \$_XOR_ (input A, input B, output Y);
`ifdef HAVE_A21OI_2
    wire neither;
    \$_NOR_                  nor_stage         (.A(A), .B(B), .Y(neither));
    sky130_fd_sc_hd__a21oi_2 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(neither), .Y(Y));
`elsif HAVE_MUX2_4
    wire a_low;
    \$_NOT_                 a_inverter        (.A(A), .Y(a_low));
    sky130_fd_sc_hd__mux2_4 _TECHMAP_REPLACE_ (.A0(A), .A1(a_low), .S(B), .X(Y));
`else
    wire neither;
    wire both;
    \$_NOR_ nor_stage         (.A(A), .B(B), .Y(neither));
    \$_AND_ and_stage         (.A(A), .B(B), .Y(both));
    \$_NOR_ _TECHMAP_REPLACE_ (.A(neither), .B(both), .Y(Y));
`endif
endmodule

// A high passes B, and A low passes !(A | B), which is then !B
module \$_XNOR_ (input A, input B, output Y);
`ifdef HAVE_MUX2_4
    wire neither;
    \$_NOR_                 nor_stage         (.A(A), .B(B), .Y(neither));
    sky130_fd_sc_hd__mux2_4 _TECHMAP_REPLACE_ (.A0(neither), .A1(B), .S(A), .X(Y));
`else
    wire differ;
    \$_XOR_ xor_stage         (.A(A), .B(B), .Y(differ));
    \$_NOT_ _TECHMAP_REPLACE_ (.A(differ), .Y(Y));
`endif
endmodule
