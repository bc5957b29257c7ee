// ---------------------------------------------------------------------------
// bringup_top.sv  firmware bus requests played on the model
// ---------------------------------------------------------------------------
`timescale 1fs / 1fs

module bringup_top;

  import achtileclock_model_pkg::*;

  localparam int REQUEST_DONE  = 0;
  localparam int REQUEST_WRITE = 1;
  localparam int REQUEST_READ  = 2;
  localparam int REQUEST_WAIT  = 3;
  localparam int REQUEST_RESET = 4;
  localparam int REQUEST_SKIP  = 5;
  localparam int REQUEST_RAMP  = 6;
  localparam int REQUEST_HOLD  = 7;

  // The firmware runs as a coroutine inside this call, and each return
  // hands over its next bus request. An exported task cannot hold a delay
  // under --timing, so the bus is driven from this side.
  import "DPI-C" function int bringup_step(input longint time_fs, input int data,
                                           input int band, input int state, input int lock,
                                           output int address, output int value);
  import "DPI-C" function void bringup_begin(input string suite);

  achtileclock_model model ();

  // ---------------------------------------------------------------------------
  // Bus process
  // ---------------------------------------------------------------------------
  // The model's own command file holds a single long run, so its command
  // process never touches the bus. Every wait here goes through the model's
  // quarter-period tasks, which keep its bus timing and trace intact.
  initial begin
    string       suite;
    int          kind;
    int          address;
    int          value;
    logic [31:0] data = 32'd0;

    if (!$value$plusargs("suite=%s", suite)) $fatal(1, "no +suite= given");
    bringup_begin(suite);

    // Start once the model's power-on reset has set its bus position.
    #1;
    while (model.position == 0) #(t_ref / 8.0 * TICKS);

    do begin
      kind = bringup_step($time, data, model.band, model.dut.state, model.lock, address, value);
      data = 32'd0;
      case (kind)
        REQUEST_DONE:  ;
        REQUEST_WRITE: model.apb_write(address[7:0], value);
        REQUEST_READ:  model.apb_read(address[7:0], data);
        REQUEST_WAIT:  model.after_rises(value);
        REQUEST_RESET: model.reset_logic();
        REQUEST_SKIP:  model.skip_left = value;
        // rate in mK/us, target in mC
        REQUEST_RAMP:  model.temperature_ramp(address / 1000.0, value / 1000.0);
        REQUEST_HOLD:  model.hold_lock(value != 0);
        default:       $fatal(1, "bring-up harness: unknown request %0d", kind);
      endcase
    end while (kind != REQUEST_DONE);

    if (value != 0) $fatal(1, "bring-up harness: %0d cases failed", value);
    $finish;
  end

endmodule
