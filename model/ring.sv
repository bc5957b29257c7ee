// ---------------------------------------------------------------------------
// ring.sv  banded ring oscillator as an integrated phase
// ---------------------------------------------------------------------------
`timescale 1fs / 1fs

module ring (
  input  logic [4:0]                          band,
  input  logic [9:0]                          trim,
  input  achtileclock_model_pkg::trajectory_t trajectory,
  input  int                                  trajectory_serial,
  input  int                                  align_serial,
  output logic                                clk
);

  import achtileclock_model_pkg::*;

  // The table is extrapolated from its end segments, and a ring cannot run
  // backwards, so the frequency is floored.
  localparam real FLOOR = 1e8;

  // Phase integrals use 3-point Gauss-Legendre on pieces of at most PIECE.
  localparam real PIECE   = 50e-12;
  localparam real NODE    = 0.7745966692414834;
  localparam real W_OUTER = 5.0 / 9.0;
  localparam real W_INNER = 8.0 / 9.0;

  trajectory_t path;
  int          path_band = 16;
  int          path_trim = TRIM_MID;
  // Relative offset of the whole table, 0 unless a command sets it: a run
  // compared with a transistor run whose ring is measured off the table.
  real         offset = 0.0;
  real         anchor_time = 0.0;
  real         anchor_phase = 0.0;
  bit          running = 1'b0;
  int unsigned epoch = 0;

  // A band that the far-end table lacks, found while integrating
  int          missing_band = -1;
  real         missing_temp;

  // Temperature ramp, from ramp_temp at ramp_time towards ramp_target
  real         ramp_time = 0.0;
  real         ramp_temp;
  real         ramp_rate = 0.0;
  real         ramp_target;

  initial clk = 1'b0;

  // ---------------------------------------------------------------------------
  // Frequency and phase
  // ---------------------------------------------------------------------------
  function automatic real temperature_at(real t);
    real moved = ramp_rate * (t - ramp_time);
    if (ramp_rate == 0.0 || t <= ramp_time) return ramp_temp;
    if (magnitude(moved) >= magnitude(ramp_target - ramp_temp)) return ramp_target;
    return ramp_temp + moved;
  endfunction

  // One band's curve at the given temperature, the near and far tables
  // interpolated linearly in temperature
  function automatic real band_curve(int code, int i, real v, real celsius);
    real share;
    real near;
    real far;
    share = (v - vctrl_points[i]) / (vctrl_points[i + 1] - vctrl_points[i]);
    near  = band_freq[code][i] + (band_freq[code][i + 1] - band_freq[code][i]) * share;
    if (!has_far || celsius == temp) return near;
    if (!far_seen[code]) begin
      missing_band = code;
      missing_temp = celsius;
    end
    far = far_freq[code][i] + (far_freq[code][i + 1] - far_freq[code][i]) * share;
    return near + (far - near) * (celsius - temp) / (far_temp - temp);
  endfunction

  // Bands past 0 or 31 continue the nearest two
  function automatic real extended_curve(int code, int i, real v, real celsius);
    real last;
    if (code < 0) begin
      last = band_curve(0, i, v, celsius);
      return last + code * (band_curve(1, i, v, celsius) - last);
    end
    if (code > BANDS - 1) begin
      last = band_curve(BANDS - 1, i, v, celsius);
      return last + (code - BANDS + 1) * (last - band_curve(BANDS - 2, i, v, celsius));
    end
    return band_curve(code, i, v, celsius);
  endfunction

  // The trim adds (trim - 480) x trim_step band units of current, taken as
  // linear between the curves of the two bands around that position at the
  // same vctrl. trim_step is a stand-in (1/96) until the oscillator bench
  // measures the trim's step per code.
  function automatic real frequency(int code, int trim_code, real v, real celsius);
    int  i = 0;
    real position;
    int  lower;
    real share;
    real f;
    while (i < points - 2 && v >= vctrl_points[i + 1]) i++;
    position = code + (trim_code - TRIM_MID) * trim_step;
    lower    = int'($floor(position));
    share    = position - lower;
    f = extended_curve(lower, i, v, celsius);
    if (share != 0.0) f += share * (extended_curve(lower + 1, i, v, celsius) - f);
    f = f * (1.0 + offset);
    return (f > FLOOR) ? f : FLOOR;
  endfunction

  function automatic real rate(real t);
    return frequency(path_band, path_trim, vctrl_at(path, t), temperature_at(t));
  endfunction

  function automatic real cycles(real from, real to);
    int  pieces;
    real width;
    real middle;
    real sum = 0.0;
    pieces = int'($ceil(magnitude(to - from) / PIECE));
    if (pieces < 1) pieces = 1;
    width = (to - from) / pieces;
    for (int i = 0; i < pieces; i++) begin
      middle = from + (i + 0.5) * width;
      sum += W_OUTER * (rate(middle - NODE * width / 2.0) + rate(middle + NODE * width / 2.0)) +
             W_INNER * rate(middle);
    end
    return sum * width / 2.0;
  endfunction

  // Newton on the phase integral, from a first guess at the present rate
  function automatic real edge_time(real wanted);
    real t;
    real step;
    t = anchor_time + wanted / rate(anchor_time);
    for (int i = 0; i < 20; i++) begin
      step = (cycles(anchor_time, t) - wanted) / rate(t);
      t -= step;
      if (t <= anchor_time) t = anchor_time + 1e-18;
      if (magnitude(step) < 1e-18) break;
    end
    return t;
  endfunction

  // ---------------------------------------------------------------------------
  // Edges
  // ---------------------------------------------------------------------------
  task automatic check_table();
    if (missing_band >= 0)
      $fatal(1, "model assertion failed at %.6e s: band %0d is not in the far-end table, needed at %.2f C",
             now(), missing_band, missing_temp);
  endtask

  task automatic advance(real t);
    anchor_phase += cycles(anchor_time, t);
    anchor_time   = t;
    check_table();
  endtask

  task automatic arm();
    real         target;
    real         when;
    int unsigned mine;
    epoch++;
    mine   = epoch;
    target = (anchor_phase < 0.5) ? 0.5 : 1.0;
    when   = edge_time(target - anchor_phase);
    check_table();
    fork
      begin
        #((when - now()) * TICKS);
        if (mine == epoch) begin
          anchor_time  = when;
          anchor_phase = (target == 1.0) ? 0.0 : 0.5;
          clk          = (target == 1.0);
          arm();
        end
      end
    join_none
  endtask

  // ---------------------------------------------------------------------------
  // Changes of band and control voltage
  // ---------------------------------------------------------------------------
  always @(trajectory_serial) begin
    if (running) advance(trajectory.start);
    else anchor_time = trajectory.start;
    path      = trajectory;
    path_band = int'(band);
    path_trim = int'(trim);
    running   = 1'b1;
    arm();
  end

  always @(band)
    if (running) begin
      advance(now());
      path_band = int'(band);
      arm();
    end

  always @(trim)
    if (running) begin
      advance(now());
      path_trim = int'(trim);
      arm();
    end

  // A new ramp starts from the temperature reached now. A rate of zero sets
  // the target at once.
  task automatic set_ramp(real rate_k_per_s, real target);
    if (running) advance(now());
    ramp_temp   = (rate_k_per_s == 0.0) ? target : temperature_at(now());
    ramp_time   = now();
    ramp_target = target;
    ramp_rate   = (target >= ramp_temp) ? magnitude(rate_k_per_s) : -magnitude(rate_k_per_s);
    if (running) arm();
  endtask

  task automatic set_offset(real relative);
    if (running) advance(now());
    offset = relative;
    if (running) arm();
  endtask

  // The divider takes this instant as a rising edge of its own count, so
  // the output level is left as it is.
  always @(align_serial)
    if (running) begin
      anchor_time  = now();
      anchor_phase = 0.0;
      arm();
    end

endmodule
