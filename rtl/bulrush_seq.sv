// bulrush_seq: SAR sequencer of bulrush-adc.
//
// 10-bit fully differential SAR, early-reset merged capacitor switching (EMCS, method paper
// "Enhanced SAR ADC Energy Efficiency from the Early Reset Merged Capacitor Switching
// Algorithm", section IV), 12 clocks a conversion at 12 MHz.
//
// Normal conversion (rising edges r1..r12, r13 = r1 of the next):
//   r1  smp = 1, every cap at VCM            r3  smp = 0 (tracking ends, no cap moves)
//   decision j (1..10) in clock j+2: cmp_clk high from the falling edge to r(j+3)
//   r4  cap 9 := p, p = polarity of decision 1 (+1 when cmp = 1, V(top P) > V(top N))
//   r(j+3), j = 2..9: cap 10-j := p         (cap 8 at r5 ... cap 1 at r12)
//   rdy of decision j >= 2 disagreeing with p: cap 11-j (switched at the last edge) back to
//   VCM at once, before the next edge (the early reset); the next cap goes to p anyway.
//   r13 code = {d1..d10} (offset binary, d1 = MSB), eoc = 1 for that clock.
// Cap state +1: dp = 1, dn = 0; -1: dp = 0, dn = 1; VCM: 00. Cap 0 (termination) stays at VCM
// in normal mode. EMCS moves the DAC sum by sign(d_j) * w after decision j, as plain MCS
// does, so the raw decisions are the code bits.
//
// Test mode (tm = 1): sen = 1 shifts sdi into sreg (cap 9 first, per cap DP then DN, so cap k
// ends at dp = sreg[2k+1], dn = sreg[2k]); sdo shows the bit shifted out, so twenty shifts read
// the old state back, cap 9's DP first; sen = 0 runs 5-clock frames:
//   t1 smp = 1, caps at VCM   t3 smp = 0   t4 sreg applied to all ten caps (11 passed as is)
//   cmp_clk from f4 to r5     t5 sdo = raw decision, held to the next t5.
// smp never falls on an edge where dp/dn move, in either mode (design review R1).
//
// Power-down and reset: pd (sampled) or rst_n low (asynchronous) give smp = cmp_clk = 0,
// caps at VCM, eoc = 0, sdo = 0, code held (reset: code = 0, sreg = 0). The first rising
// edge that sees pd (and tm) low is r1 of a conversion. A conversion that has run its twelfth
// clock still loads code and raises eoc at r13 when pd or tm is sampled high there (a single
// reading between power-downs: pd low for exactly the twelve edges r1..r12, design review F1).
//
// Decision capture (rdy domain). rdy is the comparator's completion signal: it rises at least
// 1 ns after cmp settles and falls a few ns after cmp_clk falls. Each decision j owns one
// flop clocked by rdy, enabled by a registered one-hot dec_q[j] that is high for its whole
// decision clock, so rdy (which rises half a clock after the enable) never races it:
//   decision 1: c1 = cmp, g1 = 1 (rdy seen); p and the frame's sdo read g1 ? c1 : cmp at the
//               edge that ends the decision clock (no rdy: cmp as it stands at that edge).
//   decision j >= 2: z[j] = cmp ^ p, 1 = disagreement. Its output drives the early reset of
//               cap 11-j directly (dp = dp_q & ~R), and code bit j = p ^ z[j]. No rdy in the
//               clock: z[j] stays 0, the decision counts as agreeing (no reset, bit = p).
// All capture flops are cleared asynchronously by clr_q, a plain register that is high for
// the whole of clock 2 (conversion and frame), the clock before the first decision: an old
// capture never counts, the clear releases a full clock before the next rdy, and it asserts
// a clock after r1 has put every dp_q/dn_q at 0, so the early-reset mask never falls while a
// cap register it masks is still 1 (no glitch on dp/dn). The mask only rises from 0 on rdy
// while dp_q is stable, and it is a flop output, so dp/dn are glitch-free too.
//
// cmp_clk = en_q & ~clk: en_q is registered on the rising edge, so it changes only while clk
// is high (~clk low) and the AND cannot glitch; cmp_clk rises at the falling edge and falls at
// the rising edge. For STA it is a clock-gating check on the low phase of clk.

module bulrush_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       tm,
    input  logic       sen,
    input  logic       sdi,
    input  logic       cmp,
    input  logic       rdy,
    output logic       smp,
    output logic       cmp_clk,
    output logic [9:0] dp,
    output logic [9:0] dn,
    output logic [9:0] code,
    output logic       eoc,
    output logic       sdo
);

  localparam logic [1:0] M_IDLE = 2'd0;  // power-down or after reset
  localparam logic [1:0] M_CONV = 2'd1;  // normal conversion, cnt = clock number 1..12
  localparam logic [1:0] M_SHIFT = 2'd2;  // test mode, shifting sdi
  localparam logic [1:0] M_FRAME = 2'd3;  // test mode, frame, cnt = clock number 1..5

  localparam logic [3:0] N_CONV = 4'd12;  // clocks a conversion
  localparam logic [3:0] N_FRAME = 4'd5;  // clocks a test frame

  // ---------------- CLK DOMAIN STATE ----------------
  logic [ 1:0] mode;
  logic [ 3:0] cnt;  // number of the current clock (0 when idle or shifting)
  logic [19:0] sreg;  // test state register
  logic [ 9:0] dp_q, dn_q;  // cap states set on rising edges
  logic        p_q;  // polarity p = d1, from r4 to the next r4
  logic        en_q;  // cmp_clk enable: a decision in this clock
  logic [10:1] dec_q;  // one-hot: decision j is taken in this clock
  logic        clr_q;  // clears the rdy-domain captures (clock 2)

  // ---------------- RDY DOMAIN CAPTURES ----------------
  logic        c1;  // decision 1 (or the test frame's decision)
  logic        g1;  // rdy rose for decision 1
  logic [10:2] z;  // decision j disagreed with p

  // ---------------- NEXT STATE, from inputs sampled at the coming rising edge ----------
  logic [ 1:0] mode_n;
  logic [ 3:0] cnt_n;
  logic        conv_n, frame_n;
  logic        d1_now;  // decision 1 / frame decision as read at the ending edge
  logic [ 9:0] dp_n, dn_n;
  logic [ 9:0] code_n;
  logic [ 9:0] rmask;  // early-reset mask per cap

  always_comb begin
    if (pd) begin
      mode_n = M_IDLE;
      cnt_n  = 4'd0;
    end else if (tm && sen) begin
      mode_n = M_SHIFT;
      cnt_n  = 4'd0;
    end else if (tm) begin
      mode_n = M_FRAME;
      cnt_n  = (mode == M_FRAME && cnt != N_FRAME) ? cnt + 4'd1 : 4'd1;
    end else begin
      mode_n = M_CONV;
      cnt_n  = (mode == M_CONV && cnt != N_CONV) ? cnt + 4'd1 : 4'd1;
    end
  end

  assign conv_n  = (mode_n == M_CONV);
  assign frame_n = (mode_n == M_FRAME);
  assign d1_now  = g1 ? c1 : cmp;  // no rdy by the ending edge: cmp as it stands

  // Cap registers. Conversion: cap 9 at r4 to d1, cap 13-n at rn (n = 5..12) to p; a reset
  // cap keeps dp_q/dn_q and is held at VCM by rmask until r1 clears everything.
  always_comb begin
    dp_n = dp_q;
    dn_n = dn_q;
    if (conv_n) begin
      if (cnt_n == 4'd1) begin
        dp_n = '0;
        dn_n = '0;
      end else if (cnt_n == 4'd4) begin
        dp_n[9] = d1_now;
        dn_n[9] = ~d1_now;
      end else if (cnt_n >= 4'd5) begin
        dp_n[4'd13-cnt_n] = p_q;
        dn_n[4'd13-cnt_n] = ~p_q;
      end
    end else if (frame_n) begin
      if (cnt_n == 4'd4) begin
        for (int k = 0; k < 10; k++) begin
          dp_n[k] = sreg[2*k+1];
          dn_n[k] = sreg[2*k];
        end
      end else if (cnt_n != 4'd5) begin
        dp_n = '0;
        dn_n = '0;
      end
    end else begin
      dp_n = '0;
      dn_n = '0;
    end
  end

  // Code bits: d1 = p, d_j = p ^ z[j].
  always_comb begin
    code_n[9] = p_q;
    for (int j = 2; j <= 10; j++) code_n[10-j] = p_q ^ z[j];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode  <= M_IDLE;
      cnt   <= 4'd0;
      sreg  <= '0;
      dp_q  <= '0;
      dn_q  <= '0;
      p_q   <= 1'b0;
      en_q  <= 1'b0;
      dec_q <= '0;
      clr_q <= 1'b0;
      smp   <= 1'b0;
      code  <= '0;
      eoc   <= 1'b0;
      sdo   <= 1'b0;
    end else begin
      mode  <= mode_n;
      cnt   <= cnt_n;
      dp_q  <= dp_n;
      dn_q  <= dn_n;
      smp   <= (conv_n || frame_n) && (cnt_n == 4'd1 || cnt_n == 4'd2);
      clr_q <= (conv_n || frame_n) && (cnt_n == 4'd2);
      en_q  <= (conv_n && cnt_n >= 4'd3) || (frame_n && cnt_n == 4'd4);
      dec_q[1] <= (conv_n && cnt_n == 4'd3) || (frame_n && cnt_n == 4'd4);
      for (int j = 2; j <= 10; j++) dec_q[j] <= conv_n && (cnt_n == 4'(j + 2));
      if (conv_n && cnt_n == 4'd4) p_q <= d1_now;
      // A conversion that has run its twelfth clock ends at r13 whatever this edge does: a
      // single reading with pd or tm sampled high at r13 still gets its code and eoc (F1).
      eoc <= (mode == M_CONV) && (cnt == N_CONV);
      if ((mode == M_CONV) && (cnt == N_CONV)) code <= code_n;
      if (mode_n == M_SHIFT) begin
        sreg <= {sreg[18:0], sdi};
        sdo  <= sreg[19];  // the bit shifted out (read-back: after shift k, old bit 20-k)
      end else if (frame_n) begin
        if (cnt_n == 4'd5) sdo <= d1_now;
      end else begin
        sdo <= 1'b0;
      end
    end
  end

  // ---------------- RDY-DOMAIN CAPTURE FLOPS ----------------
  logic cap_clr;
  assign cap_clr = ~rst_n | clr_q;

  always_ff @(posedge rdy or posedge cap_clr) begin
    if (cap_clr) begin
      c1 <= 1'b0;
      g1 <= 1'b0;
      z  <= '0;
    end else begin
      if (dec_q[1]) begin
        c1 <= cmp;
        g1 <= 1'b1;
      end
      for (int j = 2; j <= 10; j++) if (dec_q[j]) z[j] <= cmp ^ p_q;
    end
  end

  // Early reset: decision j >= 2 disagreeing sends cap 11-j to VCM (cap 9 by d2 ... cap 1 by
  // d10). Combinational from the capture flops and registered state, glitch-free (see above).
  always_comb begin
    rmask = '0;
    for (int j = 2; j <= 10; j++) rmask[11-j] = z[j];
  end

  assign dp = dp_q & ~rmask;
  assign dn = dn_q & ~rmask;
  assign cmp_clk = en_q & ~clk;

endmodule
