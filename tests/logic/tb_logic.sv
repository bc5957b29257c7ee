// ---------------------------------------------------------------------------
// tb_logic.sv  self-checking testbench of the band selection logic
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_logic;

  localparam real PERIOD = 4.0;

  localparam logic [7:0] CTRL   = 8'h00;
  localparam logic [7:0] STATUS = 8'h04;
  localparam logic [7:0] DRIFT  = 8'h08;

  localparam logic [2:0] RESET  = 3'd0;
  localparam logic [2:0] PRESET = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] SETTLE = 3'd3;
  localparam logic [2:0] LOCKED = 3'd4;
  localparam logic [2:0] FAIL   = 3'd5;
  localparam logic [2:0] CENTRE = 3'd6;

  localparam logic [1:0] IN    = 2'b00;
  localparam logic [1:0] BELOW = 2'b01;
  localparam logic [1:0] ABOVE = 2'b10;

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

  integer passed = 0;
  integer failed = 0;
  integer errors;
  integer reset_unknowns = 0;
  logic   bus_error;

  always #(PERIOD / 2.0) clk = !clk;

  achtileclock_logic dut (.*);

  loop_standin standin (
    .clk     (clk),
    .band        (band),
    .trim        (trim),
    .preset      (preset),
    .div_rst     (div_rst),
    .above       (above),
    .below       (below),
    .inner_above (inner_above),
    .inner_below (inner_below),
    .fb          (fb)
  );

  // ---------------------------------------------------------------------------
  // Edge records
  // ---------------------------------------------------------------------------
  realtime last_rise;
  realtime last_fall;
  realtime div_release;
  realtime pfd_release;
  integer  preset_rises = 0;

  always @(posedge clk)     last_rise   = $realtime;
  always @(negedge clk)     last_fall   = $realtime;
  always @(negedge div_rst) div_release = $realtime;
  always @(negedge pfd_rst) pfd_release = $realtime;
  always @(posedge preset)  preset_rises = preset_rises + 1;

  // ---------------------------------------------------------------------------
  // Trim records
  // ---------------------------------------------------------------------------
  integer     cycle_count  = 0;
  logic [9:0] trim_seen    = 10'd480;
  integer     trim_changes = 0;
  integer     last_change  = 0;
  integer     shortest_gap = 1 << 30;
  integer     largest_step = 0;
  integer     first_step   = 0;
  integer     last_step    = 0;
  integer     first_change = 0;
  integer     lock_falls   = 0;
  bit         centre_seen  = 1'b0;
  bit         log_trim     = 1'b0;

  always @(posedge clk) cycle_count = cycle_count + 1;
  always @(negedge lock) lock_falls = lock_falls + 1;
  always @(posedge clk) if (dut.state == CENTRE) centre_seen = 1'b1;

  always @(posedge clk) begin
    #(PERIOD / 8.0);
    if (trim !== trim_seen) begin
      if (trim_changes > 0 && cycle_count - last_change < shortest_gap)
        shortest_gap = cycle_count - last_change;
      if (trim_changes == 0) begin
        first_step   = int'(trim) - int'(trim_seen);
        first_change = cycle_count;
      end
      last_step = int'(trim) - int'(trim_seen);
      if ((int'(trim) - int'(trim_seen)) > largest_step)
        largest_step = int'(trim) - int'(trim_seen);
      if ((int'(trim_seen) - int'(trim)) > largest_step)
        largest_step = int'(trim_seen) - int'(trim);
      if (log_trim)
        $display("  trim %0d to %0d at cycle %0d in state %0d", trim_seen, trim, cycle_count, dut.state);
      trim_changes = trim_changes + 1;
      last_change  = cycle_count;
      trim_seen    = trim;
    end
  end

  task automatic clear_trim_records();
    trim_seen    = trim;
    trim_changes = 0;
    shortest_gap = 1 << 30;
    largest_step = 0;
    first_step   = 0;
    last_step    = 0;
    first_change = 0;
    lock_falls   = 0;
    centre_seen  = 1'b0;
  endtask

  // Read before the edge updates the counters
  integer last_window     = -1;
  integer previous_window = -1;
  bit     log_windows     = 1'b0;

  always @(posedge clk)
    if (dut.lock_detector.window_done && !dut.lock_detector.clear) begin
      previous_window = last_window;
      last_window     = dut.lock_detector.fb_total;
      if (log_windows)
        $display("  window ends at %0.1f ns with fb count %0d", $realtime, last_window);
    end

  // A setting write that lands on the edge of a tracking step
  bit write_met_step = 1'b0;

  always @(negedge clk)
    if (dut.registers.setting_write && dut.trim_control.run >= 6'd32 && dut.trim_control.side != IN)
      write_met_step = 1'b1;

  // ---------------------------------------------------------------------------
  // Comparator patterns
  // ---------------------------------------------------------------------------
  bit bounce    = 1'b0;
  bit alternate = 1'b0;

  always @(posedge clk) begin
    #(PERIOD / 4.0);
    if (bounce) begin
      if (band >= 5'd24)     standin.force_sample = BELOW;
      else if (band <= 5'd8) standin.force_sample = ABOVE;
    end
    if (alternate)
      standin.force_sample = (standin.force_sample == IN) ? ABOVE : IN;
  end

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      errors = errors + 1;
      $display("  error at %0.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic begin_case();
    errors = 0;
  endtask

  task automatic end_case(input string name);
    if (errors == 0) begin
      passed = passed + 1;
      $display("CASE %s PASS", name);
    end else begin
      failed = failed + 1;
      $display("CASE %s FAIL", name);
    end
  endtask

  // Bus signals change a quarter period after the rising edge, so the
  // write lands on the rising edge that ends the access phase.
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(posedge clk);
    #(PERIOD / 4.0);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    @(posedge clk);
    #(PERIOD / 4.0);
    penable = 1'b1;
    #(PERIOD / 2.0);
    bus_error = pslverr;
    @(posedge clk);
    #(PERIOD / 4.0);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(posedge clk);
    #(PERIOD / 4.0);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(posedge clk);
    #(PERIOD / 4.0);
    penable = 1'b1;
    #(PERIOD / 2.0);
    data      = prdata;
    bus_error = pslverr;
    @(posedge clk);
    #(PERIOD / 4.0);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  function automatic logic [31:0] ctrl_word(input integer setting, input bit warm, input bit enable);
    return {20'd0, 4'(setting), 6'd0, warm, enable};
  endfunction

  function automatic logic [31:0] ctrl_track(input integer setting, input bit warm, input bit enable);
    return ctrl_word(setting, warm, enable) | 32'h4;
  endfunction

  function automatic logic [7:0] band_entry(input integer setting);
    return 8'(8'h10 + 4 * setting);
  endfunction

  function automatic logic [31:0] band_word(input integer code, input bit valid, input integer trim_code,
                                            input integer drift_count);
    return {10'(drift_count), 10'(trim_code), 3'd0, valid, 3'd0, 5'(code)};
  endfunction

  // Call in the first half of a cycle. The stand-in latches the sample on
  // the falling edge and the logic reads it on the next rising edge.
  task automatic apply_sample(input logic [1:0] sample);
    standin.force_sample = sample;
    @(posedge clk);
    #(PERIOD / 8.0);
  endtask

  task automatic apply_inner(input logic [1:0] sample, input integer count);
    standin.inner_force_on     = 1'b1;
    standin.inner_force_sample = sample;
    repeat (count) begin
      @(posedge clk);
      #(PERIOD / 8.0);
    end
  endtask

  task automatic wait_trim(input logic [9:0] wanted, input integer limit, output bit reached);
    integer k;
    reached = (trim == wanted);
    for (k = 0; k < limit && !reached; k++) begin
      @(posedge clk);
      #(PERIOD / 8.0);
      reached = (trim == wanted);
    end
  endtask

  task automatic wait_drift(input logic [9:0] wanted, input integer limit, output bit reached);
    integer k;
    reached = (dut.trim_control.drift == wanted);
    for (k = 0; k < limit && !reached; k++) begin
      @(posedge clk);
      #(PERIOD / 8.0);
      reached = (dut.trim_control.drift == wanted);
    end
  endtask

  task automatic wait_cycles(input integer count);
    repeat (count) @(posedge clk);
    #(PERIOD / 8.0);
  endtask

  task automatic wait_state(input logic [2:0] wanted, input integer limit, output bit reached);
    integer i;
    reached = 1'b0;
    for (i = 0; i < limit && !reached; i++) begin
      @(posedge clk);
      #(PERIOD / 8.0);
      reached = (dut.state == wanted);
    end
  endtask

  task automatic restart();
    standin.force_on       = 1'b0;
    standin.fb_period      = 0.0;
    standin.offset         = 0.0;
    standin.point          = 0.0;
    standin.point_rate     = 0.0;
    standin.window_units   = 0.6;
    standin.follow         = 0.5;
    standin.inner_force_on = 1'b0;
    rst_n = 1'b0;
    wait_cycles(3);
    @(negedge clk);
    rst_n = 1'b1;
    wait_cycles(3);
  endtask

  // Warm entry at setting 12 with the stand-in locking at the given band
  task automatic warm_lock(input integer lock_band, output bit reached);
    standin.target = lock_band;
    apb_write(band_entry(12), 32'h100 | lock_band);
    apb_write(CTRL, ctrl_word(12, 1, 1));
    wait_state(LOCKED, 400, reached);
  endtask

  // The same with track set, from a stored entry of band, trim and drift
  task automatic warm_lock_track(input integer setting, input integer lock_band, input integer trim_code,
                                 input integer drift_count, output bit reached);
    standin.target = lock_band;
    apb_write(band_entry(setting), band_word(lock_band, 1'b1, trim_code, drift_count));
    apb_write(CTRL, ctrl_track(setting, 1, 1));
    wait_state(LOCKED, 400, reached);
  endtask

  // Output bits seen unknown at least once
  localparam int OUTPUT_BITS = 63;

  logic [OUTPUT_BITS-1:0] unknown_bits = '0;

  task automatic sample_unknowns();
    logic [OUTPUT_BITS-1:0] outputs;
    outputs = {band, trim, code, n, pfd_rst, div_rst, preset, lock, prdata, pready, pslverr};
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown_bits[bit_index] = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  logic [31:0] word;
  bit          reached;
  integer      presets_before;
  integer      count;
  integer      i;

  integer      start_cycle;
  integer      centre_start;
  integer      change;

  // Preset cases: entry code, trim and drift since it was written, and the
  // band and trim expected. The drift field is written as 1024 - drift.
  localparam int PRESET_CASES = 13;

  integer preset_code   [PRESET_CASES] = '{10,  10,  10,  10,  10,   10,  30,    1,  10, 10,  10,   10,  10};
  integer preset_trim   [PRESET_CASES] = '{480, 480, 480, 480, 480, 480, 480, 480, 950, 10, 480,  480, 480};
  integer preset_drift  [PRESET_CASES] = '{48,  -48, 47,  -47, 200, -300, 200, -300, 47, -47, 511, -512, 0};
  integer preset_band   [PRESET_CASES] = '{11,  9,   10,  10,  12,  7,    31,  0,    10, 10,  15,   5,    10};
  integer preset_result [PRESET_CASES] = '{432, 528, 527, 433, 488, 468, 488, 468,  960, 0,  511,  448,  480};

  localparam int PLANNED = 26;

  initial begin
    $display("planned %0d", PLANNED);
    rst_n   = 1'b0;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = 8'h00;
    pwdata  = 32'd0;

    // -------------------------------------------------------------------------
    // Reset leaves no unknown output
    // -------------------------------------------------------------------------
    begin_case();
    wait_cycles(2);
    sample_unknowns();
    @(negedge clk);
    rst_n = 1'b1;
    for (i = 0; i < 8; i++) begin
      @(posedge clk);
      #(PERIOD / 8.0);
      sample_unknowns();
      @(negedge clk);
      #(PERIOD / 8.0);
      sample_unknowns();
    end
    reset_unknowns = $countones(unknown_bits);
    check(reset_unknowns == 0, "unknown output after reset");
    check(div_rst && pfd_rst, "divider and PFD not held after reset");
    check(!preset && !lock, "preset or lock high after reset");
    check(band == 5'd16 && n == 5'd12 && code == 5'd12, "reset band, n or code");
    check(trim == 10'd480, "reset trim");
    apb_read(band_entry(12) + 8'h40, word);
    check(word[4:0] == 5'd24 && !bus_error, "PUMP_TABLE[12] reset value");
    apb_read(CTRL, word);
    check(word == 32'h4 && !bus_error, $sformatf("CTRL reads 0x%08x at reset", word));
    apb_read(STATUS, word);
    check(word == (32'd480 << 20 | 32'd16 << 8) && !bus_error, $sformatf("STATUS reads 0x%08x at reset", word));
    apb_read(DRIFT, word);
    check(word == 32'd0 && !bus_error, $sformatf("DRIFT reads 0x%08x at reset", word));
    for (i = 0; i < 13; i++) begin
      apb_read(band_entry(i), word);
      check(word == band_word(0, 0, 480, 0) && !bus_error, $sformatf("BAND_TABLE[%0d] reads 0x%08x at reset", i, word));
    end
    apb_write(CTRL, ctrl_word(13, 0, 1));
    check(bus_error && dut.state == RESET && n == 5'd12, "setting 13 accepted");
    apb_read(CTRL, word);
    check(word == 32'h4, "refused CTRL write changed CTRL");
    apb_read(8'h0c, word);
    check(bus_error && word == 32'd0, "unmapped address answered");
    $display("reset_unknowns %0d", reset_unknowns);
    end_case("reset_outputs_known");

    // -------------------------------------------------------------------------
    // Warm start from RESET locks without a preset
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    presets_before = preset_rises;
    standin.target = 17;
    apb_write(band_entry(12), 32'h100 | 17);
    apb_write(CTRL, ctrl_word(12, 1, 1));
    check(dut.state == SETTLE, "warm write did not enter SETTLE");
    check(band == 5'd17 && n == 5'd24 && code == 5'd24, "band, n or code after warm write");
    check(div_rst, "divider released on the write edge, while n still changes");
    wait_cycles(1);
    check(!div_rst && div_release == last_rise, "div_rst not released on the edge after the write");
    wait_cycles(1);
    check(!pfd_rst && pfd_release == last_fall, "pfd_rst not released on the falling edge");
    log_windows = 1'b1;
    wait_state(LOCKED, 400, reached);
    log_windows = 1'b0;
    check(reached && lock, "no lock within 400 cycles");
    check(previous_window == 32 && last_window == 32, "lock without two matching windows");
    wait_cycles(100);
    check(lock && dut.state == LOCKED, "lock not held");
    check(preset_rises == presets_before, "preset asserted during warm start");
    apb_read(STATUS, word);
    check(word[0] && !word[1] && !word[2] && !word[3] && word[12:8] == 5'd17 && word[18:16] == LOCKED,
          "STATUS in lock");
    apb_read(band_entry(12), word);
    check(word[8] && word[4:0] == 5'd17, "BAND_TABLE[12] after lock");
    end_case("warm_start_locks_without_preset");

    // -------------------------------------------------------------------------
    // Preset length and release order
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    standin.target = 16;
    apb_write(CTRL, ctrl_word(3, 0, 1));
    check(preset && div_rst && dut.state == PRESET, "cold write did not start a preset");
    check(band == 5'd16 && n == 5'd15, "preset band or n");
    count = 0;
    while (preset && count < 10) begin
      check(div_rst, "divider released during preset");
      check(pfd_rst, "PFD released during preset");
      wait_cycles(1);
      count = count + 1;
    end
    check(count == 4, $sformatf("preset lasted %0d cycles", count));
    check(!div_rst && div_release == last_rise, "div_rst not released on a rising edge");
    check(pfd_rst, "pfd_rst released with div_rst");
    @(negedge clk);
    #(PERIOD / 8.0);
    check(!pfd_rst && pfd_release == last_fall && pfd_release - div_release == PERIOD / 2.0,
          "pfd_rst not released on the following falling edge");
    end_case("preset_release_order");

    // -------------------------------------------------------------------------
    // Debounce steps on in, X, X only
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    standin.force_on     = 1'b1;
    standin.force_sample = IN;
    apb_write(CTRL, ctrl_word(0, 0, 1));
    wait_state(SEARCH, 10, reached);
    check(reached, "SEARCH not reached");
    presets_before = preset_rises;
    apply_sample(ABOVE);
    apply_sample(IN);
    apply_sample(ABOVE);
    apply_sample(IN);
    apply_sample(ABOVE);
    apply_sample(IN);
    check(band == 5'd16 && preset_rises == presets_before, "stepped on X, in, X");
    apply_sample(BELOW);
    apply_sample(IN);
    apply_sample(BELOW);
    apply_sample(ABOVE);
    apply_sample(IN);
    check(band == 5'd16 && preset_rises == presets_before, "stepped on a mixed sequence");
    apply_sample(ABOVE);
    check(band == 5'd16, "stepped on in, X");
    apply_sample(ABOVE);
    check(band == 5'd17 && preset && dut.state == PRESET, "no step up on in, above, above");
    standin.force_sample = IN;
    wait_state(SEARCH, 10, reached);
    apply_sample(BELOW);
    apply_sample(BELOW);
    check(band == 5'd16 && preset, "no step down on in, below, below");
    end_case("debounce_in_x_x_only");

    // -------------------------------------------------------------------------
    // Refused steps at band 31 count and end in FAIL
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    standin.target = 40;
    apb_write(band_entry(5), 32'h100 | 31);
    presets_before = preset_rises;
    apb_write(CTRL, ctrl_word(5, 0, 1));
    check(band == 5'd31 && preset, "preset did not load the stored code 31");
    wait_state(SEARCH, 10, reached);
    wait_state(PRESET, 100, reached);
    check(reached && band == 5'd31, "first refused step did not start a preset");
    check(dut.sequencer.steps == 6'd1 && dut.sequencer.refused == 2'd1, "first refused step not counted");
    wait_state(FAIL, 200, reached);
    check(reached, "FAIL not reached");
    check(preset_rises - presets_before == 3, $sformatf("%0d presets before FAIL", preset_rises - presets_before));
    check(band == 5'd31 && !lock && !preset, "band, lock or preset in FAIL");
    wait_cycles(50);
    check(dut.state == FAIL && band == 5'd31, "FAIL not held");
    apb_read(STATUS, word);
    check(word[2] && !word[0] && !word[1], "STATUS cal_fail");
    standin.target = 31;
    apb_write(CTRL, ctrl_word(5, 0, 1));
    apb_read(STATUS, word);
    check(!word[2] && word[1], "setting write did not clear cal_fail");
    end_case("refused_step_at_31_fails");

    // -------------------------------------------------------------------------
    // Out-of-band loss of lock restarts one band up
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    warm_lock(20, reached);
    check(reached, "no lock at band 20");
    standin.force_sample = IN;
    standin.force_on     = 1'b1;
    presets_before = preset_rises;
    apply_sample(ABOVE);
    check(lock, "lock dropped on one sample");
    apply_sample(ABOVE);
    check(!lock && preset && band == 5'd21, $sformatf("band %0d after loss of lock", band));
    check(preset_rises == presets_before + 1, "no preset on loss of lock");
    apb_read(STATUS, word);
    check(word[3], "lost_lock not set");
    apb_write(STATUS, 32'h8);
    apb_read(STATUS, word);
    check(!word[3], "lost_lock not cleared by writing 1");
    end_case("out_of_band_loss_moves_band");

    // -------------------------------------------------------------------------
    // Count mismatch reloads the stored code
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    warm_lock(9, reached);
    check(reached, "no lock at band 9");
    standin.fb_period = 1.05 * PERIOD;
    count = 0;
    while (lock && count < 100) begin
      wait_cycles(1);
      count = count + 1;
    end
    check(!lock && preset && band == 5'd9, $sformatf("band %0d after a count mismatch", band));
    check(dut.registers.lost_lock, "lost_lock not set");
    end_case("count_mismatch_reloads_band");

    // -------------------------------------------------------------------------
    // A warm write refills the history
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    warm_lock(17, reached);
    check(reached, "no lock at band 17");
    apb_write(band_entry(11), 32'h100 | 17);
    standin.force_sample = IN;
    standin.force_on     = 1'b1;
    presets_before       = preset_rises;
    fork
      apb_write(CTRL, ctrl_word(11, 1, 1));
      begin
        @(posedge clk);
        #(PERIOD / 4.0);
        standin.force_sample = IN;
        @(posedge clk);
        #(PERIOD / 4.0);
        standin.force_sample = ABOVE;
        @(posedge clk);
        #(PERIOD / 4.0);
        standin.force_sample = ABOVE;
        @(posedge clk);
        #(PERIOD / 4.0);
        standin.force_sample = IN;
      end
    join
    wait_cycles(2);
    check(preset_rises == presets_before && band == 5'd17, "stepped across a warm write");
    wait_state(LOCKED, 200, reached);
    check(reached && n == 5'd23, "no lock at setting 11");
    end_case("warm_write_fills_history");

    // -------------------------------------------------------------------------
    // LOCKED waits for an in-band sample
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    standin.target       = 17;
    standin.force_sample = IN;
    standin.force_on     = 1'b1;
    apb_write(band_entry(12), 32'h100 | 17);
    apb_write(CTRL, ctrl_word(12, 1, 1));
    count = 0;
    while (!(dut.sequencer.matched && dut.lock_detector.cycle == 5'd31) && count < 200) begin
      wait_cycles(1);
      count = count + 1;
    end
    standin.force_sample = ABOVE;
    wait_cycles(1);
    standin.force_sample = IN;
    check(last_window == 32 && previous_window == 32, "windows did not match");
    check(dut.state == SETTLE && !lock, "locked on an out-of-band sample");
    count = 0;
    while (!lock && count < 40) begin
      wait_cycles(1);
      count = count + 1;
    end
    check(lock && count == 32, $sformatf("locked %0d cycles later", count));
    end_case("lock_needs_sample_in");

    // -------------------------------------------------------------------------
    // Cold search from band 16 finds the band and stores it
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    standin.target = 19;
    presets_before = preset_rises;
    apb_write(CTRL, ctrl_word(7, 0, 1));
    wait_state(LOCKED, 3000, reached);
    check(reached && band == 5'd19, $sformatf("cold search ended at band %0d", band));
    check(preset_rises - presets_before == 4, $sformatf("%0d presets in the search", preset_rises - presets_before));
    apb_read(band_entry(7), word);
    check(word[8] && word[4:0] == 5'd19, "BAND_TABLE[7] after the search");
    end_case("cold_search_stores_band");

    // -------------------------------------------------------------------------
    // SETTLE gives up after its cycle limit
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    standin.target    = 12;
    standin.fb_period = 1.1 * PERIOD;
    apb_write(band_entry(12), 32'h100 | 12);
    apb_write(CTRL, ctrl_word(12, 1, 1));
    check(dut.state == SETTLE, "warm write did not enter SETTLE");
    count = 0;
    while (dut.state == SETTLE && count < 1100) begin
      wait_cycles(1);
      count = count + 1;
    end
    check(dut.state == FAIL && count == 1024, $sformatf("left SETTLE after %0d cycles", count));
    end_case("settle_limit_fails");

    // -------------------------------------------------------------------------
    // Sixty-four steps end in FAIL
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    standin.force_sample = ABOVE;
    standin.force_on     = 1'b1;
    bounce               = 1'b1;
    presets_before       = preset_rises;
    apb_write(CTRL, ctrl_word(2, 0, 1));
    wait_state(FAIL, 2000, reached);
    bounce = 1'b0;
    check(reached, "FAIL not reached");
    check(preset_rises - presets_before == 64, $sformatf("%0d presets before FAIL", preset_rises - presets_before));
    check(!preset && !lock && dut.cal_fail, "outputs in FAIL");
    end_case("step_limit_fails");

    // -------------------------------------------------------------------------
    // SEARCH gives up after its cycle limit
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    standin.force_sample = IN;
    standin.force_on     = 1'b1;
    apb_write(CTRL, ctrl_word(2, 0, 1));
    wait_state(SEARCH, 10, reached);
    alternate = 1'b1;
    count = 0;
    while (dut.state == SEARCH && count < 1100) begin
      wait_cycles(1);
      count = count + 1;
    end
    alternate = 1'b0;
    check(dut.state == FAIL && count == 1024, $sformatf("left SEARCH after %0d cycles", count));
    check(band == 5'd16, "band moved without a debounced sequence");
    end_case("search_limit_fails");

    // -------------------------------------------------------------------------
    // Enable low holds the loop
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    warm_lock(17, reached);
    check(reached, "no lock at band 17");
    apb_write(CTRL, ctrl_word(12, 0, 0));
    check(div_rst && !lock && !preset && dut.state == RESET, "disable did not hold the divider");
    wait_cycles(1);
    check(pfd_rst, "disable did not hold the PFD");
    wait_cycles(50);
    check(div_rst && pfd_rst && !lock && !preset, "loop ran while disabled");
    end_case("enable_low_holds");

    // -------------------------------------------------------------------------
    // track clear keeps the band-only sequencer
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    clear_trim_records();
    standin.target = 17;
    apb_write(band_entry(12), band_word(17, 1, 600, 300));
    apb_write(CTRL, ctrl_word(12, 0, 1));
    check(dut.state == PRESET && band == 5'd17 && trim == 10'd480, "preset band or trim with track clear");
    wait_state(LOCKED, 2000, reached);
    check(reached && !centre_seen, "no lock, or CENTRE visited with track clear");
    apb_read(band_entry(12), word);
    check(word == band_word(17, 1, 480, 0), $sformatf("BAND_TABLE[12] reads 0x%08x", word));
    apply_inner(ABOVE, 200);
    check(lock && trim == 10'd480 && trim_changes == 0, "trim moved with track clear");
    apb_read(DRIFT, word);
    check(word == 32'd0, "drift counted with track clear");
    apb_read(STATUS, word);
    check(!word[4] && word[0], "end_stop set or lock lost with track clear");
    apb_read(CTRL, word);
    check(word == ctrl_word(12, 0, 1), $sformatf("CTRL reads 0x%08x", word));
    end_case("track_clear_keeps_band_only");

    // -------------------------------------------------------------------------
    // Centring from a lock point 0.7 band units off
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    standin.target       = 19;
    standin.point        = 0.7;
    standin.window_units = 1.2;
    standin.follow       = 0.8;
    clear_trim_records();
    start_cycle = cycle_count;
    apb_write(CTRL, ctrl_track(7, 0, 1));
    wait_state(CENTRE, 3000, reached);
    check(reached && band == 5'd19 && trim == 10'd480, "CENTRE not reached at band 19 and trim 480");
    centre_start = cycle_count;
    log_trim = 1'b1;
    wait_state(SETTLE, 1100, reached);
    log_trim = 1'b0;
    count = cycle_count - centre_start;
    check(reached && count <= 500, $sformatf("centring took %0d cycles", count));
    check(first_step == 32 && first_change - centre_start >= 48, "first step size or wait");
    check(trim_changes == 2 && shortest_gap >= 48, $sformatf("%0d steps, %0d cycles apart", trim_changes, shortest_gap));
    check(trim == 10'd544, $sformatf("centred at trim %0d", trim));
    check(standin.lock_offset() < standin.inner_edge && standin.lock_offset() > -standin.inner_edge,
          "lock point left outside the dead band");
    wait_state(LOCKED, 400, reached);
    check(reached, "no lock after centring");
    $display("  centring %0d cycles, lock %0.2f us after the write", count, (cycle_count - start_cycle) * PERIOD / 1000.0);
    apb_read(band_entry(7), word);
    check(word == band_word(19, 1, 544, 0), $sformatf("BAND_TABLE[7] reads 0x%08x", word));
    apb_read(DRIFT, word);
    check(word == 32'd0, "centring counted as drift");
    apb_read(STATUS, word);
    check(word[0] && word[18:16] == LOCKED && word[29:20] == 10'd544, $sformatf("STATUS reads 0x%08x", word));
    end_case("centring_from_lock_point");

    // -------------------------------------------------------------------------
    // Centring halves its step when the side reverses
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    standin.target       = 16;
    standin.point        = 0.5;
    standin.window_units = 1.2;
    standin.follow       = 0.8;
    clear_trim_records();
    log_trim = 1'b1;
    apb_write(CTRL, ctrl_track(4, 0, 1));
    wait_state(LOCKED, 3000, reached);
    log_trim = 1'b0;
    check(reached && band == 5'd16, "no lock at band 16");
    check(trim_changes == 3 && largest_step == 32 && last_step == -16 && trim == 10'd528,
          $sformatf("%0d steps, last %0d, trim %0d", trim_changes, last_step, trim));
    end_case("centring_halves_on_reversal");

    // -------------------------------------------------------------------------
    // Tracking follows a lock point up and down
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    standin.window_units = 1.2;
    clear_trim_records();
    warm_lock_track(12, 17, 480, 0, reached);
    check(reached && !centre_seen, "warm write did not lock without centring");
    clear_trim_records();
    presets_before     = preset_rises;
    standin.point_rate = 0.0002;
    wait_cycles(2500);
    standin.point_rate = 0.0;
    wait_cycles(200);
    change = int'(trim) - 480;
    check(change >= 34 && change <= 49, $sformatf("trim rose by %0d for 48 codes", change));
    check(shortest_gap >= 32, $sformatf("tracking steps %0d cycles apart", shortest_gap));
    apb_read(DRIFT, word);
    check(word == {22'd0, 10'(change)}, $sformatf("DRIFT reads %0d after %0d steps up", word, change));
    apb_read(band_entry(12), word);
    check(word == band_word(17, 1, int'(trim), change), $sformatf("BAND_TABLE[12] reads 0x%08x", word));
    standin.point_rate = -0.0002;
    wait_cycles(5000);
    standin.point_rate = 0.0;
    wait_cycles(200);
    change = int'(trim) - 480;
    check(change >= -49 && change <= -34, $sformatf("trim fell to %0d for -48 codes", change));
    apb_read(DRIFT, word);
    check(word == {22'd0, 10'(change)}, $sformatf("DRIFT reads 0x%03x at trim %0d", word, trim));
    apb_read(band_entry(12), word);
    check(word == band_word(17, 1, int'(trim), change), $sformatf("BAND_TABLE[12] reads 0x%08x", word));
    check(shortest_gap >= 32, $sformatf("tracking steps %0d cycles apart", shortest_gap));
    check(lock && lock_falls == 0 && band == 5'd17 && preset_rises == presets_before,
          "lock dropped, band moved or preset while tracking");
    apb_read(STATUS, word);
    check(word[0] && !word[4], "STATUS while tracking");
    end_case("tracking_up_and_down");

    // -------------------------------------------------------------------------
    // The trim rests in the dead band
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    standin.window_units = 1.2;
    standin.point        = 0.1;
    warm_lock_track(12, 17, 480, 0, reached);
    check(reached, "no lock at band 17");
    clear_trim_records();
    wait_cycles(2000);
    check(trim_changes == 0 && lock, "trim stepped inside the dead band");
    apply_inner(ABOVE, 31);
    apply_inner(IN, 4);
    check(trim_changes == 0, "stepped after 31 samples above");
    for (i = 0; i < 100; i++) begin
      apply_inner(ABOVE, 1);
      apply_inner(IN, 1);
    end
    apply_inner(2'b11, 40);
    check(trim_changes == 0, "stepped on alternating or invalid samples");
    apply_inner(ABOVE, 40);
    check(trim_changes == 1 && trim == 10'd481, $sformatf("%0d steps after 40 samples above", trim_changes));
    apb_read(DRIFT, word);
    check(word == 32'd1 && lock, "DRIFT after one step");
    end_case("rest_in_dead_band");

    // -------------------------------------------------------------------------
    // The end stop keeps lock and sets a sticky bit
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    standin.window_units = 1.2;
    standin.point        = (958.0 - 480.0) / 96.0;
    warm_lock_track(12, 17, 958, 0, reached);
    check(reached && trim == 10'd958, "no lock at trim 958");
    clear_trim_records();
    presets_before = preset_rises;
    apply_inner(ABOVE, 100);
    check(trim == 10'd960 && dut.registers.end_stop, "end stop not reached or not flagged");
    apply_inner(ABOVE, 200);
    check(trim == 10'd960 && lock && lock_falls == 0 && band == 5'd17 && dut.state == LOCKED,
          "trim, lock or band at the end stop");
    check(preset_rises == presets_before, "preset at the end stop");
    apply_inner(IN, 50);
    apb_read(STATUS, word);
    check(word[4] && word[0] && word[29:20] == 10'd960, $sformatf("STATUS reads 0x%08x", word));
    apb_write(STATUS, 32'h10);
    apb_read(STATUS, word);
    check(!word[4] && word[0], "end_stop not cleared by writing 1");
    apb_read(DRIFT, word);
    check(word == 32'd2, $sformatf("DRIFT reads %0d at the end stop", word));
    standin.inner_force_on = 1'b0;
    standin.point          = (1.0 - 480.0) / 96.0;
    warm_lock_track(11, 17, 1, 2, reached);
    check(reached && trim == 10'd1, "no lock at trim 1");
    apply_inner(BELOW, 100);
    check(trim == 10'd0 && dut.registers.end_stop && lock && band == 5'd17, "lower end stop");
    apb_read(DRIFT, word);
    check(word == 32'd1, $sformatf("DRIFT reads %0d at the lower end stop", word));
    end_case("end_stop_keeps_lock");

    // -------------------------------------------------------------------------
    // A setting write ends centring
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    standin.target       = 19;
    standin.point        = 0.7;
    standin.window_units = 1.2;
    standin.follow       = 0.8;
    apb_write(CTRL, ctrl_track(7, 0, 1));
    wait_state(CENTRE, 3000, reached);
    wait_trim(10'd512, 200, reached);
    check(reached && dut.state == CENTRE, "no centring step");
    apb_write(CTRL, ctrl_track(5, 0, 1));
    check(dut.state == PRESET && band == 5'd16 && trim == 10'd480 && dut.trim_control.drift == 10'd0,
          "cold write during CENTRE");
    wait_state(CENTRE, 3000, reached);
    wait_trim(10'd512, 200, reached);
    check(reached && dut.state == CENTRE, "no centring step after the cold write");
    apb_write(band_entry(11), band_word(19, 1, 540, 0));
    apb_write(CTRL, ctrl_track(11, 1, 1));
    check(dut.state == SETTLE && band == 5'd19 && trim == 10'd540, "warm write during CENTRE");
    clear_trim_records();
    wait_state(LOCKED, 400, reached);
    check(reached && !centre_seen && trim_changes == 0, "centred or no lock after the warm write");
    end_case("write_during_centring");

    // -------------------------------------------------------------------------
    // A setting write on the edge of a tracking step
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    standin.window_units = 1.2;
    warm_lock_track(12, 17, 480, 0, reached);
    check(reached, "no lock at band 17");
    apb_write(band_entry(11), band_word(17, 1, 470, 0));
    apply_inner(ABOVE, 1);
    wait_drift(10'd2, 200, reached);
    check(reached, "no tracking steps");
    count = 0;
    while (dut.trim_control.run != 6'd30 && count < 100) begin
      wait_cycles(1);
      count = count + 1;
    end
    write_met_step = 1'b0;
    apb_write(CTRL, ctrl_track(11, 1, 1));
    check(write_met_step, "the write did not meet a tracking step");
    check(dut.state == SETTLE && band == 5'd17 && trim == 10'd472 && dut.trim_control.drift == 10'd2,
          $sformatf("state %0d, trim %0d, drift %0d after the write", dut.state, trim, dut.trim_control.drift));
    apb_read(band_entry(12), word);
    check(word == band_word(17, 1, 482, 2), $sformatf("BAND_TABLE[12] reads 0x%08x", word));
    end_case("write_during_tracking");

    // -------------------------------------------------------------------------
    // Preset values carry the drift since the entry was written
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    for (i = 0; i < PRESET_CASES; i++) begin
      apb_write(band_entry(3), band_word(preset_code[i], 1, preset_trim[i], 1024 - preset_drift[i]));
      apb_write(CTRL, ctrl_track(3, 1, 1));
      check(dut.state == SETTLE && band == 5'(preset_band[i]) && trim == 10'(preset_result[i]),
            $sformatf("band %0d, trim %0d for drift %0d, expected %0d and %0d", band, trim, preset_drift[i],
                      preset_band[i], preset_result[i]));
      apb_write(CTRL, ctrl_word(3, 0, 0));
    end
    apb_write(band_entry(3), band_word(10, 1, 480, 1024 - 48));
    apb_write(CTRL, ctrl_track(3, 0, 1));
    check(dut.state == PRESET && band == 5'd11 && trim == 10'd432, "cold write with drift 48");
    apb_write(CTRL, ctrl_word(3, 0, 0));
    apb_write(band_entry(3), band_word(10, 1, 480, 1024 - 200));
    apb_write(CTRL, ctrl_word(3, 1, 1));
    check(dut.state == SETTLE && band == 5'd10 && trim == 10'd480, "track clear applied the drift");
    apb_write(CTRL, ctrl_word(3, 0, 0));
    apb_write(band_entry(3), band_word(10, 0, 700, 5));
    apb_write(CTRL, ctrl_track(3, 1, 1));
    check(dut.state == PRESET && band == 5'd16 && trim == 10'd480, "entry not valid");
    end_case("preset_applies_drift");

    // -------------------------------------------------------------------------
    // A revisit after tracking applies the drift both ways
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    standin.window_units = 1.2;
    warm_lock_track(12, 17, 480, 0, reached);
    check(reached, "no lock at setting 12");
    warm_lock_track(11, 17, 480, 0, reached);
    check(reached, "no lock at setting 11");
    apply_inner(ABOVE, 1);
    wait_drift(10'd60, 2200, reached);
    apply_inner(IN, 1);
    check(reached && trim == 10'd540, "60 steps up at setting 11");
    presets_before = preset_rises;
    apb_write(CTRL, ctrl_track(12, 1, 1));
    check(dut.state == SETTLE && band == 5'd18 && trim == 10'd444, $sformatf("revisit up: band %0d, trim %0d", band, trim));
    wait_state(LOCKED, 400, reached);
    check(reached && preset_rises == presets_before, "no lock, or a preset, on the revisit up");
    apply_inner(BELOW, 1);
    wait_drift(10'(-40), 3600, reached);
    apply_inner(IN, 1);
    check(reached && trim == 10'd344, "100 steps down at setting 12");
    apb_write(CTRL, ctrl_track(11, 1, 1));
    check(dut.state == SETTLE && band == 5'd16 && trim == 10'd536, $sformatf("revisit down: band %0d, trim %0d", band, trim));
    wait_state(LOCKED, 400, reached);
    check(reached && preset_rises == presets_before, "no lock, or a preset, on the revisit down");
    end_case("revisit_after_tracking");

    // -------------------------------------------------------------------------
    // A BAND_TABLE trim above 960 is refused
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    apb_write(band_entry(4), band_word(5, 1, 100, 7));
    check(!bus_error, "legal entry refused");
    apb_write(band_entry(4), band_word(9, 0, 961, 3));
    check(bus_error, "trim 961 accepted");
    apb_read(band_entry(4), word);
    check(word == band_word(5, 1, 100, 7), $sformatf("BAND_TABLE[4] reads 0x%08x after trim 961", word));
    apb_write(band_entry(4), band_word(9, 0, 1023, 3));
    apb_read(band_entry(4), word);
    check(word == band_word(5, 1, 100, 7), "trim 1023 changed the entry");
    apb_write(band_entry(4), band_word(9, 0, 960, 3));
    check(!bus_error, "trim 960 refused");
    apb_read(band_entry(4), word);
    check(word == band_word(9, 0, 960, 3), $sformatf("BAND_TABLE[4] reads 0x%08x after trim 960", word));
    apb_write(DRIFT, 32'h3ff);
    check(!bus_error, "DRIFT write refused");
    apb_read(DRIFT, word);
    check(word == 32'd0, "DRIFT written by the bus");
    end_case("band_trim_961_refused");

    // -------------------------------------------------------------------------
    // Loss of lock with track set reloads the entry's trim
    // -------------------------------------------------------------------------
    restart();
    begin_case();
    standin.window_units = 1.2;
    standin.point        = 20.0 / 96.0;
    warm_lock_track(12, 20, 500, 0, reached);
    check(reached, "no lock at band 20");
    apb_write(band_entry(12), band_word(20, 1, 510, 0));
    standin.force_sample = IN;
    standin.force_on     = 1'b1;
    apply_sample(ABOVE);
    apply_sample(ABOVE);
    check(!lock && preset && band == 5'd21 && trim == 10'd510, $sformatf("band %0d, trim %0d after the loss", band, trim));
    end_case("loss_of_lock_reloads_trim");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #(2.0e6);
    $display("CASE timeout FAIL");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
