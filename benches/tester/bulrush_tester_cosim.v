// bulrush_tester_cosim: d_cosim wrapper of bulrush_tester, one input and one output vector.
// d_cosim node lists are MSB first:
//   in  = {clk, sdo, eoc, code[9:0]}                            in[12] = clk ... in[0] = code[0]
//   out = {rst_n, pd, tm, sen, sdi, sel, rep, fin, fail, edge_hit, word[11:0]}
//         out[21] = rst_n ... out[13] = fail, out[12] = edge_hit, out[11:0] = word
module bulrush_tester_cosim (
    input  wire [12:0] in,
    output wire [21:0] out
);
  bulrush_tester u_tester (
      .clk     (in[12]),
      .sdo     (in[11]),
      .eoc     (in[10]),
      .code    (in[9:0]),
      .rst_n   (out[21]),
      .pd      (out[20]),
      .tm      (out[19]),
      .sen     (out[18]),
      .sdi     (out[17]),
      .sel     (out[16]),
      .rep     (out[15]),
      .fin     (out[14]),
      .fail    (out[13]),
      .edge_hit(out[12]),
      .word    (out[11:0])
  );
endmodule
