`timescale 1ps / 1fs

module enndz_ctrl_reset_tb;

  localparam real PERIOD = 25000.0;

  logic ref_clk = 1'b0;
  logic rst_n;
  logic start;
  logic [2:0] mode;
  logic test, hold_up, hold_dn, fb_sel, busy;
  int samples = 0;
  int unknowns = 0;

  enndz_ctrl controller (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .start(start),
      .mode(mode),
      .test(test),
      .hold_up(hold_up),
      .hold_dn(hold_dn),
      .fb_sel(fb_sel),
      .busy(busy)
  );

  always #(PERIOD / 2) ref_clk = !ref_clk;

  // outputs sampled just before each clock edge once reset is asserted
  bit watching = 1'b0;
  always @(ref_clk) begin
    #(PERIOD / 2 - 100.0);
    if (watching) begin
      samples++;
      // reduction instead of $isunknown, which Icarus 13 reports true for a concatenation of known bits
      if ((^{test, hold_up, hold_dn, fb_sel, busy}) === 1'bx) begin
        unknowns++;
        $display("UNKNOWN at %0.3f ns: test %b hold_up %b hold_dn %b fb_sel %b busy %b", $realtime / 1000.0, test,
                 hold_up, hold_dn, fb_sel, busy);
      end
    end
  end

  initial begin
    // power-up with every input unknown, then reset while the tester's lines are still unknown
    rst_n = 1'bx;
    start = 1'bx;
    mode = 3'bxxx;
    #(3 * PERIOD + 3000.0);
    rst_n = 1'b0;
    #1000.0;
    watching = 1'b1;
    #(4 * PERIOD);

    // tester idle, reset released away from the clock edges
    start = 1'b0;
    mode = 3'd0;
    #(PERIOD / 4);
    rst_n = 1'b1;
    #(8 * PERIOD);

    // one short test after reset reaches every state
    @(negedge ref_clk);
    mode = 3'b111;
    start = 1'b1;
    @(negedge ref_clk);
    start = 1'b0;
    mode = 3'd0;
    #(80 * PERIOD);

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
