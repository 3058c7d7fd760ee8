`timescale 1ns / 1ps

// test controller of the pfd and charge pump, clocked by the reference
module enndz_ctrl #(
    parameter int CYCLES = 64
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [2:0] mode,
    output logic       test,
    output logic       hold_up,
    output logic       hold_dn,
    output logic       fb_sel,
    output logic       busy
);

  localparam logic [1:0] NORMAL = 2'd0;
  localparam logic [1:0] FORCE_UP = 2'd1;
  localparam logic [1:0] FORCE_DN = 2'd2;
  localparam logic [1:0] OVERLAP = 2'd3;
  localparam int COUNT_BITS = $clog2(CYCLES + 1);

  typedef enum logic [2:0] {
    IDLE,
    ENTER,
    ARM,
    RUN,
    LEAVE,
    EXIT
  } state_t;

  state_t state;
  logic [1:0] function_q;
  logic route_pad_q;
  logic [COUNT_BITS-1:0] count;
  logic hold_up_rise, hold_dn_rise;
  logic hold_up_fall, hold_dn_fall;
  logic last_pulse;

  // mode word and sequence
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= EXIT;
      function_q <= NORMAL;
      route_pad_q <= 1'b0;
      count <= '0;
      test <= 1'b0;
      fb_sel <= 1'b0;
      hold_up_rise <= 1'b1;
      hold_dn_rise <= 1'b1;
    end else begin
      case (state)
        IDLE: begin
          if (start && mode[1:0] != NORMAL) begin
            function_q <= mode[1:0];
            route_pad_q <= mode[2];
            hold_up_rise <= 1'b1;
            hold_dn_rise <= 1'b1;
            state <= ENTER;
          end
        end

        ENTER: begin
          test <= route_pad_q;
          fb_sel <= function_q == FORCE_DN || function_q == OVERLAP;
          state <= ARM;
        end

        ARM: begin
          hold_up_rise <= function_q == FORCE_DN;
          hold_dn_rise <= function_q == FORCE_UP;
          count <= '0;
          state <= RUN;
        end

        // the first edge in RUN is the first that pumps; a forced state ends on the edge 64 periods later
        RUN: begin
          if (count == COUNT_BITS'(CYCLES)) begin
            hold_up_rise <= 1'b1;
            hold_dn_rise <= 1'b1;
            state <= LEAVE;
          end else begin
            count <= count + 1'b1;
          end
        end

        LEAVE: begin
          test <= 1'b0;
          fb_sel <= 1'b0;
          state <= EXIT;
        end

        default: begin
          hold_up_rise <= 1'b0;
          hold_dn_rise <= 1'b0;
          state <= IDLE;
        end
      endcase
    end
  end

  // overlapped pulses stop after the 64th, half a period before the edge that would give a 65th
  assign last_pulse = state == RUN && function_q == OVERLAP && count == COUNT_BITS'(CYCLES);

  // holds are asserted on a rising edge and released on the falling edge after it
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      hold_up_fall <= 1'b1;
      hold_dn_fall <= 1'b1;
    end else begin
      hold_up_fall <= hold_up_rise || last_pulse;
      hold_dn_fall <= hold_dn_rise || last_pulse;
    end
  end

  assign hold_up = hold_up_rise || hold_up_fall;
  assign hold_dn = hold_dn_rise || hold_dn_fall;
  assign busy = state != IDLE || hold_up || hold_dn;

endmodule
