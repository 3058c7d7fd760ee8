`timescale 1ns / 1ps

// short count for the testmode bench, which would otherwise run five times longer; the 64-cycle count is
// left to the controller's own bench
module enndz_ctrl_cosim (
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

  enndz_ctrl #(.CYCLES(8)) controller (.*);

endmodule
