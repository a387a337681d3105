// Review finding R1: smp falling and dp/dn moving never at the same time. Included by the
// smoke benches; needs smp, dp, dn, rst_n, fails, and realtime t_smpfall, t_dpdn declared.
  always @(negedge smp) begin
    t_smpfall = $realtime;
    if (rst_n === 1'b1 && t_smpfall == t_dpdn) begin
      fails++;
      $display("FAIL R1: smp fell with dp/dn at %t", $realtime);
    end
  end
  always @(dp or dn) begin
    t_dpdn = $realtime;
    if (rst_n === 1'b1 && t_smpfall == t_dpdn) begin
      fails++;
      $display("FAIL R1: dp/dn moved with smp falling at %t", $realtime);
    end
  end
