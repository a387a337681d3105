// bulrush_tester_cosim: d_cosim wrapper of bulrush_tester, one input and one output vector.
// d_cosim node lists are MSB first:
//   in  = {clk, sdo, eoc, code[9:0]}                            in[12] = clk ... in[0] = code[0]
//   out = {rst_n, pd, tm, sen, sdi, sel, rep, fin, fail, word[11:0]}
//         out[20] = rst_n ... out[12] = fail, out[11:0] = word (two's complement)
module bulrush_tester_cosim (
    input  wire [12:0] in,
    output wire [20:0] out
);
  bulrush_tester u_tester (
      .clk  (in[12]),
      .sdo  (in[11]),
      .eoc  (in[10]),
      .code (in[9:0]),
      .rst_n(out[20]),
      .pd   (out[19]),
      .tm   (out[18]),
      .sen  (out[17]),
      .sdi  (out[16]),
      .sel  (out[15]),
      .rep  (out[14]),
      .fin  (out[13]),
      .fail (out[12]),
      .word (out[11:0])
  );
endmodule
