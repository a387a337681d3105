// logic_tb: self-checking Verilator bench of bulrush_seq around a behavioural array and comparator.
//
// Analog stand-in. The array is binary and differential with top-plate sampling: the top plates
// hold the input from the moment smp falls, and cap k (2^(k-1) units a side, termination k = 0
// one unit) in state +1 (dp = 1, dn = 0) lowers the differential top-plate voltage by its
// weight in LSB (VREF/512), -1 raises it, VCM (00, and 11, which the switches read as VCM) leaves
// it. The comparator settles cmp TCMP after cmp_clk rises to (vdiff > vos), rdy rises 1.2 to 5 ns
// later (seeded draw), and both fall TFALL after cmp_clk falls; one chosen decision can get no rdy
// (metastable), with cmp at its natural value. 12 MHz clock.
//
// Checks (each failure prints a line starting with FAIL, with its time):
//   codes    all 1024 code centres at offset 0 give the ideal code; all 1024 again with the
//            comparator offset VOS_RUN, which shifts every code by a known amount; the plain-MCS
//            reference gives the same codes;
//   order    per conversion clock, the array state against the EMCS rule; every disagreeing
//            decision j >= 2 sends cap 11-j to VCM at or after its rdy and before the edge that
//            ends the decision; no cap reaches VCM in an agreeing decision; the next cap leaves
//            VCM at that edge; dp/dn move only on rising edges and on those early resets;
//   R1       smp never falls on an edge where dp/dn move (design review R1; shared with the
//            smoke benches, in both modes);
//   no rdy   decision j (1..10) without rdy counts as agreeing: code of plain MCS with bit j
//            forced to d1, eoc still at r13;
//   pd, tm   entered in each clock 1..12 of a conversion (pd; tm shifting; tm framing), held 7
//            clocks, released: eoc only for a conversion that ran its twelve clocks (F1), the
//            outputs idle or in test mode meanwhile, and the next conversion right;
//   test     20-bit shift (cap 9 first, DP then DN) with the read-back on sdo, the state on all
//            ten caps from rising edge 4 of each frame, the raw decision on sdo from edge 5 to
//            the next frame's edge 5 (also with no rdy), and normal conversion after it;
//   eoc      code loads at r13 only, eoc high for exactly that clock.
// Prints failures = N at the end.
`timescale 1ns / 1ps
module logic_tb;
  localparam real TCLK = 1000.0 / 12.0;  // ns, 12 MHz
  localparam real TCMP = 2.0;  // cmp settles after cmp_clk rises
  localparam real TFALL = 3.0;  // cmp and rdy fall after cmp_clk falls
  localparam real VOS_RUN = 2.25;  // LSB: codes at centres move by floor(0.5 - 2.25) = -2
  localparam int MAXPRINT = 200;  // FAIL lines printed; the count goes on

  localparam int P_RESET = 0, P_CONV = 1, P_IDLE = 2, P_SHIFT = 3, P_FRAME = 4;

  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b0, tm = 1'b0, sen = 1'b0, sdi = 1'b0;
  logic cmp = 1'b0, rdy = 1'b0;
  logic smp, cmp_clk, eoc, sdo;
  logic [9:0] dp, dn, code;

  bulrush_seq dut (.*);

  always #(TCLK / 2) clk = ~clk;

  int fails = 0;
  function automatic void fail(string msg);
    fails++;
    if (fails <= MAXPRINT) $display("FAIL t=%0.3f ns: %s", $realtime, msg);
  endfunction

  // Fixed-seed generator (no simulator's own random, so every simulator draws the same).
  int unsigned lcg = 32'd20250611;
  function automatic int unsigned rnd();
    lcg = lcg * 32'd1664525 + 32'd1013904223;
    return lcg >> 8;
  endfunction

  // ---------------- behavioural array and comparator ----------------
  real vin = 0.0;  // differential input, LSB
  real vs = 0.0;  // held on the top plates
  real vos = 0.0;  // comparator offset, LSB: cmp = (vdiff > vos)
  int no_rdy_dec = 0;  // decision (1..10) of each conversion or frame that gets no rdy
  int phase = P_RESET;  // what the stimulus has put the sequencer in
  int edge_no = 0;  // rising edge number in the conversion or frame (1 = the one raising smp)
  int dec_no = 0;  // decisions so far in it
  int cur_dec = 0;  // decision taken in the present clock, until the edge that ends it
  bit fr_valid = 1'b0;  // a frame of this run of frames has shown its decision
  bit fr_dec = 1'b0;
  bit [10:1] dec_cmp = '0, dec_rdy = '0;  // each decision's cmp, and whether rdy rose
  realtime t_rdy[1:10];

  function automatic real dac(logic [9:0] p, logic [9:0] n);
    real s = 0.0;
    for (int k = 0; k < 10; k++) begin
      real w = (k == 0) ? 1.0 : real'(1 << (k - 1));
      if (p[k] && !n[k]) s += w;
      if (n[k] && !p[k]) s -= w;
    end
    return s;
  endfunction

  always @(negedge smp) vs = vin;

  always @(posedge cmp_clk) begin : comparator
    int j;
    dec_no++;
    j = dec_no;
    cur_dec = j;
    if (phase == P_CONV && (j > 10 || edge_no != j + 2))
      fail($sformatf("cmp_clk rose for decision %0d in clock %0d of a conversion", j, edge_no));
    if (phase == P_FRAME && (j != 1 || edge_no != 4))
      fail($sformatf("cmp_clk rose for decision %0d in clock %0d of a frame", j, edge_no));
    if (phase != P_CONV && phase != P_FRAME) fail($sformatf("cmp_clk rose in phase %0d", phase));
    if (j <= 10) begin
      dec_rdy[j] = 1'b0;
      #(TCMP);
      cmp = (vs - dac(dp, dn) > vos);
      dec_cmp[j] = cmp;
      if (j != no_rdy_dec) begin
        #(1.2 + 3.8 * (rnd() % 1000) / 1000.0);
        t_rdy[j]   = $realtime;
        dec_rdy[j] = 1'b1;
        rdy        = 1'b1;
      end
    end
  end
  always @(negedge cmp_clk) begin
    #(TFALL);
    rdy = 1'b0;
    cmp = 1'b0;
  end
  always @(posedge smp) begin
    edge_no = 1;
    dec_no  = 0;
  end

  // The stimulus calls enter at the rising edge that starts a phase. A conversion or frame can
  // start while smp is already high (left in clock 1 or 2), so its first edge is marked here too;
  // the per-edge check applies the mark 1 ns later, after its own count.
  bit new_run = 1'b0;
  task automatic enter(int ph);
    phase   = ph;
    new_run = (ph == P_CONV || ph == P_FRAME);
    if (ph == P_FRAME) fr_valid = 1'b0;
  endtask

  // ---------------- references ----------------
  // Plain MCS: after decision j the DAC moves by +-2^(9-j) LSB; decision nr (>= 2) forced to d1.
  function automatic int mcs_ref(real v, real off, int nr);
    real d = 0.0;
    int  c = 0;
    bit b, p1 = 1'b0;
    for (int j = 1; j <= 10; j++) begin
      b = (v - d > off);
      if (j == 1) p1 = b;
      else if (j == nr) b = p1;
      c = 2 * c + int'(b);
      if (j < 10) d += (b ? 1.0 : -1.0) * real'(1 << (9 - j));
    end
    return c;
  endfunction

  function automatic int ideal(real v);  // floor(512 (x + 1)), v in LSB
    real c = $floor(v + 512.0);
    return (c < 0.0) ? 0 : (c > 1023.0) ? 1023 : int'(c);
  endfunction

  function automatic real centre(int n);
    return real'(n) + 0.5 - 512.0;
  endfunction

  function automatic bit disagrees(int j);
    return dec_rdy[j] && (dec_cmp[j] != dec_cmp[1]);
  endfunction

  // EMCS state {dp, dn} after rising edge n of a conversion, from the decisions seen so far.
  function automatic logic [19:0] conv_state(int n);
    logic [9:0] p = '0, m = '0;
    bit d1 = dec_cmp[1];
    for (int i = 1; i <= n - 3 && i <= 9; i++) begin  // cap 9 at r4 ... cap 13-n at rn
      p[10-i] = d1;
      m[10-i] = !d1;
    end
    for (int j = 2; j <= n - 3 && j <= 10; j++)
      if (disagrees(j)) begin
        p[11-j] = 1'b0;
        m[11-j] = 1'b0;
      end
    return {p, m};
  endfunction

  // Test-mode state register as the specification defines it (sdi shifted in, cap 9 first).
  logic [19:0] sreg_m = '0;
  logic        out_m = 1'b0;  // the bit the last shift moved out
  always @(posedge clk) if (!pd && tm && sen) {out_m, sreg_m} <= {sreg_m, sdi};

  function automatic logic [19:0] applied(logic [19:0] s);  // {dp, dn} of a state register
    logic [9:0] p, m;
    for (int k = 0; k < 10; k++) begin
      p[k] = s[2*k+1];
      m[k] = s[2*k];
    end
    return {p, m};
  endfunction

  // ---------------- timing of every output change ----------------
  realtime t_edge = -1.0, t_prev_edge = -1.0, t_fall = -1.0;
  realtime t_to_vcm[10], t_left_vcm[10];
  logic [9:0] dp_was = '0, dn_was = '0;

  // R1 (design review): smp never falls on an edge where dp/dn move.
  realtime t_smpfall = -1.0, t_dpdn = -2.0;
  `include "r1_check.svh"

  always @(dp or dn) begin
    for (int k = 0; k < 10; k++)
      if (dp[k] != dp_was[k] || dn[k] != dn_was[k]) begin
        bit on_was, on_now;
        on_was = dp_was[k] | dn_was[k];
        on_now = dp[k] | dn[k];
        if (!on_now) t_to_vcm[k] = $realtime;
        if (!on_was) t_left_vcm[k] = $realtime;
        if (rst_n === 1'b1 && $realtime != t_edge) begin
          // Off a rising edge only the early reset may move a cap: cap 11-j, after the rdy of
          // a disagreeing decision j >= 2.
          if (!(phase == P_CONV && on_was && !on_now && cur_dec >= 2 && k == 11 - cur_dec &&
                disagrees(cur_dec) && $realtime >= t_rdy[cur_dec]))
            fail($sformatf("cap %0d moved %b%b -> %b%b off a rising edge (phase %0d, decision %0d)",
                           k, dp_was[k], dn_was[k], dp[k], dn[k], phase, cur_dec));
        end
      end
    dp_was = dp;
    dn_was = dn;
  end
  always @(code or eoc or smp or sdo)
    if (rst_n === 1'b1 && $realtime != t_edge)
      fail($sformatf("code/eoc/smp/sdo moved off a rising edge: code %0d eoc %b smp %b sdo %b",
                     code, eoc, smp, sdo));
  always @(cmp_clk)
    if (rst_n === 1'b1 && $realtime != t_edge && $realtime != t_fall)
      fail("cmp_clk moved off a clock edge");

  // The decision that ended at rising edge te (its clock began at ts).
  int n_reset = 0, n_agree = 0, n_conv = 0, n_frame = 0;  // what was checked, for the summary
  task automatic decision_end(int j, realtime ts, realtime te);
    if (j >= 2 && disagrees(j)) begin
      n_reset++;
      if (!(t_to_vcm[11-j] >= t_rdy[j] && t_to_vcm[11-j] < te))
        fail($sformatf("order: decision %0d disagrees with d1 %b: cap %0d reached VCM %s",
                       j, dec_cmp[1], 11 - j,
                       $sformatf("at %0.3f ns, not in [rdy %0.3f, edge %0.3f)", t_to_vcm[11-j],
                                 t_rdy[j], te)));
    end else if (j >= 2) begin
      n_agree++;
      for (int k = 0; k < 10; k++)
        if (t_to_vcm[k] > ts && t_to_vcm[k] < te)
          fail($sformatf("order: decision %0d agrees (or had no rdy), cap %0d reached VCM at %0.3f",
                         j, k, t_to_vcm[k]));
    end
    if (j <= 9 && t_left_vcm[10-j] != te)
      fail($sformatf("order: after decision %0d cap %0d left VCM at %0.3f, not at the edge %0.3f",
                     j, 10 - j, t_left_vcm[10-j], te));
  endtask

  // ---------------- per-edge checks, 1 ns after every edge ----------------

  always @(negedge clk) begin
    t_fall = $realtime;
    #1;
    if (rst_n === 1'b1 && cmp_clk !== ((phase == P_CONV && edge_no >= 3 && edge_no <= 12) ||
                                       (phase == P_FRAME && edge_no == 4)))
      fail($sformatf("cmp_clk %b in the low phase of clock %0d (phase %0d)", cmp_clk, edge_no,
                     phase));
  end

  always @(posedge clk) begin
    logic [19:0] want;
    t_prev_edge = t_edge;
    t_edge = $realtime;
    if (edge_no > 0) edge_no++;
    #1;
    if (new_run) begin
      edge_no = 1;
      dec_no  = 0;
      new_run = 1'b0;
    end
    if (rst_n === 1'b1) begin
      if (cur_dec >= 1 && cur_dec <= 10 && phase == P_CONV)
        decision_end(cur_dec, t_prev_edge, t_edge);
      cur_dec = 0;
      if (cmp_clk !== 1'b0) fail("cmp_clk high while clk is high");
      case (phase)
        P_CONV: begin
          want = conv_state(edge_no);
          if (edge_no > 12) fail($sformatf("no new conversion at edge %0d", edge_no));
          if (smp !== (edge_no <= 2)) fail($sformatf("smp %b at edge r%0d", smp, edge_no));
          if (sdo !== 1'b0) fail($sformatf("sdo %b in a conversion (edge r%0d)", sdo, edge_no));
          if ({dp, dn} !== want)
            fail($sformatf("array after r%0d: dp %b dn %b, EMCS wants dp %b dn %b (d10..d1 %b)",
                           edge_no, dp, dn, want[19:10], want[9:0], dec_cmp));
        end
        P_FRAME: begin
          want = (edge_no >= 4) ? applied(sreg_m) : '0;
          if (edge_no > 5) fail($sformatf("no new frame at edge %0d", edge_no));
          if (smp !== (edge_no <= 2)) fail($sformatf("smp %b at frame edge t%0d", smp, edge_no));
          if ({dp, dn} !== want)
            fail($sformatf("frame array after t%0d: dp %b dn %b, wanted dp %b dn %b",
                           edge_no, dp, dn, want[19:10], want[9:0]));
          if (edge_no == 5) begin
            if (dec_no != 1) fail($sformatf("frame took %0d decisions", dec_no));
            fr_dec   = dec_cmp[1];
            fr_valid = 1'b1;
          end
          if (fr_valid && sdo !== fr_dec)
            fail($sformatf("frame edge t%0d: sdo %b, the frame's decision was %b", edge_no, sdo,
                           fr_dec));
        end
        P_SHIFT: begin
          if ({smp, dp, dn} !== '0) fail("smp or a cap active while shifting");
          if (sdo !== out_m)
            fail($sformatf("read-back: sdo %b, the bit shifted out is %b", sdo, out_m));
        end
        P_IDLE:
        if ({smp, dp, dn, sdo} !== '0)
          fail($sformatf("power-down: smp %b dp %b dn %b sdo %b", smp, dp, dn, sdo));
        default: ;
      endcase
    end
  end

  // ---------------- stimulus ----------------
  // One conversion, called 1 ns after its r1: the input, the expected code, a label. Returns
  // 1 ns after r13 (the next conversion's r1).
  task automatic convert(real x, int want, string what);
    logic [9:0] prev_code = code;
    vin = x;
    for (int n = 2; n <= 12; n++) begin
      @(posedge clk) #1;
      if (eoc !== 1'b0 || code !== prev_code)
        fail($sformatf("%s: eoc %b code %0d at r%0d, expected 0 and the old code %0d", what, eoc,
                       code, n, prev_code));
    end
    @(posedge clk) #1;
    n_conv++;
    if (eoc !== 1'b1 || code !== 10'(want))
      fail($sformatf("%s: input %0.3f LSB, offset %0.2f: eoc %b code %0d at r13, want 1 and %0d",
                     what, x, vos, eoc, code, want));
  endtask

  // A conversion of x in progress (called 1 ns after r1) is left in clock n by pd (kind 0), tm
  // with sen (kind 1, shifting) or tm alone (kind 2, frames), held NHOLD clocks, then released;
  // the first conversion after the release must be right.
  localparam int NHOLD = 7;
  task automatic abort_case(int kind, int n, real x, real y);
    logic [9:0] prev_code = code, keep;
    string by[3] = '{"pd", "tm+sen", "tm"};
    string what = $sformatf("%s entered in clock %0d", by[kind], n);
    vin = x;
    repeat (n) @(negedge clk);
    if (kind == 0) pd = 1'b1;
    else begin
      tm  = 1'b1;
      sen = (kind == 1);
    end
    @(posedge clk) enter((kind == 0) ? P_IDLE : (kind == 1) ? P_SHIFT : P_FRAME);
    #1;
    // A conversion that has run its twelve clocks still ends at r13 (F1).
    keep = (n == 12) ? 10'(ideal(x)) : prev_code;
    if (eoc !== (n == 12) || code !== keep)
      fail($sformatf("%s: eoc %b code %0d at the edge that sampled it, expected %b and %0d", what,
                     eoc, code, n == 12, keep));
    for (int i = 0; i < NHOLD; i++) begin
      @(negedge clk) sdi = rnd() % 2 == 1;
      @(posedge clk) #1;
      if (eoc !== 1'b0 || code !== keep)
        fail($sformatf("%s: eoc %b code %0d while held, expected 0 and %0d", what, eoc, code,
                       keep));
    end
    @(negedge clk) {pd, tm, sen} = 3'b000;
    @(posedge clk) enter(P_CONV);
    #1 convert(y, ideal(y), {what, ", first conversion after release"});
  endtask

  // Bits of a test state in shift order: cap 9 first, per cap DP then DN.
  function automatic logic [19:0] shift_word(logic [9:0] p, logic [9:0] m);
    logic [19:0] w;
    for (int k = 0; k < 10; k++) begin
      w[2*k+1] = p[k];
      w[2*k]   = m[k];
    end
    return w;  // w[19] goes first
  endfunction

  // Shift a state in (from a conversion or frame, called just after a rising edge), checking that
  // sdo reads the old contents back. Ends after the twentieth shifting edge.
  task automatic load_state(logic [9:0] p, logic [9:0] m, logic [19:0] old, string what);
    logic [19:0] w = shift_word(p, m);
    for (int i = 0; i < 20; i++) begin
      @(negedge clk) {tm, sen, sdi} = {2'b11, w[19-i]};
      @(posedge clk) enter(P_SHIFT);
      #1;
      // After shift i+1 sdo shows the bit shifted out: the old bit 19-i.
      if (sdo !== old[19-i])
        fail($sformatf("%s: read-back at shift %0d: sdo %b, expected %b", what, i + 1, sdo,
                       old[19-i]));
    end
  endtask

  // nfr test frames of state {p, m} (loaded), the input swept by half an LSB about the state's
  // DAC value; the last frame gets no rdy when last_no_rdy is set. Ends 1 ns after the last t5.
  task automatic run_frames(logic [9:0] p, logic [9:0] m, int nfr, bit last_no_rdy, string what);
    real v0 = dac(p, m);
    @(negedge clk) sen = 1'b0;
    for (int f = 0; f < nfr; f++) begin
      @(posedge clk);  // t1
      if (f == 0) enter(P_FRAME);
      #1 vin = v0 + ((f % 2 == 1) ? 0.5 : -0.5) + real'(rnd() % 8) / 16.0 - 0.25;
      no_rdy_dec = (last_no_rdy && f == nfr - 1) ? 1 : 0;
      repeat (4) @(posedge clk);  // t5
      #1 n_frame++;
      if (sdo !== (vin - v0 > vos))
        fail($sformatf("%s frame %0d: input %0.4f LSB against state %0.1f LSB: sdo %b", what, f,
                       vin, v0, sdo));
    end
    no_rdy_dec = 0;
  endtask

  logic [9:0] sp[3], sm[3];
  logic [19:0] old;
  int n;
  real x;
  initial begin
    // Reset from time 0, released at a falling edge; the next rising edge is r1.
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk) enter(P_CONV);
    #1;
    if (smp !== 1'b1) fail("smp did not rise at the first rising edge after reset");

    // Every code centre, offset 0 then VOS_RUN, in a stride order so that neighbours differ.
    for (int pass = 0; pass < 2; pass++) begin
      vos = (pass == 1) ? VOS_RUN : 0.0;
      for (int i = 0; i < 1024; i++) begin
        n = (i * 389) % 1024;
        x = centre(n);
        if (mcs_ref(x, vos, 0) != ideal(x - vos))
          fail($sformatf("reference: plain MCS gives %0d for %0.1f LSB, offset %0.2f",
                         mcs_ref(x, vos, 0), x, vos));
        convert(x, ideal(x - vos), $sformatf("code centre %0d", n));
      end
    end
    vos = 0.0;

    // No rdy in decision j: counts as agreeing. Three inputs whose decision j disagrees with d1
    // (the case that matters) and one whose decision j agrees, for each j.
    for (int j = 1; j <= 10; j++) begin
      for (int t = 0; t < 4; t++) begin
        do n = rnd() % 1024; while (j >= 2 && ((((n >> (10 - j)) & 1) != (n >> 9)) != (t < 3)));
        x = centre(n);
        no_rdy_dec = j;
        convert(x, mcs_ref(x, 0.0, j), $sformatf("no rdy in decision %0d, centre %0d", j, n));
      end
    end
    no_rdy_dec = 0;

    // pd, tm+sen and tm entered in each clock of a conversion.
    for (int kind = 0; kind < 3; kind++)
      for (int c = 1; c <= 12; c++)
        abort_case(kind, c, centre(rnd() % 1024), centre(rnd() % 1024));

    // Test mode: the major-carry state (cap 9 at +1, caps 8..T at -1), cap 9 alone, and a
    // mixed state with 11 (read as VCM) and the termination moving.
    sp[0] = 10'b1000000000;
    sm[0] = 10'b0111111111;
    sp[1] = 10'b1000000000;
    sm[1] = 10'b0000000000;
    sp[2] = 10'b1011001101;
    sm[2] = 10'b0110100110;
    old = sreg_m;
    for (int s = 0; s < 3; s++) begin
      load_state(sp[s], sm[s], old, $sformatf("state %0d", s));
      old = shift_word(sp[s], sm[s]);
      if (sreg_m !== old)
        fail($sformatf("state %0d: model register %h, shifted %h", s, sreg_m, old));
      run_frames(sp[s], sm[s], 6, s == 2, $sformatf("state %0d", s));
    end
    @(negedge clk) tm = 1'b0;
    @(posedge clk) enter(P_CONV);
    #1;
    for (int i = 0; i < 3; i++) begin
      n = rnd() % 1024;
      convert(centre(n), n, $sformatf("after test mode, centre %0d", n));
    end
    $display("checked: %0d conversions, %0d early resets, %0d agreeing decisions, %0d test frames",
             n_conv, n_reset, n_agree, n_frame);
    if (fails > MAXPRINT)
      $display("(%0d FAIL lines after the first %0d not printed)", fails - MAXPRINT, MAXPRINT);
    $display("failures = %0d", fails);
    $finish;
  end

  initial begin
    #5ms;
    fail("bench timed out at 5 ms");
    $display("failures = %0d", fails);
    $finish;
  end
endmodule
