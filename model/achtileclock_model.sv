// ---------------------------------------------------------------------------
// achtileclock_model.sv  real-number loop around the logic
// ---------------------------------------------------------------------------
`timescale 1fs / 1fs

module achtileclock_model;

  import achtileclock_model_pkg::*;

  localparam logic [2:0] LOCKED = 3'd4;

  localparam logic [1:0] IN    = 2'b00;
  localparam logic [1:0] BELOW = 2'b01;
  localparam logic [1:0] ABOVE = 2'b10;

  localparam int  WINDOW       = 32;
  localparam int  SETTLED_RUN  = 32;
  localparam real SETTLED_PS   = 20.0;
  localparam real RAIL_MARGIN  = 1e-3;

  // ---------------------------------------------------------------------------
  // Nets
  // ---------------------------------------------------------------------------
  logic        ref_clk = 1'b0;
  logic        rst_n   = 1'b1;

  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = 8'h00;
  logic [31:0] pwdata  = 32'd0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  logic        above;
  logic        below;
  logic        inner_above;
  logic        inner_below;
  logic [9:0]  trim;
  logic        fb;
  logic        fb_logic = 1'b0;
  logic [4:0]  band;
  logic [4:0]  code;
  logic [4:0]  n;
  logic        pfd_rst;
  logic        div_rst;
  logic        preset;
  logic        lock;

  logic        up;
  logic        dn;
  real         i_up;
  real         i_dn;
  real         i_leak = 0.0;
  trajectory_t trajectory;
  int          trajectory_serial;
  int          align_serial;
  logic        ring_clk;

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------
  achtileclock_logic dut (
    .clk     (ref_clk),
    .rst_n   (rst_n),
    .psel    (psel),
    .penable (penable),
    .pwrite  (pwrite),
    .paddr   (paddr),
    .pwdata  (pwdata),
    .prdata  (prdata),
    .pready  (pready),
    .pslverr (pslverr),
    .above       (above),
    .below       (below),
    .inner_above (inner_above),
    .inner_below (inner_below),
    .fb          (fb_logic),
    .band    (band),
    .code    (code),
    .n       (n),
    .pfd_rst (pfd_rst),
    .div_rst (div_rst),
    .preset  (preset),
    .lock    (lock),
    .trim    (trim)
  );

  pfd pfd_block (
    .ref_clk (ref_clk),
    .fb      (fb),
    .rst     (pfd_rst),
    .up      (up),
    .dn      (dn)
  );

  pump pump_block (
    .up   (up),
    .dn   (dn),
    .code (code),
    .i_up (i_up),
    .i_dn (i_dn)
  );

  loop_filter filter (
    .i_up       (i_up),
    .i_dn       (i_dn),
    .i_leak     (i_leak),
    .preset     (preset),
    .trajectory (trajectory),
    .serial     (trajectory_serial)
  );

  ring ring_block (
    .band              (band),
    .trim              (trim),
    .trajectory        (trajectory),
    .trajectory_serial (trajectory_serial),
    .align_serial      (align_serial),
    .clk               (ring_clk)
  );

  divider divider_block (
    .in           (ring_clk),
    .n            (n),
    .rst          (div_rst),
    .fb           (fb),
    .align_serial (align_serial)
  );

  window_comp comparator (
    .ref_clk    (ref_clk),
    .trajectory (trajectory),
    .above       (above),
    .below       (below),
    .inner_above (inner_above),
    .inner_below (inner_below)
  );

  // ---------------------------------------------------------------------------
  // Reference clock
  // ---------------------------------------------------------------------------
  // Rising edges at (k + 1/2) t_ref, each placed from time zero so that
  // rounding to the time precision never accumulates. A phase step moves
  // every edge whose wait starts after it, and the command grid stays put.
  real ref_shift = 0.0;

  task automatic run_clock();
    longint k = 0;
    forever begin
      #(((k + 0.5) * t_ref + ref_shift - now()) * TICKS);
      ref_clk = 1'b1;
      #(((k + 1.0) * t_ref + ref_shift - now()) * TICKS);
      ref_clk = 1'b0;
      k++;
    end
  endtask

  // ---------------------------------------------------------------------------
  // fb edges and the skip stimulus
  // ---------------------------------------------------------------------------
  int  skip_left = 0;
  real fb_times [$];
  real counted_times [$];

  always @(posedge fb) begin
    fb_times.push_back(now());
    if (fb_times.size() > 8) void'(fb_times.pop_front());
    if (skip_left > 0) skip_left--;
    else begin
      fb_logic = 1'b1;
      counted_times.push_back(now());
      while (counted_times[0] < now() - 3 * WINDOW * t_ref) void'(counted_times.pop_front());
    end
  end

  always @(negedge fb) fb_logic = 1'b0;

  function automatic int counted(real from, real to);
    int total = 0;
    foreach (counted_times[i])
      if (counted_times[i] > from && counted_times[i] <= to) total++;
    return total;
  endfunction

  // ---------------------------------------------------------------------------
  // Assertions
  // ---------------------------------------------------------------------------
  // $fatal leaves through exit(), which flushes the trace, so its rows up to
  // the failure stay readable.
  int fd_trace = 0;

  task automatic check_rails(real vctrl, real vc1);
    assert (vctrl >= -RAIL_MARGIN && vctrl <= vdd + RAIL_MARGIN &&
            vc1 >= -RAIL_MARGIN && vc1 <= vdd + RAIL_MARGIN)
      else $fatal(1, "model assertion failed at %.6e s: vctrl %.4f V or vc1 %.4f V outside the rails",
                  now(), vctrl, vc1);
  endtask

  always @(trajectory_serial)
    check_rails(vctrl_at(trajectory, trajectory.start), vc1_at(trajectory, trajectory.start));

  // At the rising edge that ends a window the lock detector has counted the
  // fb edges toggled between the falling edges 33.5 and 1.5 periods before.
  function automatic int window_count(real rise, int back);
    return counted(rise - (33.5 + back * WINDOW) * t_ref, rise - (1.5 + back * WINDOW) * t_ref);
  endfunction

  // ---------------------------------------------------------------------------
  // Trace
  // ---------------------------------------------------------------------------
  int          cycle = -1;
  int          rows = 0;
  int          written_cycle = -1;
  real         rise_time = 0.0;
  real         rise_vctrl;
  real         rise_vc1;
  logic [1:0]  samples [3] = '{IN, IN, IN};
  logic [1:0]  inner_sample = IN;
  bit          hold_armed = 1'b0;
  bit          reset_seen = 1'b1;
  int          settled = 0;

  logic [2:0]  last_state = 3'd0;
  logic [4:0]  last_band = 5'd16;
  logic        last_lock = 1'b0;
  int          window_end = -1;

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(posedge ref_clk) begin
    cycle++;
    rise_time  = now();
    rise_vctrl = vctrl_at(trajectory, rise_time);
    rise_vc1   = vc1_at(trajectory, rise_time);
    samples[0] = samples[1];
    samples[1] = samples[2];
    samples[2] = {above, below};
    inner_sample = {inner_above, inner_below};
  end

  always @(negedge ref_clk)
    if (cycle >= 0) write_row();

  task automatic write_row();
    real        error = 0.0;
    bit         found = 1'b0;
    string      error_text;
    logic [2:0] state_now;
    bit         written;
    bit         mismatch;
    bit         up_sequence;
    bit         down_sequence;
    bit         reason;

    foreach (fb_times[i])
      if (magnitude(fb_times[i] - rise_time) <= t_ref / 2.0 &&
          (!found || magnitude(fb_times[i] - rise_time) < magnitude(error))) begin
        error = fb_times[i] - rise_time;
        found = 1'b1;
      end
    error_text = found ? $sformatf("%.6e", error) : "nan";
    state_now  = dut.state;
    written    = (cycle == written_cycle);

    $fdisplay(fd_trace, "%0d %.12e %0d %0d %0d %0d %0d %0d %0d %0d %s %.6f %.6f %0d %0d %0d %0d %0d %.4f",
              cycle, rise_time, dut.registers.setting, n, band, state_now, lock, preset,
              dut.cal_fail, written, error_text, rise_vctrl, rise_vc1, samples[2][1], samples[2][0],
              inner_sample[1], inner_sample[0], trim, ring_block.temperature_at(rise_time));
    check_rails(rise_vctrl, rise_vc1);

    // Lock held while armed
    if (hold_armed)
      assert (lock)
        else $fatal(1, "model assertion failed at %.6e s: lock dropped at cycle %0d while held, %.2f C",
                    now(), cycle, ring_block.temperature_at(rise_time));

    // Band step or loss of lock in LOCKED
    if (last_state == LOCKED && !written && !reset_seen && (band != last_band || state_now != LOCKED)) begin
      up_sequence   = (samples[0] == IN) && (samples[1] == ABOVE) && (samples[2] == ABOVE);
      down_sequence = (samples[0] == IN) && (samples[1] == BELOW) && (samples[2] == BELOW);
      mismatch      = (window_count(rise_time, 0) != WINDOW);
      if (band > last_band)      reason = up_sequence || mismatch;
      else if (band < last_band) reason = down_sequence || mismatch;
      else                       reason = up_sequence || down_sequence || mismatch;
      assert (reason)
        else $fatal(1, "model assertion failed at %.6e s: band %0d to %0d in LOCKED without an in, X, X sequence or a count mismatch",
                    now(), last_band, band);
    end

    // Lock against the fb count of the windows
    if (lock && !last_lock) begin
      assert (window_count(rise_time, 0) == WINDOW && window_count(rise_time, 1) == WINDOW)
        else $fatal(1, "model assertion failed at %.6e s: lock asserted with window counts %0d and %0d",
                    now(), window_count(rise_time, 1), window_count(rise_time, 0));
      window_end = cycle + WINDOW;
    end else if (lock && cycle == window_end) begin
      assert (window_count(rise_time, 0) == WINDOW)
        else $fatal(1, "model assertion failed at %.6e s: lock held over a window count of %0d",
                    now(), window_count(rise_time, 0));
      window_end = cycle + WINDOW;
    end

    if (lock && found && magnitude(error) <= SETTLED_PS * 1e-12) settled++;
    else settled = 0;

    last_state = state_now;
    last_band  = band;
    last_lock  = lock;
    reset_seen = !rst_n;
    rows++;
  endtask

  // ---------------------------------------------------------------------------
  // Command timing
  // ---------------------------------------------------------------------------
  // The command process moves in quarter periods of the reference (rising
  // edges at 2 mod 4, falling at 0 mod 4) and waits only on delays. An edge
  // can be lost to every process when another one starts an event wait in
  // the same time slot (seen in Verilator 5.046), so it never waits on one.
  longint position = 0;

  task automatic go_to(longint target);
    #((target * t_ref / 4.0 - now()) * TICKS);
    position = target;
  endtask

  // A quarter period after the count-th rising edge from now
  task automatic after_rises(int count);
    longint rise;
    if (count <= 0) return;
    rise = position + 1;
    while (rise % 4 != 2) rise++;
    go_to(rise + 4 * (count - 1) + 1);
  endtask

  function automatic int cycle_at(longint quarter_index);
    return int'((quarter_index - 2) / 4);
  endfunction

  // ---------------------------------------------------------------------------
  // Bus
  // ---------------------------------------------------------------------------
  // Bus signals change a quarter period after a rising edge, so a write
  // lands on the rising edge that ends its access phase.
  task automatic apb_write(logic [7:0] address, logic [31:0] data);
    after_rises(1);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    after_rises(1);
    penable = 1'b1;
    after_rises(1);
    if (address == 8'h00 && data[11:8] < 4'd13 && rst_n) begin
      written_cycle = cycle_at(position - 1);
      hold_armed    = 1'b0;
    end
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(logic [7:0] address, output logic [31:0] data);
    after_rises(1);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    after_rises(1);
    penable = 1'b1;
    go_to(position + 2);
    data = prdata;
    after_rises(1);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  // The step is taken a quarter after a rising edge, while the clock waits
  // for its falling edge, so the next rising edge is the first one moved.
  task automatic ref_step(real step_s);
    after_rises(1);
    ref_shift += step_s;
    $display("ref step %.6e s from cycle %0d", step_s, cycle + 1);
  endtask

  // The ring's table moves by its share just after the next rising edge of
  // ref, so after a ref_step both start on the first moved edge.
  task automatic ring_offset(real relative);
    after_rises(1);
    ring_block.set_offset(relative);
    $display("ring offset %.6e from cycle %0d", relative, cycle);
  endtask

  // From the next rising edge on, a row without lock fails the run, until
  // a release, a setting write or a reset.
  task automatic hold_lock(bit on);
    if (!on) begin
      hold_armed = 1'b0;
      return;
    end
    after_rises(1);
    if (!lock) $fatal(1, "model assertion failed at %.6e s: lock held from cycle %0d, and lock is low", now(), cycle);
    hold_armed = 1'b1;
  endtask

  // The ramp starts just after the next rising edge of ref, like a ring
  // offset. The two band tables bound the temperatures a run can reach.
  task automatic temperature_ramp(real rate_k_per_us, real target);
    real start;
    after_rises(1);
    if (target < TEMP_LOW || target > TEMP_HIGH)
      $fatal(1, "model assertion failed: temperature %.2f C outside %.0f to %.0f C", target, TEMP_LOW, TEMP_HIGH);
    if (!has_far && target != temp)
      $fatal(1, "model assertion failed: temperature %.2f C asked, and the parameters hold no far-end table", target);
    if (has_far && (target - temp) * (target - far_temp) > 0.0)
      $fatal(1, "model assertion failed: temperature %.2f C outside the tables' %.1f to %.1f C", target, temp, far_temp);
    start = ring_block.temperature_at(now());
    ring_block.set_ramp(rate_k_per_us * 1e6, target);
    if (rate_k_per_us == 0.0)
      $display("temperature %.2f C from cycle %0d", target, cycle);
    else
      $display("temperature ramp %.2f to %.2f C at %.4f K/us from cycle %0d, %0d cycles", start, target,
               rate_k_per_us, cycle, int'($ceil(magnitude(target - start) / (rate_k_per_us * 1e6) / t_ref)));
  endtask

  // ---------------------------------------------------------------------------
  // Commands
  // ---------------------------------------------------------------------------
  task automatic reset_logic();
    hold_armed = 1'b0;
    rst_n = 1'b0;
    after_rises(4);
    rst_n = 1'b1;
  endtask

  // Rows are written on the falling edge, so each is looked at three
  // quarters after its rising edge.
  task automatic until_settled(int limit);
    int waited = 0;
    settled = 0;
    while (waited < limit && settled < SETTLED_RUN) begin
      after_rises(1);
      go_to(position + 2);
      waited++;
    end
  endtask

  function automatic bit to_hex(string word, output logic [31:0] value);
    byte c;
    value = 32'd0;
    if (word.len() < 3 || word.len() > 10 || word.substr(0, 1) != "0x") return 1'b0;
    for (int i = 2; i < word.len(); i++) begin
      c = word.getc(i);
      if (!((c >= "0" && c <= "9") || (c >= "a" && c <= "f") || (c >= "A" && c <= "F"))) return 1'b0;
    end
    return $sscanf(word.substr(2, word.len() - 1), "%h", value) == 1;
  endfunction

  function automatic bit to_count(string word, output int value);
    value = 0;
    for (int i = 0; i < word.len(); i++)
      if (word.getc(i) < "0" || word.getc(i) > "9") return 1'b0;
    return word.len() > 0 && word.len() < 10 && $sscanf(word, "%d", value) == 1;
  endfunction

  task automatic run_commands(string path);
    int          fd;
    int          line_number = 0;
    string       line;
    string       where;
    words_t      words;
    logic [31:0] address;
    logic [31:0] data;
    real         value;
    real         second;
    int          count;
    bit          good;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the command file %s", path);

    while ($fgets(line, fd) > 0) begin
      line_number++;
      where = $sformatf("%s:%0d", path, line_number);
      words = split(line);
      if (words.size() == 0) continue;
      good = 1'b1;

      case (words[0])
        "reset":
          if (words.size() != 1) good = 1'b0;
          else reset_logic();
        "write":
          if (words.size() != 3 || !to_hex(words[1], address) || !to_hex(words[2], data) ||
              address > 32'hff) good = 1'b0;
          else apb_write(address[7:0], data);
        "read":
          if (words.size() != 2 || !to_hex(words[1], address) || address > 32'hff) good = 1'b0;
          else begin
            apb_read(address[7:0], data);
            $display("read 0x%02h 0x%08h", address[7:0], data);
          end
        "state":
          if (words.size() != 3 || !to_real(words[1], value) || !to_real(words[2], second)) good = 1'b0;
          else filter.set_nodes(value, second);
        "release_error":
          if (words.size() != 2 || !to_real(words[1], value) || magnitude(value) >= t_ref / 2.0) good = 1'b0;
          else divider_block.place_first_edge(value);
        "drift":
          if (words.size() != 2 || !to_real(words[1], value)) good = 1'b0;
          else i_leak = value;
        "ref_step":
          if (words.size() != 2 || !to_real(words[1], value) || magnitude(value) >= t_ref / 4.0) good = 1'b0;
          else ref_step(value);
        "ring_offset":
          if (words.size() != 2 || !to_real(words[1], value) || magnitude(value) >= 0.05) good = 1'b0;
          else ring_offset(value);
        "temperature":
          if (words.size() != 2 || !to_real(words[1], value)) good = 1'b0;
          else temperature_ramp(0.0, value);
        "ramp":
          if (words.size() != 3 || !to_real(words[1], value) || !to_real(words[2], second) || value <= 0.0)
            good = 1'b0;
          else temperature_ramp(value, second);
        "hold_lock":
          if (words.size() != 1) good = 1'b0;
          else hold_lock(1'b1);
        "release_lock":
          if (words.size() != 1) good = 1'b0;
          else hold_lock(1'b0);
        "fb_skip":
          if (words.size() != 2 || !to_count(words[1], count)) good = 1'b0;
          else skip_left = count;
        "run":
          if (words.size() != 2 || !to_count(words[1], count)) good = 1'b0;
          else after_rises(count);
        "until_settled":
          if (words.size() != 2 || !to_count(words[1], count)) good = 1'b0;
          else until_settled(count);
        default:
          good = 1'b0;
      endcase

      if (!good) $fatal(1, "%s: cannot read the command: %s", where, line);
    end
    $fclose(fd);
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  initial begin
    string params_path;
    string commands_path;
    string trace_path;
    string problem;

    if (!$value$plusargs("params=%s", params_path))     $fatal(1, "no +params= given");
    if (!$value$plusargs("commands=%s", commands_path)) $fatal(1, "no +commands= given");
    if (!$value$plusargs("trace=%s", trace_path))       $fatal(1, "no +trace= given");

    problem = load(params_path);
    if (problem != "") $fatal(1, "parameters: %s", problem);
    $display("model corner %s, %0d control points", corner, points);
    ring_block.set_ramp(0.0, temp);

    fd_trace = $fopen(trace_path, "w");
    if (fd_trace == 0) $fatal(1, "cannot write the trace %s", trace_path);
    $fdisplay(fd_trace, "%s%s", "cycle time_s setting n band state lock preset cal_fail written phase_error_s ",
              "vctrl_v vc1_v above below inner_above inner_below trim temp_c");

    // Power-on reset, with the filter at vmid
    rst_n = 1'b0;
    filter.set_nodes(vmid, vmid);
    fork
      run_clock();
    join_none
    reset_logic();

    run_commands(commands_path);

    if (position % 4 == 3) go_to(position + 2);
    $fclose(fd_trace);
    fd_trace = 0;
    $display("model finished after %0d reference cycles", rows);
    $finish;
  end

endmodule
