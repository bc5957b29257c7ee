// ---------------------------------------------------------------------------
// tb_reset.sv  unknown outputs of the logic after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_reset;

  localparam real PERIOD  = 4.0;
  localparam int  OUTPUTS = 65;
  localparam int  CYCLES  = 128;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        above;
  logic        below;
  logic        inner_above;
  logic        inner_below;
  logic        fb;
  logic [4:0]  band;
  logic [9:0]  trim;
  logic [4:0]  code;
  logic [4:0]  n;
  logic        pfd_rst;
  logic        div_rst;
  logic        preset;
  logic        lock;

  always #(PERIOD / 2.0) clk = !clk;

  achtileclock_logic dut (.*);

  // fb runs at the reference rate, 0.7 ns behind it
  always @(clk) fb <= #(0.7) clk;

  // ---------------------------------------------------------------------------
  // Output bits seen unknown at least once
  // ---------------------------------------------------------------------------
  logic [OUTPUTS-1:0] unknown_bits = '0;

  task automatic sample();
    logic [OUTPUTS-1:0] outputs;
    outputs = {prdata, pready, pslverr, band, trim, code, n, pfd_rst, div_rst, preset, lock};
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(outputs[i])) unknown_bits[i] = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Reads of every register after the release
  // ---------------------------------------------------------------------------
  task automatic apb_read(input logic [7:0] address);
    @(posedge clk);
    #(PERIOD / 4.0);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(posedge clk);
    #(PERIOD / 4.0);
    penable = 1'b1;
    @(posedge clk);
    #(PERIOD / 4.0);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  initial begin
    rst_n   = 1'b0;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = 8'h00;
    pwdata  = 32'd0;
    above       = 1'b0;
    below       = 1'b0;
    inner_above = 1'b0;
    inner_below = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    fork
      begin
        for (int address = 0; address <= 8'h84; address += 4)
          apb_read(8'(address));
      end
      repeat (CYCLES) begin
        @(posedge clk);
        #(PERIOD / 8.0);
        sample();
        @(negedge clk);
        #(PERIOD / 8.0);
        sample();
      end
    join

    $display("reset_unknowns %0d", $countones(unknown_bits));
    $finish;
  end

endmodule
