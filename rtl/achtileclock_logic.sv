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
  input  logic        fb,

  output logic [4:0]  band,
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
  logic       stored_valid;
  logic [4:0] stored_code;

  logic       store;
  logic       lost_lock_event;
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
    .stored_valid    (stored_valid),
    .stored_code     (stored_code),
    .n               (n),
    .code            (code),
    .store           (store),
    .band            (band),
    .lock            (lock),
    .searching       (searching),
    .cal_fail        (cal_fail),
    .lost_lock_event (lost_lock_event),
    .state           (state)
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
    .stored_valid    (stored_valid),
    .stored_code     (stored_code),
    .step_up         (step_up),
    .step_down       (step_down),
    .sample_in       (sample_in),
    .window_done     (window_done),
    .window_match    (window_match),
    .history_fill    (history_fill),
    .detector_clear  (detector_clear),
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

endmodule
