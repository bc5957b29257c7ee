// ---------------------------------------------------------------------------
// achtileclock_trim.sv  fine trim centring, tracking and drift count
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module achtileclock_trim (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       inner_above,
  input  logic       inner_below,

  input  logic       load,
  input  logic [9:0] preset_trim,
  input  logic       centring,
  input  logic       tracking,

  output logic [9:0] trim,
  output logic [9:0] drift,
  output logic [9:0] trim_next,
  output logic [9:0] drift_next,
  output logic       centred,
  output logic       track_step,
  output logic       end_stop_event
);

  localparam logic [1:0] IN    = 2'b00;
  localparam logic [1:0] BELOW = 2'b01;
  localparam logic [1:0] ABOVE = 2'b10;

  localparam logic [9:0] TRIM_MID    = 10'd480;
  localparam logic [9:0] TRIM_MAX    = 10'd960;
  localparam logic [2:0] FIRST_SHIFT = 3'd5;
  localparam int         CENTRE_WAIT = 48;
  localparam int         CENTRE_RUN  = 8;
  localparam int         TRACK_RUN   = 32;
  localparam logic [5:0] COUNT_TOP   = 6'd63;

  logic [1:0]  sample;
  logic [1:0]  side;
  logic [5:0]  run;
  logic [5:0]  since;
  logic [2:0]  shift;
  logic        direction;
  logic        moved;

  logic        side_up;
  logic        side_down;
  logic        blocked;
  logic        decision;
  logic        centre_step;
  logic        track_ready;
  logic        reversal;
  logic [2:0]  step_shift;
  logic [10:0] step_size;
  logic [10:0] raised;
  logic [9:0]  centre_trim;

  // ---------------------------------------------------------------------------
  // Inner comparator run
  // ---------------------------------------------------------------------------
  // The inner comparator latches on the falling edge of clk like the window,
  // so its outputs are read directly. run counts the samples in a row that
  // match side, and both counts restart at every trim step, so a decision
  // only sees samples taken after the loop has had the step.
  assign sample = {inner_above, inner_below};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      side  <= IN;
      run   <= 6'd0;
      since <= 6'd0;
    end else if (!(centring || tracking) || centre_step || track_step || end_stop_event) begin
      run   <= 6'd0;
      since <= 6'd0;
    end else begin
      if (since != COUNT_TOP) since <= since + 6'd1;

      if (run != 6'd0 && sample == side) begin
        if (run != COUNT_TOP) run <= run + 6'd1;
      end else begin
        side <= sample;
        run  <= 6'd1;
      end
    end

  assign side_up   = (side == ABOVE);
  assign side_down = (side == BELOW);
  assign blocked   = (side_up && trim == TRIM_MAX) || (side_down && trim == 10'd0);

  // ---------------------------------------------------------------------------
  // Centring search
  // ---------------------------------------------------------------------------
  // The step starts at 32 codes and halves each time the side reverses. A
  // decision waits 48 cycles after the previous step, about five time
  // constants of the loop at 4 MHz, and needs the last 8 samples alike.
  assign decision    = (since >= 6'(CENTRE_WAIT)) && (run >= 6'(CENTRE_RUN));
  assign centred     = decision && ((side == IN) || blocked);
  assign centre_step = centring && decision && (side_up || side_down) && !blocked;

  assign reversal   = moved && (side_up != direction);
  assign step_shift = (reversal && shift != 3'd0) ? shift - 3'd1 : shift;
  assign step_size  = 11'd1 << step_shift;
  assign raised     = 11'(trim) + step_size;

  always_comb
    if (side_up) centre_trim = (raised > 11'(TRIM_MAX)) ? TRIM_MAX : 10'(raised);
    else         centre_trim = (11'(trim) < step_size) ? 10'd0 : 10'(11'(trim) - step_size);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      shift     <= FIRST_SHIFT;
      direction <= 1'b0;
      moved     <= 1'b0;
    end else if (!centring) begin
      shift     <= FIRST_SHIFT;
      moved     <= 1'b0;
    end else if (centre_step) begin
      shift     <= step_shift;
      direction <= side_up;
      moved     <= 1'b1;
    end

  // ---------------------------------------------------------------------------
  // Tracking in lock
  // ---------------------------------------------------------------------------
  assign track_ready    = tracking && (run >= 6'(TRACK_RUN)) && (side_up || side_down);
  assign track_step     = track_ready && !blocked;
  assign end_stop_event = track_ready && blocked;

  // ---------------------------------------------------------------------------
  // Trim and drift
  // ---------------------------------------------------------------------------
  always_comb begin
    trim_next  = trim;
    drift_next = drift;
    if (load) begin
      trim_next = preset_trim;
    end else if (centre_step) begin
      trim_next = centre_trim;
    end else if (track_step) begin
      trim_next  = side_up ? trim + 10'd1  : trim - 10'd1;
      drift_next = side_up ? drift + 10'd1 : drift - 10'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trim  <= TRIM_MID;
      drift <= 10'd0;
    end else begin
      trim  <= trim_next;
      drift <= drift_next;
    end

endmodule
