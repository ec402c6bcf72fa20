`timescale 1ns / 1ps

// d_cosim puts the first node of each list on the top bit
module zapkhn_seq_cosim (
  input  logic [4:0] pins_in,
  output logic [3:0] pins_out
);

  logic hold;

  zapkhn_seq sequencer (
    .CLK       (pins_in[4]),
    .RST_N     (pins_in[3]),
    .EN        (pins_in[2]),
    .ENABLE_RB (pins_in[1]),
    .HOLD_RB   (pins_in[0]),
    .ENABLE    (pins_out[3]),
    .BOOST     (pins_out[2]),
    .HOLD      (hold),
    .READY     (pins_out[0])
  );

  // HOLD leaves inverted, so that every output is low in OFF: d_cosim holds its outputs
  // at zero for the operating point, and the bench's inverting driver restores HOLD
  assign pins_out[1] = ~hold;

endmodule
