// bulrush_tester: bench-side tester of the test-mode bench (bench code, not product).
// Runs inside the ngspice transient through d_cosim, driving the converter's control pins
// and an ideal input DAC, vd = sel * VREF/2 + word * LSB/16 (word two's complement), and
// reading code, eoc and sdo. Everything happens on falling edges of clk (the converter
// samples on rising edges) and is timed by clock count.
//
//   rst_n low to falling edge 2, then two normal conversions discarded.
//   Phase 1, V_N:  sel = 0, bisect the 511 -> 512 code transition on words -256..+256
//                  (+-16 LSB), 9 steps to hi - lo = 1, one conversion a step: the word is
//                  set at the falling edge of clock 1 (the first one with eoc high) and the
//                  code read at the next eoc; code >= 512 -> hi = mid, else lo = mid.
//   Phase 2:       sel = 1, the same on 767 -> 768 (code >= 768), on words -512..+512
//                  (+-32 LSB) in 10 steps.
//   Phase 3, V_T:  tm = 1, sen = 1, shift the major-carry state (cap 9 +1, caps 8..0 -1), then
//                  sen = 0 and bisect on the raw decision, sel = 0, one 5-clock frame a step
//                  (word set in t1, sdo read in t5; sdo = 1 -> hi = mid).
//   Phase 4:       shift cap 9 alone at +1 (others 00), bisect with sel = 1 (+-32 LSB, 10
//                  steps).
//   End of each phase: word = lo (sel as in the phase), rep high for one clock one clock
//   later; fail rises and stays high if lo or hi ends on its window's edge.
// Windows: phases 1 and 3 (sel = 0) search +-16 LSB about 0 V, where only the comparator's
// offset (5.4 mV, 2.3 LSB, sigma) and the carry error move the transition. Phases 2 and 4
// (sel = 1) search +-32 LSB: their transitions lie below VREF/2 by the converter's gain error
// too (the top plates' own load attenuates every DAC step: 5.5 % on the extracted array, 13 LSB
// there).
//   After phase 4: pd = 1, tm = 0, fin = 1 for good.
// A missing eoc (none 12 clocks after the last step) raises fail and takes the step anyway,
// so the length is fixed: with falling edges counted from 1 at the first after t = 0,
//   rst_n rises at fall 2; phase 1 steps at falls 27 + 12i (i = 0..8), word = lo at 135,
//   rep 136; phase 2 steps 147..255, word = lo at 267, rep 268; shift 269..288, frames from
//   fall 290, word = lo at 334, rep 335; shift 336..355, frames from 357, word = lo at 406,
//   rep 407; fin rises at falling edge 408 (407.5 clocks after t = 0 for a clock whose first
//   rising edge is at T/2; the run needs 408 clocks, 34.0 us at 12 MHz).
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
    output logic signed [11:0] word
);

  localparam logic signed [11:0] W_N = 12'sd256;  // half window, sel = 0: 16 LSB
  localparam logic signed [11:0] W_W = 12'sd512;  // half window, sel = 1: 32 LSB
  localparam logic [3:0] N_N = 4'd9;  // 512 / 2^9 = 1 word = LSB/16
  localparam logic [3:0] N_W = 4'd10;  // 1024 / 2^10 = 1 word
  // States shifted in, first bit (cap 9 DP) at bit 19; per cap DP then DN.
  localparam logic [19:0] S_CARRY = 20'b10_01_01_01_01_01_01_01_01_01;  // cap 9 +1, 8..0 -1
  localparam logic [19:0] S_CAP9 = 20'b10_00_00_00_00_00_00_00_00_00;  // cap 9 alone +1

  typedef enum logic [3:0] {
    T_RST,    // reset held
    T_START,  // first conversion running
    T_DISC,   // discarding two conversions
    T_NBIS,   // normal-mode bisection, one conversion a step
    T_NWAIT,  // waiting for the conversion that starts phase 2
    T_REP1,   // word = lo set one clock ago: raise rep
    T_REP2,   // rep high one clock: drop it, go on
    T_SHIFT,  // shifting the state in
    T_FRAME,  // test-frame bisection, one frame a step
    T_DONE
  } tstate_t;

  tstate_t            st;
  logic        [ 2:0] ph;  // phase 1..4
  logic        [ 3:0] step;  // bisection steps done
  logic        [ 3:0] wc;  // falling edges since the last normal-mode step
  logic        [ 4:0] nb;  // bits shifted
  logic        [ 2:0] fc;  // frame clock - 1
  logic               ndisc;  // one conversion discarded
  logic signed [11:0] lo, hi;

  // The tester has no reset pin: it starts from these values at t = 0 (bench code).
  initial begin
    st    = T_RST;
    ph    = 3'd0;
    step  = 4'd0;
    wc    = 4'd0;
    nb    = 5'd0;
    fc    = 3'd0;
    ndisc = 1'b0;
    lo    = -W_N;
    hi    = W_N;
    rst_n = 1'b0;
    pd    = 1'b0;
    tm    = 1'b0;
    sen   = 1'b0;
    sdi   = 1'b0;
    sel   = 1'b0;
    rep   = 1'b0;
    fin   = 1'b0;
    fail  = 1'b0;
    word  = 12'sd0;
  end

  // One bisection update: above = the converter's answer "input above the threshold".
  logic signed [11:0] mid, lo_n, hi_n, mid_n;
  logic               above;
  logic               step_now;  // a normal-mode step at this falling edge
  // Half window of phase p: wide for the two phases at VREF/2 (sel = 1).
  function automatic logic signed [11:0] half_of(input logic [2:0] p);
    return (p == 3'd2 || p == 3'd4) ? W_W : W_N;
  endfunction
  logic signed [11:0] whalf;  // this phase's half window
  logic        [ 3:0] nstep;  // and its number of steps
  assign whalf    = half_of(ph);
  assign nstep    = (whalf == W_W) ? N_W : N_N;
  assign mid      = (lo + hi) >>> 1;
  assign above    = (st == T_FRAME) ? sdo : (ph == 3'd2) ? (code >= 10'd768) : (code >= 10'd512);
  assign lo_n     = above ? lo : mid;
  assign hi_n     = above ? mid : hi;
  assign mid_n    = (lo_n + hi_n) >>> 1;
  assign step_now = eoc || (wc == 4'd11);

  always_ff @(negedge clk) begin
    wc <= (wc == 4'd15) ? wc : wc + 4'd1;
    case (st)
      T_RST: begin
        if (wc == 4'd1) begin  // the second falling edge: reset held for two clocks
          rst_n <= 1'b1;
          st    <= T_START;
        end
      end
      T_START: begin  // clock 1 of the first conversion
        wc <= 4'd0;
        st <= T_DISC;
      end
      T_DISC, T_NWAIT: begin
        if (step_now) begin
          if (!eoc) fail <= 1'b1;
          wc <= 4'd0;
          if (st == T_DISC && !ndisc) begin
            ndisc <= 1'b1;
          end else begin  // start a normal-mode phase on this conversion
            ph   <= ph + 3'd1;
            sel  <= (ph == 3'd1);  // phase 2 on sel = 1
            lo   <= -half_of(ph + 3'd1);
            hi   <= half_of(ph + 3'd1);
            word <= 12'sd0;
            step <= 4'd0;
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
          step <= step + 4'd1;
          if (step == nstep - 4'd1) begin
            word <= lo_n;
            if (lo_n == -whalf || hi_n == whalf) fail <= 1'b1;
            st <= T_REP1;
          end else begin
            word <= mid_n;
          end
        end
      end
      T_REP1: begin
        rep <= 1'b1;
        st  <= T_REP2;
      end
      T_REP2: begin
        rep <= 1'b0;
        case (ph)
          3'd1: st <= T_NWAIT;
          3'd2, 3'd3: begin  // shift the next test state, first bit now
            ph  <= ph + 3'd1;
            tm  <= 1'b1;
            sen <= 1'b1;
            sdi <= (ph == 3'd2) ? S_CARRY[19] : S_CAP9[19];
            nb  <= 5'd1;
            st  <= T_SHIFT;
          end
          default: begin
            pd  <= 1'b1;
            tm  <= 1'b0;
            fin <= 1'b1;
            st  <= T_DONE;
          end
        endcase
      end
      T_SHIFT: begin
        if (nb == 5'd20) begin
          sen  <= 1'b0;  // the next rising edge is t1 of the first frame
          sdi  <= 1'b0;
          fc   <= 3'd0;
          lo   <= -whalf;  // ph is already the frame phase (3 or 4)
          hi   <= whalf;
          step <= 4'd0;
          st   <= T_FRAME;
        end else begin
          sdi <= (ph == 3'd3) ? S_CARRY[5'd19-nb] : S_CAP9[5'd19-nb];
          nb  <= nb + 5'd1;
        end
      end
      T_FRAME: begin
        fc <= (fc == 3'd4) ? 3'd0 : fc + 3'd1;
        if (fc == 3'd0) begin  // t1: set this frame's input
          word <= mid;
          sel  <= (ph == 3'd4);
        end else if (fc == 3'd4) begin  // t5: sdo holds the frame's decision
          lo   <= lo_n;
          hi   <= hi_n;
          step <= step + 4'd1;
          if (step == nstep - 4'd1) begin
            word <= lo_n;
            if (lo_n == -whalf || hi_n == whalf) fail <= 1'b1;
            st <= T_REP1;
          end
        end
      end
      default: ;  // T_DONE: pd = 1, tm = 0, fin = 1 for good
    endcase
  end

endmodule
