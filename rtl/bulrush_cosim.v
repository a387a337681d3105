// bulrush_cosim: d_cosim wrapper of bulrush_seq for ngspice's vlnggen (Verilator).
// One input vector; the 34 outputs in two vectors, because vlnggen's shim tests each output
// bit with (1 << i), an int: bits 32 and 33 of one 34-bit vector alias bits 0 and 1.
// The generated model lists 8-bit ports before 32-bit ones, and out_a sorts before out_b too, so
// d_cosim sees out_a then out_b (the build checks the generated port list). Node lists are
// MSB first, so the instance reads exactly as one vector {out_a, out_b}:
//   in           = {clk, rst_n, pd, tm, sen, sdi, cmp, rdy}      in[7] = clk ... in[0] = rdy
//   {out_a,out_b} = {smp, cmp_clk, dp[9:0], dn[9:0], code[9:0], eoc, sdo}
//   out_a[1] = smp, out_a[0] = cmp_clk, out_b[31:22] = dp, out_b[21:12] = dn,
//   out_b[11:2] = code, out_b[1] = eoc, out_b[0] = sdo
module bulrush_cosim (
    input  wire [ 7:0] in,
    output wire [ 1:0] out_a,
    output wire [31:0] out_b
);
  bulrush_seq u_seq (
      .clk    (in[7]),
      .rst_n  (in[6]),
      .pd     (in[5]),
      .tm     (in[4]),
      .sen    (in[3]),
      .sdi    (in[2]),
      .cmp    (in[1]),
      .rdy    (in[0]),
      .smp    (out_a[1]),
      .cmp_clk(out_a[0]),
      .dp     (out_b[31:22]),
      .dn     (out_b[21:12]),
      .code   (out_b[11:2]),
      .eoc    (out_b[1]),
      .sdo    (out_b[0])
  );
endmodule
