// ---------------------------------------------------------------------------
// achtileclock_logic.sv  band selection logic of the tile PLL
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module achtileclock_logic (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  input  logic        above,
  input  logic        below,
  input  logic        inner_above,
  input  logic        inner_below,
  input  logic        fb,

  output logic [4:0]  band,
  output logic [9:0]  trim,
  output logic [4:0]  code,
  output logic [4:0]  n,
  output logic        pfd_rst,
  output logic        div_rst,
  output logic        preset,
  output logic        lock
);

  logic [1:0] reset_pipe;
  logic       reset_n;

  logic       setting_write;
  logic       write_warm;
  logic       write_enable;
  logic       track;
  logic       stored_valid;
  logic [4:0] stored_code;
  logic [9:0] stored_trim;
  logic [9:0] stored_drift;

  logic [4:0] preset_band;
  logic [4:0] preset_up;
  logic [4:0] preset_down;
  logic [9:0] preset_trim;

  logic       store;
  logic       lost_lock_event;
  logic       end_stop_event;
  logic       searching;
  logic       cal_fail;
  logic [2:0] state;

  logic       history_fill;
  logic       step_up;
  logic       step_down;
  logic       sample_in;

  logic       detector_clear;
  logic       window_done;
  logic       window_match;

  logic       trim_load;
  logic       centring;
  logic       tracking;
  logic       centred;
  logic       track_step;
  logic [9:0] drift;
  logic [9:0] trim_next;
  logic [9:0] drift_next;

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------
  achtileclock_registers registers (
    .clk             (clk),
    .rst_n           (reset_n),
    .psel            (psel),
    .penable         (penable),
    .pwrite          (pwrite),
    .paddr           (paddr),
    .pwdata          (pwdata),
    .prdata          (prdata),
    .pready          (pready),
    .pslverr         (pslverr),
    .setting_write   (setting_write),
    .write_warm      (write_warm),
    .write_enable    (write_enable),
    .track           (track),
    .stored_valid    (stored_valid),
    .stored_code     (stored_code),
    .stored_trim     (stored_trim),
    .stored_drift    (stored_drift),
    .n               (n),
    .code            (code),
    .store           (store),
    .store_trim      (trim_next),
    .store_drift     (drift_next),
    .band            (band),
    .trim            (trim),
    .drift           (drift),
    .lock            (lock),
    .searching       (searching),
    .cal_fail        (cal_fail),
    .lost_lock_event (lost_lock_event),
    .end_stop_event  (end_stop_event),
    .state           (state)
  );

  achtileclock_preset preset_values (
    .track        (track),
    .stored_valid (stored_valid),
    .stored_code  (stored_code),
    .stored_trim  (stored_trim),
    .stored_drift (stored_drift),
    .drift        (drift),
    .preset_band  (preset_band),
    .preset_up    (preset_up),
    .preset_down  (preset_down),
    .preset_trim  (preset_trim)
  );

  achtileclock_debounce debounce (
    .clk       (clk),
    .rst_n     (reset_n),
    .above     (above),
    .below     (below),
    .fill      (history_fill),
    .step_up   (step_up),
    .step_down (step_down),
    .sample_in (sample_in)
  );

  achtileclock_lock_detector lock_detector (
    .clk          (clk),
    .rst_n        (reset_n),
    .fb           (fb),
    .clear        (detector_clear),
    .window_done  (window_done),
    .window_match (window_match)
  );

  achtileclock_sequencer sequencer (
    .clk             (clk),
    .rst_n           (reset_n),
    .setting_write   (setting_write),
    .write_warm      (write_warm),
    .write_enable    (write_enable),
    .track           (track),
    .stored_valid    (stored_valid),
    .preset_band     (preset_band),
    .preset_up       (preset_up),
    .preset_down     (preset_down),
    .step_up         (step_up),
    .step_down       (step_down),
    .sample_in       (sample_in),
    .window_done     (window_done),
    .window_match    (window_match),
    .centred         (centred),
    .track_step      (track_step),
    .history_fill    (history_fill),
    .detector_clear  (detector_clear),
    .trim_load       (trim_load),
    .centring        (centring),
    .tracking        (tracking),
    .band            (band),
    .preset          (preset),
    .div_rst         (div_rst),
    .pfd_rst         (pfd_rst),
    .lock            (lock),
    .searching       (searching),
    .cal_fail        (cal_fail),
    .store           (store),
    .lost_lock_event (lost_lock_event),
    .state           (state)
  );

  achtileclock_trim trim_control (
    .clk            (clk),
    .rst_n          (reset_n),
    .inner_above    (inner_above),
    .inner_below    (inner_below),
    .load           (trim_load),
    .preset_trim    (preset_trim),
    .centring       (centring),
    .tracking       (tracking),
    .trim           (trim),
    .drift          (drift),
    .trim_next      (trim_next),
    .drift_next     (drift_next),
    .centred        (centred),
    .track_step     (track_step),
    .end_stop_event (end_stop_event)
  );

endmodule
