// ---------------------------------------------------------------------------
// achtileclock_sequencer.sv  band counter, preset and lock sequencer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module achtileclock_sequencer (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       setting_write,
  input  logic       write_warm,
  input  logic       write_enable,
  input  logic       track,
  input  logic       stored_valid,
  input  logic [4:0] preset_band,
  input  logic [4:0] preset_up,
  input  logic [4:0] preset_down,

  input  logic       step_up,
  input  logic       step_down,
  input  logic       sample_in,
  input  logic       window_done,
  input  logic       window_match,
  input  logic       centred,
  input  logic       track_step,

  output logic       history_fill,
  output logic       detector_clear,
  output logic       trim_load,
  output logic       centring,
  output logic       tracking,

  output logic [4:0] band,
  output logic       preset,
  output logic       div_rst,
  output logic       pfd_rst,
  output logic       lock,
  output logic       searching,
  output logic       cal_fail,
  output logic       store,
  output logic       lost_lock_event,
  output logic [2:0] state
);

  localparam logic [2:0] RESET  = 3'd0;
  localparam logic [2:0] PRESET = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] SETTLE = 3'd3;
  localparam logic [2:0] LOCKED = 3'd4;
  localparam logic [2:0] FAIL   = 3'd5;
  localparam logic [2:0] CENTRE = 3'd6;

  localparam logic [4:0] MID_BAND = 5'd16;
  localparam logic [4:0] TOP_BAND = 5'd31;

  localparam int PRESET_CYCLES  = 4;
  localparam int IN_BAND_CYCLES = 64;
  localparam int STATE_LIMIT    = 1024;
  localparam int STEP_LIMIT     = 64;
  localparam int REFUSED_LIMIT  = 3;

  logic [2:0] next_state;
  logic [4:0] next_band;
  logic       enter;
  logic       active;
  logic       next_active;

  logic [9:0] dwell;
  logic [5:0] in_run;
  logic [5:0] steps;
  logic [1:0] refused;
  logic       matched;

  logic       step;
  logic       refused_step;
  logic       step_fail;
  logic [4:0] stepped_band;
  logic       lock_entry;

  // ---------------------------------------------------------------------------
  // Band arithmetic
  // ---------------------------------------------------------------------------
  assign step         = step_up || step_down;
  assign refused_step = (step_up && band == TOP_BAND) || (step_down && band == 5'd0);
  assign step_fail    = (refused_step && refused == 2'(REFUSED_LIMIT - 1)) ||
                        (steps == 6'(STEP_LIMIT - 1));

  always_comb
    if (refused_step) stepped_band = band;
    else if (step_up) stepped_band = band + 5'd1;
    else              stepped_band = band - 5'd1;

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------
  always_comb begin
    next_state      = state;
    next_band       = band;
    lock_entry      = 1'b0;
    lost_lock_event = 1'b0;
    trim_load       = 1'b0;

    if (setting_write) begin
      if (!write_enable) begin
        next_state = RESET;
      end else if (write_warm && stored_valid) begin
        next_state = SETTLE;
        next_band  = preset_band;
        trim_load  = 1'b1;
      end else begin
        next_state = PRESET;
        next_band  = preset_band;
        trim_load  = 1'b1;
      end
    end else begin
      case (state)
        PRESET:
          if (dwell == 10'(PRESET_CYCLES - 1))
            next_state = SEARCH;

        SEARCH, CENTRE, SETTLE:
          if (step) begin
            if (step_fail) begin
              next_state = FAIL;
            end else begin
              next_state = PRESET;
              next_band  = stepped_band;
            end
          end else if (state == SEARCH) begin
            if (sample_in && in_run == 6'(IN_BAND_CYCLES - 1))
              next_state = track ? CENTRE : SETTLE;
            else if (dwell == 10'(STATE_LIMIT - 1))
              next_state = FAIL;
          end else if (state == CENTRE) begin
            // The search left the lock point inside the window, so a
            // centring that runs out of time still goes on to SETTLE.
            if (centred || dwell == 10'(STATE_LIMIT - 1))
              next_state = SETTLE;
          end else begin
            if (window_done && window_match && matched && sample_in) begin
              next_state = LOCKED;
              lock_entry = 1'b1;
            end else if (dwell == 10'(STATE_LIMIT - 1)) begin
              next_state = FAIL;
            end
          end

        // An out-of-band loss of lock restarts one band towards the side
        // that the comparator reported, because the stored code has just
        // been shown to be short of it. A count mismatch reloads it as is.
        LOCKED:
          if (step) begin
            next_state      = PRESET;
            next_band       = step_up ? preset_up : preset_down;
            lost_lock_event = 1'b1;
            trim_load       = 1'b1;
          end else if (window_done && !window_match) begin
            next_state      = PRESET;
            next_band       = preset_band;
            lost_lock_event = 1'b1;
            trim_load       = 1'b1;
          end

        default: ;
      endcase
    end
  end

  assign enter       = (next_state != state) || setting_write;
  assign active      = (state == SEARCH) || (state == CENTRE) || (state == SETTLE) || (state == LOCKED);
  assign next_active = (next_state == SEARCH) || (next_state == CENTRE) ||
                       (next_state == SETTLE) || (next_state == LOCKED);

  assign history_fill   = !(active && next_active) || setting_write;
  assign detector_clear = !(next_state == SETTLE || next_state == LOCKED) ||
                          (enter && next_state == SETTLE);

  // ---------------------------------------------------------------------------
  // Trim control
  // ---------------------------------------------------------------------------
  // The entry of the setting is written on the entry to LOCKED and again at
  // each tracking step, so a later preset starts from the trim in use.
  assign centring = (state == CENTRE) && (next_state == CENTRE);
  assign tracking = (state == LOCKED) && (next_state == LOCKED) && track;
  assign store    = lock_entry || track_step;

  // ---------------------------------------------------------------------------
  // State and counters
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state   <= RESET;
      band    <= MID_BAND;
      dwell   <= 10'd0;
      in_run  <= 6'd0;
      steps   <= 6'd0;
      refused <= 2'd0;
      matched <= 1'b0;
    end else begin
      state <= next_state;
      band  <= next_band;

      if (enter)                              dwell <= 10'd0;
      else if (dwell != 10'(STATE_LIMIT - 1)) dwell <= dwell + 10'd1;

      if (enter || state != SEARCH || !sample_in) in_run <= 6'd0;
      else                                        in_run <= in_run + 6'd1;

      if (setting_write || lost_lock_event) begin
        steps   <= 6'd0;
        refused <= 2'd0;
      end else if (step && (state == SEARCH || state == CENTRE || state == SETTLE)) begin
        steps   <= steps + 6'd1;
        refused <= refused_step ? refused + 2'd1 : 2'd0;
      end

      if (enter)            matched <= 1'b0;
      else if (window_done) matched <= window_match;
    end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  // The divider loads its reset state from n while div_rst is high, and n
  // takes a new setting at its write. A write that finds the divider held
  // keeps it held one more cycle, so the release never meets a ratio in
  // flight.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      preset    <= 1'b0;
      div_rst   <= 1'b1;
      lock      <= 1'b0;
      searching <= 1'b0;
      cal_fail  <= 1'b0;
    end else begin
      preset    <= (next_state == PRESET);
      div_rst   <= (next_state == RESET) || (next_state == PRESET) ||
                   (setting_write && div_rst);
      lock      <= (next_state == LOCKED);
      searching <= (next_state == PRESET) || (next_state == SEARCH) || (next_state == CENTRE);
      cal_fail  <= (next_state == FAIL);
    end

  // The PFD follows the divider half a period later, so after a release the
  // first pair it compares is the next ref edge and the first fb edge.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) pfd_rst <= 1'b1;
    else        pfd_rst <= div_rst;

endmodule
