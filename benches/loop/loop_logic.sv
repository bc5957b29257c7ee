// ---------------------------------------------------------------------------
// loop_logic.sv  band logic with warm-start bus writes for co-simulation
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// WARM_BAND has no default, so a deck cannot start at a band it never chose.
// SETTING gives N = 12 + SETTING and stays at 12 (N = 24) unless a deck sets it.
`ifndef SETTING
`define SETTING 12
`endif
// d_cosim takes the inputs and then the outputs in the order of this port
// list, each vector with its most significant bit first, for example
//   adut [clk rst_n above below fb]
//   +    [b4 b3 b2 b1 b0 c4 c3 c2 c1 c0 n4 n3 n2 n1 n0 pfd_rst div_rst preset lock] dut
// d_cosim drives every output low at the operating point and takes the
// reset values a few ps into the run.
module loop_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       above,
  input  logic       below,
  input  logic       fb,
  output logic [4:0] band,
  output logic [4:0] code,
  output logic [4:0] n,
  output logic       pfd_rst,
  output logic       div_rst,
  output logic       preset,
  output logic       lock
);

  localparam logic [7:0]  CTRL       = 8'h00;
  localparam logic [7:0]  BAND_ENTRY = 8'(8'h10 + 4 * `SETTING);
  localparam logic [31:0] BAND_WORD  = {23'd0, 1'b1, 3'd0, 5'(`WARM_BAND)};
  // PRESET_WRITE leaves warm clear, so the write runs a whole preset
`ifdef PRESET_WRITE
  localparam logic        WARM       = 1'b0;
`else
  localparam logic        WARM       = 1'b1;
`endif
  // track (bit 2) is left clear until the decks carry the trim
  localparam logic [31:0] CTRL_WORD  = {20'd0, 4'(`SETTING), 5'd0, 1'b0, WARM, 1'b1};

  localparam logic [2:0]  WAIT       = 3'd0;
  localparam logic [2:0]  BAND_SETUP = 3'd1;
  localparam logic [2:0]  BAND_WRITE = 3'd2;
  localparam logic [2:0]  CTRL_SETUP = 3'd3;
  localparam logic [2:0]  CTRL_WRITE = 3'd4;
  localparam logic [2:0]  DONE       = 3'd5;

  logic [1:0]  reset_pipe;
  logic [2:0]  step;

  logic        psel;
  logic        penable;
  logic [7:0]  paddr;
  logic [31:0] pwdata;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  /* verilator lint_on UNUSEDSIGNAL */

  // ---------------------------------------------------------------------------
  // Bus master
  // ---------------------------------------------------------------------------
  // The master leaves reset through its own two flops, at the same edge as
  // the logic, so its first setup phase falls on a live slave. The CTRL
  // write lands on the seventh rising edge of clk after rst_n rises, and
  // div_rst falls right after that edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                              step <= WAIT;
    else if (reset_pipe[1] && step != DONE) step <= step + 3'd1;

  assign psel    = (step == BAND_SETUP) || (step == BAND_WRITE) ||
                   (step == CTRL_SETUP) || (step == CTRL_WRITE);
  assign penable = (step == BAND_WRITE) || (step == CTRL_WRITE);
  assign paddr   = (step == CTRL_SETUP) || (step == CTRL_WRITE) ? CTRL : BAND_ENTRY;
  assign pwdata  = (step == CTRL_SETUP) || (step == CTRL_WRITE) ? CTRL_WORD : BAND_WORD;

  // ---------------------------------------------------------------------------
  // Logic
  // ---------------------------------------------------------------------------
  achtileclock_logic logic_core (
    .clk         (clk),
    .rst_n       (rst_n),
    .psel        (psel),
    .penable     (penable),
    .pwrite      (1'b1),
    .paddr       (paddr),
    .pwdata      (pwdata),
    .prdata      (prdata),
    .pready      (pready),
    .pslverr     (pslverr),
    .above       (above),
    .below       (below),
    // The transistor decks have no trim or inner comparators yet
    .inner_above (1'b0),
    .inner_below (1'b0),
    .fb          (fb),
    .band        (band),
    .trim        (),
    .code        (code),
    .n           (n),
    .pfd_rst     (pfd_rst),
    .div_rst     (div_rst),
    .preset      (preset),
    .lock        (lock)
  );

endmodule
