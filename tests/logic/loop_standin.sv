// ---------------------------------------------------------------------------
// loop_standin.sv  behavioural comparator and divider for logic tests
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module loop_standin (
  input  logic       clk,
  input  logic [4:0] band,
  input  logic       preset,
  input  logic       div_rst,
  output logic       above,
  output logic       below,
  output logic       fb
);

  localparam real PERIOD = 4.0;

  // ---------------------------------------------------------------------------
  // Controls set by the testbench
  // ---------------------------------------------------------------------------
  integer     target       = 16;     // band at which the loop can lock
  real        drift        = 0.1;    // vc1 drift a cycle, in half windows
  real        band_error   = 0.02;   // fb period error a band away from target
  real        fb_phase     = 0.1;    // fb lag behind the reference, ns
  real        fb_period    = 0.0;    // fixed fb period when above zero
  logic       force_on     = 1'b0;
  logic [1:0] force_sample = 2'b00;  // {above, below}

  real offset = 0.0;                 // vc1 from the window centre, in half windows

  function automatic real period_now();
    if (fb_period > 0.0) return fb_period;
    return PERIOD * (1.0 + band_error * (target - integer'(band)));
  endfunction

  // ---------------------------------------------------------------------------
  // Fine loop and comparator
  // ---------------------------------------------------------------------------
  always @(posedge clk)
    if (preset)
      offset = 0.0;
    else if (!div_rst) begin
      if (integer'(band) == target) offset = 0.5 * offset;
      else if (integer'(band) < target) offset = offset + drift;
      else offset = offset - drift;
    end

  initial begin
    above = 1'b0;
    below = 1'b0;
  end

  always @(negedge clk)
    if (force_on) {above, below} = force_sample;
    else begin
      above = (offset > 1.0);
      below = (offset < -1.0);
    end

  // ---------------------------------------------------------------------------
  // Divider
  // ---------------------------------------------------------------------------
  // The divider restarts on the release of div_rst and gives its first
  // edge one fb period after it, late by fb_phase.
  real next_edge;

  initial fb = 1'b0;

  always begin
    @(negedge div_rst);
    next_edge = $realtime + period_now() + fb_phase;
    while (!div_rst) begin
      #(next_edge - $realtime);
      if (!div_rst) begin
        fb = 1'b1;
        #(period_now() / 2.0);
        fb = 1'b0;
        next_edge = next_edge + period_now();
      end
    end
  end

endmodule
