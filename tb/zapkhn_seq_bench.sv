`timescale 1ns / 1ps

// d_cosim puts the first node of each list on the top bit
module zapkhn_seq_bench (
  input  logic [9:0] pins_in,
  output logic [10:0] pins_out
);

  logic clk, rst_n, en, enable_rb, hold_rb;
  logic enable, boost, hold, ready;
  logic enable_pin, boost_pin, hold_pin, ready_pin, lp_settled;
  logic en_drive, rst_drive;
  logic enable_rb_pass, enable_rb_high, hold_rb_pass, hold_rb_high;
  logic done;

  assign {clk, rst_n, en, enable_rb, hold_rb,
          enable_pin, boost_pin, hold_pin, ready_pin, lp_settled} = pins_in;

  // HOLD leaves inverted, as from zapkhn_seq_cosim, and the bench's inverting driver restores it
  assign pins_out = {enable, boost, ~hold, ready, en_drive, rst_drive,
                     enable_rb_pass, enable_rb_high, hold_rb_pass, hold_rb_high, done};

  zapkhn_seq sequencer (
    .CLK       (clk),
    .RST_N     (rst_n),
    .EN        (en),
    .ENABLE_RB (enable_rb),
    .HOLD_RB   (hold_rb),
    .ENABLE    (enable),
    .BOOST     (boost),
    .HOLD      (hold),
    .READY     (ready)
  );

  zapkhn_seq_check seq_check (
    .clk            (clk),
    .rst_n          (rst_n),
    .en             (en),
    .enable_rb      (enable_rb),
    .hold_rb        (hold_rb),
    .enable         (enable),
    .boost          (boost),
    .hold           (hold),
    .ready          (ready),
    .enable_pin     (enable_pin),
    .boost_pin      (boost_pin),
    .hold_pin       (hold_pin),
    .ready_pin      (ready_pin),
    .lp_settled     (lp_settled),
    .state          (sequencer.state),
    .en_drive       (en_drive),
    .rst_drive      (rst_drive),
    .enable_rb_pass (enable_rb_pass),
    .enable_rb_high (enable_rb_high),
    .hold_rb_pass   (hold_rb_pass),
    .hold_rb_high   (hold_rb_high),
    .done           (done)
  );

endmodule
