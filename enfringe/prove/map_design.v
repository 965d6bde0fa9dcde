// ---------------------------------------------------------------------------
// map_design.v: small combinational design for the mapping bench
// ---------------------------------------------------------------------------

module map_sample (
    input  a,
    input  b,
    input  c,
    input  s,
    output y0,
    output y1,
    output y2,
    output y3,
    output y4,
    output y5,
    output y6,
    output y7,
    output y8
);

    // two inputs
    assign y0 = a & b;
    assign y1 = a | c;
    assign y2 = a ^ b;
    assign y6 = a & !b;
    assign y7 = a ~^ c;

    // three inputs
    assign y3 = s ? a : b;
    assign y4 = !(a | b | c);

    // The extract step of map.ys takes a three-input gate only where its inner
    // nets feed nothing else, so this AND is not shared with y0.
    assign y5 = !((b & c) | a);

    // feed-through, driven by a buffer
    assign y8 = c;

endmodule
