// tester_tb: Icarus smoke bench of bulrush_tester driving bulrush_seq, ideal stand-in analog
// with comparator offset vos and cap 9 heavy by e9 units (as tests/logic_smoke/tester_run.sp).
// Run twice: nominal (vos = 0.3 LSB, e9 = 0.5: words 4, 12, 12, 12, no edge flag) and with cap 9
// heavy by 3 units (words 4, 52, 34, 52: the major-carry search ends on its +-2 LSB window's
// edge, flagged in phase 3's report only). Also checks that smp never falls on an edge where
// dp/dn move (design review R1). Prints smoke_failures = N.
`timescale 1ns / 1ps
module tester_tb;
  localparam real TCLK = 1000.0 / 12.0;
  localparam real VREF = 1.2;
  localparam real LSB = VREF / 512.0;
  parameter real VOS_LSB = 0.3;
  parameter real E9 = 0.5;
  parameter int EXP_EDGE = 0;  // bit p-1: phase p's search ends on its window's edge
  parameter int W1 = 4, W2 = 12, W3 = 12, W4 = 12;
  localparam int NFIN = 221;  // falling edge at which the tester raises fin

  logic clk = 1'b0;
  logic cmp = 1'b0, rdy = 1'b0;
  logic smp, cmp_clk, eoc, sdo;
  logic [9:0] dp, dn, code;
  logic rst_n, pd, tm, sen, sdi, sel, rep, fin, fail, edge_hit;
  logic signed [11:0] word;
  int fails = 0, nfall = 0, nrep = 0;
  int expw[4] = '{W1, W2, W3, W4};
  int exps[4] = '{0, 1, 0, 1};

  bulrush_seq dut (.*);
  bulrush_tester tst (.*);

  always #(TCLK / 2) clk = ~clk;  // first rising edge at T/2, falling edge k at k*T

  function automatic real vtop();
    real s = (sel ? VREF / 2.0 : 0.0) + word * LSB / 16.0 - VOS_LSB * LSB;
    for (int k = 0; k < 10; k++) begin
      real w = (k == 0) ? 1.0 : (k == 9) ? 256.0 + E9 : real'(1 << (k - 1));
      int  st = (dp[k] && !dn[k]) ? 1 : (!dp[k] && dn[k]) ? -1 : 0;
      s -= LSB * w * st;
    end
    return s;
  endfunction

  always @(posedge cmp_clk) begin
    #1 cmp = (vtop() > 0.0);
    #4 rdy = 1'b1;
  end
  always @(negedge cmp_clk) #5 rdy = 1'b0;

  always @(negedge clk) nfall++;

  // R1: smp falling and dp/dn moving never at the same time (test frames included).
  realtime t_smpfall = -1.0, t_dpdn = -2.0;
  `include "r1_check.svh"
  always @(posedge rep) begin
    #(TCLK / 2);
    if (word != expw[nrep] || sel != exps[nrep] || edge_hit != EXP_EDGE[nrep]) begin
      fails++;
      $display("FAIL phase %0d: word %0d sel %0d edge %0d, expected %0d %0d %0d", nrep + 1, word,
               sel, edge_hit, expw[nrep], exps[nrep], EXP_EDGE[nrep]);
    end else $display("ok phase %0d: word %0d sel %0d edge %0d", nrep + 1, word, sel, edge_hit);
    nrep++;
  end

  initial begin
    wait (fin === 1'b1);
    $display("fin at falling edge %0d, fail = %b, reports %0d", nfall, fail, nrep);
    if (nfall != NFIN || fail !== 1'b0 || nrep != 4) fails++;
    $display("smoke_failures = %0d", fails);
    $finish;
  end
  initial begin
    #50000;
    $display("FAIL: no fin by 50 us");
    $display("smoke_failures = %0d", fails + 1);
    $finish;
  end
endmodule
