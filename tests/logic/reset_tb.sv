// reset_tb: Icarus reset test of bulrush_seq. Counts output-bit samples that are X or Z.
//
// Three lanes, each a sequencer with its own comparator stand-in, share the clock and the digital
// inputs, all driven to known values. rst_n is asserted from time 0 (an X to 0 edge in the first
// time step, as a power-on reset reaches the flops) and released at a falling edge. While rst_n is
// low the lanes' analog inputs cmp and rdy are: known 0 (lane known), unknown (lane x_in), or
// toggling among 0, 1 and X every 0.5 ns (lane toggling), as an un-powered comparator may drive
// them. From the release on the stand-in answers each cmp_clk with a seeded random decision
// (cmp 2 ns after cmp_clk rises, rdy 3 ns later, both low 3 ns after cmp_clk falls).
//
// After the release: three conversions; rst_n asserted again in the middle of a clock of the
// fourth conversion (caps switched) and released; two conversions; test mode (20 shifts, two
// frames); power-down; one conversion. Every output bit (smp, cmp_clk, dp, dn, code, eoc, sdo) is
// sampled 1 ps after every clock edge and every 0.25 ns, from the first step after time 0 to the
// end. Prints unknown_outputs = N (summed over the lanes); a lane that completes fewer conversions
// than the stimulus asks for stops the bench with an error, since it did not cover them.
`timescale 1ns / 1ps
module reset_lane #(
    parameter int ANALOG = 0,  // 0 known, 1 X, 2 toggling while rst_n is low
    parameter int SEED   = 1
) (
    input logic clk,
    input logic rst_n,
    input logic pd,
    input logic tm,
    input logic sen,
    input logic sdi
);
  logic cmp, rdy;
  logic smp, cmp_clk, eoc, sdo;
  logic [9:0] dp, dn, code;
  int unknown = 0, samples = 0, eocs = 0, shown = 0;
  int seed = SEED;

  bulrush_seq dut (.*);

  function automatic logic pick();  // 0, 1 or X
    case ($unsigned($random(seed)) % 3)
      0: return 1'b0;
      1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  // Un-powered while rst_n is low, powered (both low) from the release.
  initial
    forever begin
      while (rst_n !== 1'b1) begin
        case (ANALOG)
          0: {cmp, rdy} = 2'b00;
          1: {cmp, rdy} = 2'bxx;
          default: {cmp, rdy} = {pick(), pick()};
        endcase
        #0.5;
      end
      {cmp, rdy} = 2'b00;
      wait (rst_n !== 1'b1);
    end

  always @(posedge cmp_clk)
    if (rst_n === 1'b1) begin
      #2 cmp = $random(seed) & 1;
      #3 rdy = 1'b1;
    end
  always @(negedge cmp_clk) if (rst_n === 1'b1) #3 {cmp, rdy} = 2'b00;
  always @(posedge eoc) if (rst_n === 1'b1) eocs++;

  task automatic sample();
    logic [33:0] v = {smp, cmp_clk, dp, dn, code, eoc, sdo};
    int c = 0;
    for (int i = 0; i < 34; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) c++;
    samples++;
    unknown += c;
    if (c != 0 && shown < 10) begin
      shown++;
      $display("FAIL lane %0d: %0d unknown output bits at %0.3f ns (rst_n %b): %s", ANALOG, c,
               $realtime, rst_n, $sformatf("smp %b cmp_clk %b dp %b dn %b code %b eoc %b sdo %b",
                                           smp, cmp_clk, dp, dn, code, eoc, sdo));
    end
  endtask

  always @(clk) #0.001 sample();
  initial
    forever begin
      #0.25;
      sample();
    end
endmodule

module reset_tb;
  localparam real TCLK = 1000.0 / 12.0;  // ns, 12 MHz
  localparam int CONVERSIONS = 6;  // conversions the stimulus completes after releases

  logic clk = 1'b0, rst_n, pd = 1'b0, tm = 1'b0, sen = 1'b0, sdi = 1'b0;
  always #(TCLK / 2) clk = ~clk;

  reset_lane #(.ANALOG(0), .SEED(11)) known (.*);
  reset_lane #(.ANALOG(1), .SEED(12)) x_in (.*);
  reset_lane #(.ANALOG(2), .SEED(13)) toggling (.*);

  int seed = 5, total;
  initial begin
    rst_n = 1'bx;
    #0 rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (3 * 12 + 6) @(negedge clk);  // three conversions, into clock 7 of the fourth
    #20 rst_n = 1'b0;  // asserted between edges, caps switched
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2 * 12 + 1) @(negedge clk);  // two conversions
    {tm, sen} = 2'b11;
    for (int i = 0; i < 20; i++) begin
      sdi = $random(seed) & 1;
      @(negedge clk);
    end
    sen = 1'b0;
    repeat (10) @(negedge clk);  // two frames
    {tm, pd} = 2'b01;
    repeat (3) @(negedge clk);
    pd = 1'b0;
    repeat (14) @(negedge clk);  // one conversion
    total = known.unknown + x_in.unknown + toggling.unknown;
    $display("lanes known, x_in, toggling: unknown output bits %0d %0d %0d", known.unknown,
             x_in.unknown, toggling.unknown);
    $display("  in %0d %0d %0d samples; conversions %0d %0d %0d", known.samples, x_in.samples,
             toggling.samples, known.eocs, x_in.eocs, toggling.eocs);
    if (known.eocs < CONVERSIONS || x_in.eocs < CONVERSIONS || toggling.eocs < CONVERSIONS)
      $fatal(1, "reset bench: a lane completed fewer than %0d conversions", CONVERSIONS);
    $display("unknown_outputs = %0d", total);
    $finish;
  end
endmodule
