`timescale 1ns / 1ps

// the testmode bench runs a short count to keep its run time down; the full 64-cycle count is
// checked by the controller's own bench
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
