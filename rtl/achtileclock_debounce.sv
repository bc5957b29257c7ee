// ---------------------------------------------------------------------------
// achtileclock_debounce.sv  window comparator history and step decision
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module achtileclock_debounce (
  input  logic clk,
  input  logic rst_n,
  input  logic above,
  input  logic below,
  input  logic fill,
  output logic step_up,
  output logic step_down,
  output logic sample_in
);

  localparam logic [1:0] IN    = 2'b00;
  localparam logic [1:0] BELOW = 2'b01;
  localparam logic [1:0] ABOVE = 2'b10;

  logic [1:0] sample;
  logic [1:0] previous;
  logic [1:0] oldest;

  // The comparator latches on the falling edge of the reference, so its
  // outputs are read here directly as the newest of the three samples.
  // A sample with both outputs high matches no pattern and is not in band.
  assign sample = {above, below};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous <= IN;
      oldest   <= IN;
    end else if (fill) begin
      previous <= IN;
      oldest   <= IN;
    end else begin
      previous <= sample;
      oldest   <= previous;
    end

  assign sample_in = (sample == IN);
  assign step_up   = (oldest == IN) && (previous == ABOVE) && (sample == ABOVE);
  assign step_down = (oldest == IN) && (previous == BELOW) && (sample == BELOW);

endmodule
