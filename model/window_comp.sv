// ---------------------------------------------------------------------------
// window_comp.sv  window and inner comparators on vc1, latched on ref fall
// ---------------------------------------------------------------------------
`timescale 1fs / 1fs

module window_comp (
  input  logic                                ref_clk,
  input  achtileclock_model_pkg::trajectory_t trajectory,
  output logic                                above,
  output logic                                below,
  output logic                                inner_above,
  output logic                                inner_below
);

  import achtileclock_model_pkg::*;

  real vc1;

  initial begin
    above       = 1'b0;
    below       = 1'b0;
    inner_above = 1'b0;
    inner_below = 1'b0;
  end

  // dead comes from the parameter file. Its 12 mV stands in until the
  // transistor comparators at vmid +- dead are measured.
  always @(negedge ref_clk) begin
    vc1         = vc1_at(trajectory, now());
    above       = (vc1 > vh);
    below       = (vc1 < vl);
    inner_above = (vc1 > vmid + dead);
    inner_below = (vc1 < vmid - dead);
  end

endmodule
