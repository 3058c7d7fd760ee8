`timescale 1ps / 1fs

// synthesizer loop on the model: pfd and pump, loop filter, vco and divider
module enndz_loop #(
    parameter real GAIN_UP = 104e-6,
    parameter real GAIN_DN = 104e-6,
    parameter real Q_ZERO = 0.5e-15,
    parameter real I_UP = 100e-6,
    parameter real I_DN = 100e-6,
    parameter real T_OVERLAP = 366.0,
    parameter real T_EDGE = 200.0,
    parameter real R_ZERO = 8e3,        // Ohm, rppd in series with C_SERIES
    parameter real C_SERIES = 100e-12,  // F
    parameter real C_SHUNT = 10e-12,    // F, from VCTRL to VSSF
    parameter real V_START = 0.55,      // V, both capacitors at the start
    parameter real F_CENTRE = 2.4e9,    // Hz, vco at V_CENTRE before any step
    parameter real V_CENTRE = 0.55,
    parameter real KVCO = 500e6,        // Hz/V, assumed vco gain
    parameter integer DIVIDE = 60,
    parameter real PHASE_START = 0.0,   // vco cycles at time zero
    parameter real STEP = 100.0         // ps, vco update step
) (
    input  logic ref_clk,
    input  real  shift,                 // Hz, change of the free-running frequency
    output logic fb_clk,
    output logic up,
    output logic dn,
    output real  vctrl,
    output real  frequency,
    output real  current,
    output real  charge
);

  enndz_pfdcp #(
      .GAIN_UP(GAIN_UP),
      .GAIN_DN(GAIN_DN),
      .Q_ZERO(Q_ZERO),
      .I_UP(I_UP),
      .I_DN(I_DN),
      .T_OVERLAP(T_OVERLAP),
      .T_EDGE(T_EDGE)
  ) pump (
      .ref_clk(ref_clk),
      .fb_clk(fb_clk),
      .hold_up(1'b0),
      .hold_dn(1'b0),
      .fb_sel(1'b0),
      .up(up),
      .dn(dn),
      .current(current),
      .charge(charge)
  );

  localparam real TAU = R_ZERO * C_SERIES * C_SHUNT / (C_SERIES + C_SHUNT);

  // filter state: total charge on both capacitors and the voltage across the resistor
  real stored, across, cycles, pump_current, free_shift;
  realtime last_time;
  real next_edge;
  logic next_level;

  initial begin
    fb_clk = 1'b0;
    stored = V_START * (C_SERIES + C_SHUNT);
    across = 0.0;
    cycles = PHASE_START;
    pump_current = 0.0;
    free_shift = 0.0;
    last_time = 0.0;
    next_level = 1'b1;
    next_edge = DIVIDE * ($floor(PHASE_START / DIVIDE) + 1);
    vctrl = V_START;
    frequency = F_CENTRE + KVCO * (V_START - V_CENTRE);
  end

  // exact solution of the filter for a constant pump current, and the vco phase as its integral
  task automatic advance();
    real span, decay, settled, stored_area, across_area;
    span = ($realtime - last_time) * 1e-12;
    if (span > 0.0) begin
      decay = $exp(-span / TAU);
      settled = pump_current * TAU / C_SHUNT;
      stored_area = stored * span + 0.5 * pump_current * span * span;
      across_area = settled * span + (across - settled) * TAU * (1.0 - decay);
      cycles = cycles + (F_CENTRE + free_shift - KVCO * V_CENTRE) * span
               + KVCO * (stored_area + C_SERIES * across_area) / (C_SERIES + C_SHUNT);
      stored = stored + pump_current * span;
      across = settled + (across - settled) * decay;
    end
    last_time = $realtime;
    vctrl = (stored + C_SERIES * across) / (C_SERIES + C_SHUNT);
    frequency = F_CENTRE + free_shift + KVCO * (vctrl - V_CENTRE);
  endtask

  always @(current) begin
    advance();
    pump_current = current;
  end

  always @(shift) begin
    advance();
    free_shift = shift;
    advance();
  end

  // divider edges that fall inside the next step, placed from the present frequency
  always begin
    #(STEP);
    advance();
    if (cycles + frequency * STEP * 1e-12 >= next_edge) begin
      // a rise of frequency inside the last step can carry the phase a few fs past the edge
      fb_clk <= #(next_edge > cycles ? (next_edge - cycles) / frequency * 1e12 : 0.0) next_level;
      next_edge = next_edge + DIVIDE / 2.0;
      next_level = !next_level;
    end
  end

endmodule
