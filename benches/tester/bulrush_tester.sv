// bulrush_tester: bench-side tester of the test-mode bench (bench code, not product), run in
// the ngspice transient through d_cosim; it drives the converter's control pins and an ideal
// input DAC, vd = sel * VREF/2 + word * LSB/16 (word two's complement), on falling edges of clk.
module bulrush_tester (
    input  logic              clk,
    input  logic              sdo,
    input  logic              eoc,
    input  logic       [ 9:0] code,
    output logic              rst_n,
    output logic              pd,
    output logic              tm,
    output logic              sen,
    output logic              sdi,
    output logic              sel,
    output logic              rep,
    output logic              fin,
    output logic              fail,
    output logic              edge_hit,
    output logic signed [11:0] word
);

  // Searches bisect to 1/8 LSB (two words; the DAC word stays LSB/16), each in a window placed
  // by a coarse first step. 1/8 LSB because the thresholds moved by one 1/16 LSB word between
  // CI's numerics and tight ones: a finer step resolves nothing the numerics hold.
  // Normal mode: two conversions at +4 LSB above 0 V and above VREF/2 give codes c0 and c1;
  // each transition is then searched +-1 LSB about its estimate (4 conversions). Test frames:
  // +-2 LSB about the normal-mode transition of the same DAC state (V_T about V_N, V_T9 about
  // V_N2), 5 frames; a transition outside leaves a lower bound above the rows' 1 LSB.
  localparam logic signed [11:0] W_N = 12'sd16;  // half window, normal mode (words)
  localparam logic signed [11:0] W_F = 12'sd32;  // half window, test frames
  localparam logic [2:0] N_N = 3'd4;  // 32 / 2^4 = 2 words
  localparam logic [2:0] N_F = 3'd5;  // 64 / 2^5 = 2 words
  localparam int W_C = 64;  // coarse point: +4 LSB
  // States shifted in, first bit (cap 9 DP) at bit 19; per cap DP then DN.
  localparam logic [19:0] S_CARRY = 20'b10_01_01_01_01_01_01_01_01_01;  // cap 9 +1, 8..0 -1
  localparam logic [19:0] S_CAP9 = 20'b10_00_00_00_00_00_00_00_00_00;  // cap 9 alone +1

  typedef enum logic [3:0] {
    T_RST,     // reset held for two clocks
    T_START,   // clock 1 of the first conversion
    T_COARSE,  // the two coarse conversions (ph 1: c0 at +4 LSB, ph 2: c1 at VREF/2 + 4 LSB)
    T_NBIS,    // normal-mode bisection, one conversion a step
    T_SHIFT,   // shifting a test state in
    T_FRAME,   // test-frame bisection, one 5-clock frame a step
    T_REP,     // reports: each phase's word = lo (the transition within 2 words above), with
               // its sel and edge flag, rep high a clock
    T_DONE
  } tstate_t;

  tstate_t            st;
  logic        [ 2:0] ph;  // phase 1..4
  logic        [ 2:0] step;  // bisection steps done
  logic        [ 3:0] wc;  // falling edges since the last normal-mode step
  logic        [ 4:0] nb;  // bits shifted
  logic        [ 2:0] fc;  // frame clock - 1
  logic        [ 1:0] rp;  // phase being reported - 1
  logic        [ 9:0] c0, c1;  // the coarse codes
  logic signed [11:0] lo, hi, wlo, whi;  // search bounds and the window's edges
  logic signed [11:0] res[4];  // each phase's word = lo
  logic        [ 3:0] edg;  // each phase's search ended on its window's edge

  // The tester has no reset pin: it starts from these values at t = 0 (bench code).
  initial begin
    st       = T_RST;
    ph       = 3'd1;
    step     = 3'd0;
    wc       = 4'd0;
    nb       = 5'd0;
    fc       = 3'd0;
    rp       = 2'd0;
    c0       = 10'd0;
    c1       = 10'd0;
    lo       = 12'sd0;
    hi       = 12'sd0;
    wlo      = 12'sd0;
    whi      = 12'sd0;
    for (int i = 0; i < 4; i++) res[i] = 12'sd0;
    edg      = 4'd0;
    rst_n    = 1'b0;
    pd       = 1'b0;
    tm       = 1'b0;
    sen      = 1'b0;
    sdi      = 1'b0;
    sel      = 1'b0;
    rep      = 1'b0;
    fin      = 1'b0;
    fail     = 1'b0;
    edge_hit = 1'b0;
    word     = 12'(W_C);  // the first conversion is phase 1's coarse step
  end

  // One bisection update: above = the converter's answer "input above the threshold".
  logic signed [11:0] mid, lo_n, hi_n, mid_n;
  logic               above, last, on_edge, step_now;
  assign mid      = (lo + hi) >>> 1;
  assign above    = (st == T_FRAME) ? sdo : (ph == 3'd2) ? (code >= 10'd768) : (code >= 10'd512);
  assign lo_n     = above ? lo : mid;
  assign hi_n     = above ? mid : hi;
  assign mid_n    = (lo_n + hi_n) >>> 1;
  assign last     = (step == ((st == T_FRAME) ? N_F : N_N) - 3'd1);
  assign on_edge  = (lo_n == wlo) || (hi_n == whi);
  assign step_now = eoc || (wc == 4'd11);  // a missing eoc still takes the step (and fails)

  // Estimates. A code c at the coarse point lies c - 511.5 (or c - 767.5) of the converter's own
  // LSB above its transition: above a transition the codes count from it exactly, whatever cap
  // 9 weighs (below it they carry the major-carry error), and the coarse points lie above for an
  // offset under 4 LSB (phase 2's, with the gain error, about 16 LSB above on the extracted
  // array). The converter's LSB is 256 / (c1 - c0) nominal LSB, so the gain error does not move
  // the windows. Centres in words (LSB/16); ccode is c1 while phase 2's coarse code arrives.
  logic [9:0] ccode;
  int den, est1, est2;
  assign ccode = (st == T_COARSE) ? code : c1;
  assign den   = int'(ccode) - int'(c0);
  assign est1  = (den > 0) ? W_C + (1023 - 2 * int'(c0)) * 2048 / den : 0;
  assign est2  = (den > 0) ? W_C + (1535 - 2 * int'(ccode)) * 2048 / den : 0;

  always_ff @(negedge clk) begin
    wc <= (wc == 4'd15) ? wc : wc + 4'd1;
    case (st)
      T_RST: begin
        if (wc == 4'd1) begin  // the second falling edge
          rst_n <= 1'b1;
          st    <= T_START;
        end
      end
      T_START: begin
        wc <= 4'd0;
        st <= T_COARSE;
      end
      T_COARSE: begin
        if (step_now) begin
          if (!eoc) fail <= 1'b1;
          wc <= 4'd0;
          if (ph == 3'd1) begin  // c0 read; phase 2's coarse conversion starts now
            c0  <= code;
            ph  <= 3'd2;
            sel <= 1'b1;
          end else begin  // c1 read: phase 1's search starts now
            if (den <= 0) fail <= 1'b1;
            c1   <= code;
            ph   <= 3'd1;
            sel  <= 1'b0;
            lo   <= 12'(est1) - W_N;
            hi   <= 12'(est1) + W_N;
            wlo  <= 12'(est1) - W_N;
            whi  <= 12'(est1) + W_N;
            word <= 12'(est1);
            step <= 3'd0;
            st   <= T_NBIS;
          end
        end
      end
      T_NBIS: begin
        if (step_now) begin
          if (!eoc) fail <= 1'b1;
          wc   <= 4'd0;
          lo   <= lo_n;
          hi   <= hi_n;
          step <= step + 3'd1;
          word <= mid_n;
          if (last) begin
            res[ph-1] <= lo_n;
            edg[ph-1] <= on_edge;
            if (ph == 3'd1) begin  // phase 2's search starts now
              ph   <= 3'd2;
              sel  <= 1'b1;
              lo   <= 12'(est2) - W_N;
              hi   <= 12'(est2) + W_N;
              wlo  <= 12'(est2) - W_N;
              whi  <= 12'(est2) + W_N;
              word <= 12'(est2);
              step <= 3'd0;
            end else begin  // test mode: shift the major-carry state, first bit now
              ph  <= 3'd3;
              tm  <= 1'b1;
              sen <= 1'b1;
              sdi <= S_CARRY[19];
              nb  <= 5'd1;
              st  <= T_SHIFT;
            end
          end
        end
      end
      T_SHIFT: begin
        if (nb == 5'd20) begin  // the next rising edge is t1 of the first frame
          sen  <= 1'b0;
          sdi  <= 1'b0;
          fc   <= 3'd0;
          lo   <= res[ph-3] - W_F;  // about V_N (phase 3) or V_N2 (phase 4)
          hi   <= res[ph-3] + W_F;
          wlo  <= res[ph-3] - W_F;
          whi  <= res[ph-3] + W_F;
          step <= 3'd0;
          st   <= T_FRAME;
        end else begin
          sdi <= (ph == 3'd3) ? S_CARRY[5'd19-nb] : S_CAP9[5'd19-nb];
          nb  <= nb + 5'd1;
        end
      end
      T_FRAME: begin
        fc <= (fc == 3'd4) ? 3'd0 : fc + 3'd1;
        if (fc == 3'd0) begin  // t1: this frame's input
          word <= mid;
          sel  <= (ph == 3'd4);
        end else if (fc == 3'd4) begin  // t5: sdo holds the frame's decision
          lo   <= lo_n;
          hi   <= hi_n;
          step <= step + 3'd1;
          if (last) begin
            res[ph-1] <= lo_n;
            edg[ph-1] <= on_edge;
            if (ph == 3'd3) begin  // shift cap 9 alone, first bit now
              ph  <= 3'd4;
              sen <= 1'b1;
              sdi <= S_CAP9[19];
              nb  <= 5'd1;
              st  <= T_SHIFT;
            end else begin
              pd <= 1'b1;
              tm <= 1'b0;
              rp <= 2'd0;
              st <= T_REP;
            end
          end
        end
      end
      T_REP: begin
        if (!rep) begin
          word     <= res[rp];
          sel      <= rp[0];  // phases 2 and 4 lie at VREF/2
          edge_hit <= edg[rp];
          rep      <= 1'b1;
        end else begin
          rep <= 1'b0;
          rp  <= rp + 2'd1;
          if (rp == 2'd3) begin
            fin <= 1'b1;
            st  <= T_DONE;
          end
        end
      end
      default: ;  // T_DONE: pd = 1, tm = 0, fin = 1 for good
    endcase
  end

endmodule
