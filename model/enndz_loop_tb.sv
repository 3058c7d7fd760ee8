`timescale 1ps / 1fs

// frequency step of the loop on the model
module tb #(
    parameter real GAIN_UP = 104e-6,
    parameter real GAIN_DN = 104e-6,
    parameter real Q_ZERO = 0.5e-15,
    parameter real I_UP = 100e-6,
    parameter real I_DN = 100e-6,
    parameter real T_OVERLAP = 366.0,
    parameter real T_EDGE = 200.0,
    parameter real KVCO = 500e6,
    parameter real SHIFT = -25e6,
    parameter real T_SHIFT = 3e6,
    parameter real T_STOP = 15e6,
    parameter real PERIOD = 25000.0,
    parameter real FIRST_REF = 20000.0
);

  localparam real F_CENTRE = 2.4e9;
  localparam integer DIVIDE = 60;

  logic ref_clk = 1'b0;
  logic fb_clk, up, dn;
  real shift = 0.0;
  real vctrl, frequency, current, charge;

  // vco phase set so that the first FB edge meets the first REF edge
  enndz_loop #(
      .GAIN_UP(GAIN_UP),
      .GAIN_DN(GAIN_DN),
      .Q_ZERO(Q_ZERO),
      .I_UP(I_UP),
      .I_DN(I_DN),
      .T_OVERLAP(T_OVERLAP),
      .T_EDGE(T_EDGE),
      .F_CENTRE(F_CENTRE),
      .KVCO(KVCO),
      .DIVIDE(DIVIDE),
      .PHASE_START(DIVIDE - F_CENTRE * FIRST_REF * 1e-12)
  ) loop (
      .ref_clk(ref_clk),
      .shift(shift),
      .fb_clk(fb_clk),
      .up(up),
      .dn(dn),
      .vctrl(vctrl),
      .frequency(frequency),
      .current(current),
      .charge(charge)
  );

  initial begin
    #(FIRST_REF);
    forever begin
      ref_clk = 1'b1;
      #(PERIOD / 2) ref_clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial begin
    #(T_SHIFT) shift = SHIFT;
  end

  initial begin
    #(T_STOP) $finish;
  end

  // edges, and the loop state between pulses
  always @(posedge ref_clk) $display("ref %.3f", $realtime);
  always @(posedge fb_clk) $display("fb %.3f", $realtime);
  always @(negedge ref_clk) $display("mid %.3f %.9f %.3f %.9e", $realtime, vctrl, frequency, loop.pump.charge);

endmodule
