// ---------------------------------------------------------------------------
// achtileclock_preset.sv  drift-aware band and trim of a preset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module achtileclock_preset (
  input  logic       track,
  input  logic       stored_valid,
  input  logic [4:0] stored_code,
  input  logic [9:0] stored_trim,
  input  logic [9:0] stored_drift,
  input  logic [9:0] drift,
  output logic [4:0] preset_band,
  output logic [4:0] preset_up,
  output logic [4:0] preset_down,
  output logic [9:0] preset_trim
);

  localparam logic [4:0] MID_BAND      = 5'd16;
  localparam logic [4:0] TOP_BAND      = 5'd31;
  localparam logic [9:0] TRIM_MID      = 10'd480;
  localparam int         TRIM_MAX      = 960;
  localparam int         TRIM_PER_BAND = 96;

  localparam logic signed [11:0] BAND_CEILING = 12'sd31;
  localparam logic signed [11:0] TRIM_CEILING = 12'sd960;

  logic        [9:0]  difference;
  logic        [9:0]  magnitude;
  logic        [2:0]  whole_magnitude;
  logic signed [11:0] whole;
  logic signed [11:0] rest;
  logic signed [11:0] band_sum;
  logic signed [11:0] trim_sum;
  logic        [4:0]  drift_band;
  logic        [9:0]  drift_trim;

  // ---------------------------------------------------------------------------
  // Drift since the entry was written
  // ---------------------------------------------------------------------------
  // The difference wraps modulo 1024 and reads as -512 to 511. Whole bands
  // are rounded half away from zero, so the remainder lies in -48 to 48 and
  // both signs round alike.
  assign difference = drift - stored_drift;
  assign magnitude  = difference[9] ? 10'(-difference) : difference;

  always_comb begin
    whole_magnitude = 3'd0;
    for (int k = 0; k < 5; k++)
      if (int'(magnitude) >= TRIM_PER_BAND / 2 + TRIM_PER_BAND * k)
        whole_magnitude = 3'(k + 1);
  end

  assign whole = difference[9] ? -12'(whole_magnitude) : 12'(whole_magnitude);
  assign rest  = 12'(signed'(difference)) - 12'(TRIM_PER_BAND) * whole;

  // ---------------------------------------------------------------------------
  // Clamped band and trim
  // ---------------------------------------------------------------------------
  assign band_sum = 12'(stored_code) + whole;
  assign trim_sum = 12'(stored_trim) + rest;

  always_comb begin
    if (band_sum < 0)                   drift_band = 5'd0;
    else if (band_sum > BAND_CEILING)   drift_band = TOP_BAND;
    else                                drift_band = 5'(band_sum);

    if (trim_sum < 0)                   drift_trim = 10'd0;
    else if (trim_sum > TRIM_CEILING)   drift_trim = 10'(TRIM_MAX);
    else                                drift_trim = 10'(trim_sum);
  end

  // ---------------------------------------------------------------------------
  // Selection
  // ---------------------------------------------------------------------------
  always_comb begin
    if (!stored_valid) begin
      preset_band = MID_BAND;
      preset_trim = TRIM_MID;
    end else if (!track) begin
      preset_band = stored_code;
      preset_trim = TRIM_MID;
    end else begin
      preset_band = drift_band;
      preset_trim = drift_trim;
    end
  end

  assign preset_up   = (preset_band == TOP_BAND) ? preset_band : preset_band + 5'd1;
  assign preset_down = (preset_band == 5'd0)     ? preset_band : preset_band - 5'd1;

endmodule
