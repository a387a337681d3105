// seq_tb: Icarus smoke bench of bulrush_seq around an ideal analog stand-in.
// Ideal binary DAC (top-plate difference from dp/dn), ideal comparator latched 2 ns after
// cmp_clk rises, rdy 4 ns after (or never, in the metastable cases), rdy falls 3 ns after
// cmp_clk falls. Checks: every one of the 1024 codes at its centre and 200 seeded random
// inputs against floor(512(x+1)); no unknown output after reset; smp never falls on an edge
// where dp/dn move; every early reset lies between rdy and the next rising edge; a
// conversion without rdy gives d1's bit in every place; a single reading with pd or tm
// sampled high at r13 still gives its code and eoc (F1). Prints smoke_failures = N.
`timescale 1ns / 1ps
module seq_tb;
  localparam real TCLK = 1000.0 / 12.0;  // 12 MHz
  localparam real VREF = 1.2;

  logic clk = 1'b0, rst_n = 1'bx, pd = 1'b0, tm = 1'b0, sen = 1'b0, sdi = 1'b0;
  logic cmp = 1'b0, rdy = 1'b0;
  logic smp, cmp_clk, eoc, sdo;
  logic [9:0] dp, dn, code;
  int   fails = 0;
  bit   no_rdy = 1'b0;
  real  vin = 0.0;

  bulrush_seq dut (.*);

  always #(TCLK / 2) clk = ~clk;

  // Ideal DAC: +1 lowers top P and raises top N by VREF/2 * w/256 differential.
  function automatic real vdiff();
    real s = vin;
    for (int k = 0; k < 10; k++) begin
      real w = (k == 0) ? 1.0 : real'(1 << (k - 1));
      int  st = (dp[k] && !dn[k]) ? 1 : (!dp[k] && dn[k]) ? -1 : 0;
      s -= VREF / 512.0 * w * st;
    end
    return s;
  endfunction

  always @(posedge cmp_clk) begin
    #2 cmp = (vdiff() > 0.0);
    if (!no_rdy) #2 rdy = 1'b1;
  end
  always @(negedge cmp_clk) #3 rdy = 1'b0;

  // R1: smp falling and dp/dn moving never at the same time.
  realtime t_smpfall = -1.0, t_dpdn = -2.0, t_rdy = -1.0, t_clk = -1.0;
  `include "r1_check.svh"
  always @(posedge rdy) t_rdy = $realtime;
  always @(posedge clk) t_clk = $realtime;
  // Early reset: a cap that leaves +1/-1 for VCM off a rising edge must do so 0 ns after rdy.
  logic [9:0] on_prev = '0;
  always @(dp or dn) begin
    logic [9:0] on_now;
    on_now = dp ^ dn;
    if (((on_prev & ~on_now) != 0) && ($realtime != t_clk) && ($realtime != t_rdy)) begin
      fails++;
      $display("FAIL: cap reset at %t neither on a rising edge nor on rdy", $realtime);
    end
    on_prev = on_now;
  end

  function automatic int ideal_code(real x);
    real c = $floor(512.0 * (x + 1.0));
    return (c < 0.0) ? 0 : (c > 1023.0) ? 1023 : int'(c);
  endfunction

  // Convert one input: vin steps in clock 1 (just after r1); the code arrives at r13.
  task automatic convert(input real x, output int c);
    @(negedge clk) vin = x * VREF;
    @(posedge eoc);
    #1 c = code;
  endtask

  // One conversion out of power-down: pd falls half a clock before r1, and at the falling
  // edge after r12 pd (by_tm = 0) or tm (by_tm = 1) rises, so r13 samples it high.
  task automatic single_shot(input real x, input bit by_tm);
    int exp_s;
    exp_s = ideal_code(x);
    vin = x * VREF;
    pd  = 1'b0;
    repeat (12) @(posedge clk);  // r1 .. r12
    @(negedge clk);
    if (by_tm) tm = 1'b1;
    else pd = 1'b1;
    @(posedge clk);  // r13
    #1;
    if (eoc !== 1'b1 || code != exp_s) begin
      fails++;
      $display("FAIL single reading (%s high at r13): eoc %b code %0d, expected 1 and %0d",
               by_tm ? "tm" : "pd", eoc, code, exp_s);
    end
    if (by_tm) begin
      @(negedge clk) tm = 1'b0;
      pd = 1'b1;
    end
  endtask

  int c, exp_c, seed = 12345;
  real x;
  initial begin
    #1 rst_n = 1'b0;  // an edge into reset, as a reset test drives it
    #1;
    if ((^{smp, cmp_clk, dp, dn, code, eoc, sdo}) === 1'bx) begin
      fails++;
      $display("FAIL: unknown output in reset: %b", {smp, cmp_clk, dp, dn, code, eoc, sdo});
    end
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(posedge smp);  // r1 of the first conversion
    for (int n = 0; n < 1024; n++) begin
      x = (n + 0.5) / 512.0 - 1.0;
      convert(x, c);
      begin
        exp_c = n;
        if (c != exp_c) begin
          fails++;
          $display("FAIL code %0d, expected %0d", c, exp_c);
        end
      end
    end
    for (int i = 0; i < 200; i++) begin
      x = 2.0 * ($dist_uniform(seed, 0, 1000000) / 1000000.0) - 1.0;
      convert(x, c);
      exp_c = ideal_code(x);
      if (c != exp_c) begin
        fails++;
        $display("FAIL random: x = %f code %0d, expected %0d", x, c, exp_c);
      end
    end
    // No rdy at all: every decision counts as agreeing, so the code is all d1.
    no_rdy = 1'b1;
    convert(0.3, c);
    if (c != 1023) begin
      fails++;
      $display("FAIL no-rdy +0.3: code %0d, expected 1023", c);
    end
    convert(-0.3, c);
    if (c != 0) begin
      fails++;
      $display("FAIL no-rdy -0.3: code %0d, expected 0", c);
    end
    no_rdy = 1'b0;
    // Single readings (F1): pd low for exactly the twelve edges r1..r12, then pd, or tm,
    // sampled high at r13; the code and eoc must still come at r13.
    @(negedge clk) pd = 1'b1;
    repeat (3) @(negedge clk);
    single_shot(0.55, 1'b0);
    repeat (3) @(negedge clk);
    single_shot(-0.35, 1'b1);
    $display("smoke_failures = %0d", fails);
    $finish;
  end
endmodule
