// ---------------------------------------------------------------------------
// loop_standin.sv  behavioural comparators and divider for logic tests
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module loop_standin (
  input  logic       clk,
  input  logic [4:0] band,
  input  logic [9:0] trim,
  input  logic       preset,
  input  logic       div_rst,
  output logic       above,
  output logic       below,
  output logic       inner_above,
  output logic       inner_below,
  output logic       fb
);

  localparam real PERIOD        = 4.0;
  localparam real TRIM_MID      = 480.0;
  localparam real TRIM_PER_BAND = 96.0;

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

  // The lock point lies at target + point in band units, where a band plus
  // its trim sits at band + (trim - 480) / 96. The default window of 0.6
  // band units puts every band but target outside it.
  real        point        = 0.0;    // lock point beyond target, band units
  real        point_rate   = 0.0;    // lock point drift a cycle, band units
  real        window_units = 0.6;    // band units from vmid to a window edge
  real        follow       = 0.5;    // share of the vc1 error left after a cycle
  real        inner_edge   = 0.12;   // dead band edge, in half windows
  logic       inner_force_on     = 1'b0;
  logic [1:0] inner_force_sample = 2'b00;  // {inner_above, inner_below}

  real offset = 0.0;                 // vc1 from the window centre, in half windows

  function automatic real band_error_now();
    return target + point - (integer'(band) + (real'(trim) - TRIM_MID) / TRIM_PER_BAND);
  endfunction

  function automatic real lock_offset();
    return band_error_now() / window_units;
  endfunction

  function automatic bit in_window();
    return lock_offset() < 1.0 && lock_offset() > -1.0;
  endfunction

  function automatic real period_now();
    if (fb_period > 0.0) return fb_period;
    if (in_window()) return PERIOD;
    return PERIOD * (1.0 + band_error * band_error_now());
  endfunction

  // ---------------------------------------------------------------------------
  // Fine loop and comparator
  // ---------------------------------------------------------------------------
  always @(posedge clk) begin
    if (preset)
      offset = 0.0;
    else if (!div_rst) begin
      if (in_window()) offset = lock_offset() + follow * (offset - lock_offset());
      else if (band_error_now() > 0.0) offset = offset + drift;
      else offset = offset - drift;
    end
    point = point + point_rate;
  end

  initial begin
    above       = 1'b0;
    below       = 1'b0;
    inner_above = 1'b0;
    inner_below = 1'b0;
  end

  always @(negedge clk) begin
    if (force_on) {above, below} = force_sample;
    else begin
      above = (offset > 1.0);
      below = (offset < -1.0);
    end

    if (inner_force_on) {inner_above, inner_below} = inner_force_sample;
    else begin
      inner_above = (offset > inner_edge);
      inner_below = (offset < -inner_edge);
    end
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
