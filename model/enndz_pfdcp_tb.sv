`timescale 1ps / 1fs

// charge of one reference cycle at each phase of a list (+phases=FILE, ps)
module tb #(
    parameter real GAIN_UP = 104e-6,
    parameter real GAIN_DN = 104e-6,
    parameter real Q_ZERO = 0.5e-15,
    parameter real I_UP = 100e-6,
    parameter real I_DN = 100e-6,
    parameter real T_OVERLAP = 366.0,
    parameter real T_EDGE = 200.0,
    parameter real PERIOD = 25000.0,
    parameter integer CYCLES = 4
);

  logic ref_clk = 1'b0;
  logic fb_clk = 1'b0;
  logic hold_up = 1'b1;
  logic hold_dn = 1'b1;
  logic fb_sel = 1'b0;
  logic up, dn;
  real current, charge;

  enndz_pfdcp #(
      .GAIN_UP(GAIN_UP),
      .GAIN_DN(GAIN_DN),
      .Q_ZERO(Q_ZERO),
      .I_UP(I_UP),
      .I_DN(I_DN),
      .T_OVERLAP(T_OVERLAP),
      .T_EDGE(T_EDGE)
  ) dut (
      .ref_clk(ref_clk),
      .fb_clk(fb_clk),
      .hold_up(hold_up),
      .hold_dn(hold_dn),
      .fb_sel(fb_sel),
      .up(up),
      .dn(dn),
      .current(current),
      .charge(charge)
  );

  real base, phase;
  event start;

  // clocks of one point
  always @(start) begin
    #(base - $realtime);
    repeat (CYCLES + 1) begin
      ref_clk = 1'b1;
      #(PERIOD / 2) ref_clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  always @(start) begin
    #(base + phase - $realtime);
    repeat (CYCLES + 1) begin
      fb_clk = 1'b1;
      #(PERIOD / 2) fb_clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  string path;
  integer file;
  real first, last;

  initial begin
    if (!$value$plusargs("phases=%s", path)) begin
      $fatal(1, "no +phases=FILE");
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $fatal(1, "cannot open %s", path);
    end
    #(PERIOD);
    while ($fscanf(file, "%f", phase) == 1) begin
      base = $realtime + 2 * PERIOD;
      ->start;

      // holds released shortly before the leading clock's first edge
      #(base + (phase < 0 ? phase : 0.0) - 1000.0 - $realtime);
      hold_up = 1'b0;
      hold_dn = 1'b0;

      // last of CYCLES windows, each centred on a REF edge
      #(base + (CYCLES - 1.5) * PERIOD - $realtime);
      first = dut.charge_now();
      #(PERIOD);
      last = dut.charge_now();
      $display("point %.6f %.12e", phase, last - first);

      #(base + (phase > 0 ? phase : 0.0) + (CYCLES + 1) * PERIOD - $realtime);
      hold_up = 1'b1;
      hold_dn = 1'b1;
      #(PERIOD);
    end
    $fclose(file);
    $finish;
  end

endmodule
