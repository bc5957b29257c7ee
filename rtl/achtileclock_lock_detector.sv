// ---------------------------------------------------------------------------
// achtileclock_lock_detector.sv  fb edge count over reference windows
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module achtileclock_lock_detector (
  input  logic clk,
  input  logic rst_n,
  input  logic fb,
  input  logic clear,
  output logic window_done,
  output logic window_match
);

  localparam int WINDOW = 32;

  logic       toggle;
  logic       toggle_meta;
  logic       toggle_sync;
  logic       toggle_seen;
  logic       fb_edge;
  logic [4:0] cycle;
  logic [5:0] fb_count;
  logic [5:0] fb_total;

  // ---------------------------------------------------------------------------
  // fb toggle
  // ---------------------------------------------------------------------------
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) toggle <= 1'b0;
    else        toggle <= !toggle;

  // ---------------------------------------------------------------------------
  // Synchroniser
  // ---------------------------------------------------------------------------
  // In lock the fb edge is aligned with the rising edge of clk, so the toggle
  // is sampled on the falling edge, half a period away from its transition.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      toggle_meta <= 1'b0;
      toggle_sync <= 1'b0;
    end else begin
      toggle_meta <= toggle;
      toggle_sync <= toggle_meta;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) toggle_seen <= 1'b0;
    else        toggle_seen <= toggle_sync;

  assign fb_edge = toggle_sync ^ toggle_seen;

  // ---------------------------------------------------------------------------
  // Window count
  // ---------------------------------------------------------------------------
  assign fb_total     = fb_count + 6'(fb_edge);
  assign window_done  = (cycle == 5'(WINDOW - 1));
  assign window_match = (fb_total == 6'(WINDOW));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle    <= 5'd0;
      fb_count <= 6'd0;
    end else if (clear || window_done) begin
      cycle    <= clear ? 5'd0 : cycle + 5'd1;
      fb_count <= 6'd0;
    end else begin
      cycle    <= cycle + 5'd1;
      fb_count <= fb_total;
    end

endmodule
