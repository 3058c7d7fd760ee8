`timescale 1ps / 1fs

// real-number model of the pfd and charge pump; current is positive into CPOUT
module enndz_pfdcp #(
    parameter real GAIN_UP = 104e-6,   // A, mean of (Q(phi) - Q(0)) / phi from +50 to +200 ps
    parameter real GAIN_DN = 104e-6,   // A, the same from -50 to -200 ps
    parameter real Q_ZERO = 0.5e-15,   // C, net charge of a zero-phase cycle
    parameter real I_UP = 100e-6,      // A, forced UP
    parameter real I_DN = 100e-6,      // A, forced DN
    parameter real T_OVERLAP = 366.0,  // ps, later edge to the end of both pulses
    parameter real T_EDGE = 200.0      // ps, lone pulse time over which the gain holds
) (
    input  logic ref_clk,
    input  logic fb_clk,
    input  logic hold_up,
    input  logic hold_dn,
    input  logic fb_sel,
    output logic up,
    output logic dn,
    output real  current,
    output real  charge
);

  logic up_kept, dn_kept;
  logic [1:0] lone, lone_before;
  realtime lone_since, last_update;
  wire dn_clk = fb_sel ? ref_clk : fb_clk;

  // i = Q(0) / overlap while both are on, the gain of the lone side for T_EDGE, then its forced-state current
  function automatic real pump_current();
    realtime lone_time = $realtime - lone_since;
    if (up && dn) return Q_ZERO / (T_OVERLAP * 1e-12);
    if (up) return lone_time < T_EDGE ? GAIN_UP : I_UP;
    if (dn) return lone_time < T_EDGE ? -GAIN_DN : -I_DN;
    return 0.0;
  endfunction

  // charge is brought up to date only at the model's own events, so readers between them call this
  function automatic real charge_now();
    return charge + current * ($realtime - last_update) * 1e-12;
  endfunction

  task automatic update();
    charge = charge_now();
    last_update = $realtime;
    lone = {dn && !up, up && !dn};
    if (lone != lone_before && lone != 2'b00) begin
      lone_since = $realtime;
      fork
        #(T_EDGE) update();
      join_none
    end
    lone_before = lone;
    current = pump_current();
  endtask

  initial begin
    up = 1'b0;
    dn = 1'b0;
    up_kept = 1'b0;
    dn_kept = 1'b0;
    lone_before = 2'b00;
    lone_since = 0.0;
    last_update = 0.0;
    current = 0.0;
    charge = 0.0;
  end

  // flip-flops with keepers: an edge that finds its side already set is kept until the reset
  always @(posedge ref_clk)
    if (!hold_up) begin
      if (up) up_kept = 1'b1;
      else up = 1'b1;
      update();
    end

  always @(posedge dn_clk)
    if (!hold_dn) begin
      if (dn) dn_kept = 1'b1;
      else dn = 1'b1;
      update();
    end

  always @(hold_up)
    if (hold_up) begin
      up = 1'b0;
      up_kept = 1'b0;
      update();
    end

  always @(hold_dn)
    if (hold_dn) begin
      dn = 1'b0;
      dn_kept = 1'b0;
      update();
    end

  // reset from both sides on, after the overlap
  always begin
    wait (up && dn);
    #(T_OVERLAP);
    if (up && dn) begin
      up = up_kept && !hold_up;
      dn = dn_kept && !hold_dn;
      up_kept = 1'b0;
      dn_kept = 1'b0;
      update();
    end
  end

endmodule
