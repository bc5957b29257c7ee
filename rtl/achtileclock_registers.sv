// ---------------------------------------------------------------------------
// achtileclock_registers.sv  APB registers with band and pump tables
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module achtileclock_registers (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  // Reserved bits of the write data are ignored.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic        setting_write,
  output logic        write_warm,
  output logic        write_enable,
  output logic        track,
  output logic        stored_valid,
  output logic [4:0]  stored_code,
  output logic [9:0]  stored_trim,
  output logic [9:0]  stored_drift,
  output logic [4:0]  n,
  output logic [4:0]  code,

  input  logic        store,
  input  logic [9:0]  store_trim,
  input  logic [9:0]  store_drift,
  input  logic [4:0]  band,
  input  logic [9:0]  trim,
  input  logic [9:0]  drift,
  input  logic        lock,
  input  logic        searching,
  input  logic        cal_fail,
  input  logic        lost_lock_event,
  input  logic        end_stop_event,
  input  logic [2:0]  state
);

  localparam int          SETTINGS   = 13;
  localparam int          N_MIN      = 12;
  localparam logic [9:0]  TRIM_MID   = 10'd480;
  localparam logic [9:0]  TRIM_MAX   = 10'd960;

  localparam logic [7:0]  CTRL       = 8'h00;
  localparam logic [7:0]  STATUS     = 8'h04;
  localparam logic [7:0]  DRIFT      = 8'h08;
  localparam logic [7:0]  BAND_FIRST = 8'h10;
  localparam logic [7:0]  BAND_LAST  = 8'h40;
  localparam logic [7:0]  PUMP_FIRST = 8'h50;
  localparam logic [7:0]  PUMP_LAST  = 8'h80;

  logic [3:0] setting;
  logic       warm;
  logic       enable;
  logic       track_bit;
  logic       lost_lock;
  logic       end_stop;
  logic       band_valid [SETTINGS];
  logic [4:0] band_code  [SETTINGS];
  logic [9:0] band_trim  [SETTINGS];
  logic [9:0] band_drift [SETTINGS];
  logic [4:0] pump_code  [SETTINGS];

  logic       access;
  logic       write;
  logic       ctrl_hit;
  logic       status_hit;
  logic       drift_hit;
  logic       band_hit;
  logic       pump_hit;
  logic [3:0] band_index;
  logic [3:0] pump_index;
  logic [3:0] write_setting;
  logic       setting_legal;
  logic       trim_legal;
  logic       band_write;
  logic [3:0] lookup;
  logic [31:0] read_data;

  // ---------------------------------------------------------------------------
  // Decode
  // ---------------------------------------------------------------------------
  assign access      = psel && penable;
  assign write       = access && pwrite;

  assign band_index  = 4'((paddr - BAND_FIRST) >> 2);
  assign pump_index  = 4'((paddr - PUMP_FIRST) >> 2);

  assign ctrl_hit    = (paddr == CTRL);
  assign status_hit  = (paddr == STATUS);
  assign drift_hit   = (paddr == DRIFT);
  assign band_hit    = (paddr >= BAND_FIRST) && (paddr <= BAND_LAST) && (paddr[1:0] == 2'b00);
  assign pump_hit    = (paddr >= PUMP_FIRST) && (paddr <= PUMP_LAST) && (paddr[1:0] == 2'b00);

  assign write_setting = pwdata[11:8];
  assign setting_legal = (write_setting < 4'(SETTINGS));

  assign trim_legal    = (pwdata[21:12] <= TRIM_MAX);

  assign setting_write = write && ctrl_hit && setting_legal;
  assign band_write    = write && band_hit && trim_legal;
  assign write_warm    = pwdata[1];
  assign write_enable  = pwdata[0];

  assign pready  = 1'b1;
  assign pslverr = access && (!(ctrl_hit || status_hit || drift_hit || band_hit || pump_hit) ||
                              (pwrite && ctrl_hit && !setting_legal) ||
                              (pwrite && band_hit && !trim_legal));

  // The new setting is looked up during its own write, so the sequencer
  // and the divider ratio take it at the same edge. track is taken from the
  // same write for the same reason.
  assign lookup       = setting_write ? write_setting : setting;
  assign track        = setting_write ? pwdata[2] : track_bit;
  assign stored_valid = band_valid[lookup];
  assign stored_code  = band_code[lookup];
  assign stored_trim  = band_trim[lookup];
  assign stored_drift = band_drift[lookup];

  // ---------------------------------------------------------------------------
  // Control and status
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      setting   <= 4'd0;
      warm      <= 1'b0;
      enable    <= 1'b0;
      track_bit <= 1'b1;
      lost_lock <= 1'b0;
      end_stop  <= 1'b0;
    end else begin
      if (setting_write) begin
        setting   <= write_setting;
        warm      <= write_warm;
        enable    <= write_enable;
        track_bit <= pwdata[2];
      end

      if (lost_lock_event)
        lost_lock <= 1'b1;
      else if (write && status_hit && pwdata[3])
        lost_lock <= 1'b0;

      if (end_stop_event)
        end_stop <= 1'b1;
      else if (write && status_hit && pwdata[4])
        end_stop <= 1'b0;
    end

  // ---------------------------------------------------------------------------
  // Band and pump tables
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < SETTINGS; i++) begin
        band_valid[i] <= 1'b0;
        band_code[i]  <= 5'd0;
        band_trim[i]  <= TRIM_MID;
        band_drift[i] <= 10'd0;
        pump_code[i]  <= 5'(N_MIN + i);
      end
    end else begin
      if (store) begin
        band_valid[setting] <= 1'b1;
        band_code[setting]  <= band;
        band_trim[setting]  <= store_trim;
        band_drift[setting] <= store_drift;
      end

      if (band_write) begin
        band_valid[band_index] <= pwdata[8];
        band_code[band_index]  <= pwdata[4:0];
        band_trim[band_index]  <= pwdata[21:12];
        band_drift[band_index] <= pwdata[31:22];
      end

      if (write && pump_hit)
        pump_code[pump_index] <= pwdata[4:0];
    end

  // ---------------------------------------------------------------------------
  // Divider ratio and pump code
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      n    <= 5'(N_MIN);
      code <= 5'(N_MIN);
    end else begin
      n    <= 5'(N_MIN) + 5'(lookup);
      code <= pump_code[lookup];
    end

  // ---------------------------------------------------------------------------
  // Read
  // ---------------------------------------------------------------------------
  always_comb begin
    read_data = 32'd0;
    if (ctrl_hit) begin
      read_data[0]    = enable;
      read_data[1]    = warm;
      read_data[2]    = track_bit;
      read_data[11:8] = setting;
    end
    if (status_hit) begin
      read_data[0]     = lock;
      read_data[1]     = searching;
      read_data[2]     = cal_fail;
      read_data[3]     = lost_lock;
      read_data[4]     = end_stop;
      read_data[12:8]  = band;
      read_data[18:16] = state;
      read_data[29:20] = trim;
    end
    if (drift_hit)
      read_data[9:0] = drift;
    if (band_hit) begin
      read_data[4:0]   = band_code[band_index];
      read_data[8]     = band_valid[band_index];
      read_data[21:12] = band_trim[band_index];
      read_data[31:22] = band_drift[band_index];
    end
    if (pump_hit)
      read_data[4:0] = pump_code[pump_index];
  end

  assign prdata = psel ? read_data : 32'd0;

endmodule
