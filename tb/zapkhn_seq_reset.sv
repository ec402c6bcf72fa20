`timescale 1ns / 1ps

module zapkhn_seq_reset;

  // what EN and the readbacks carry while RST_N is low, one fresh sequencer each
  localparam int RUNS = 6;
  string names [RUNS] = '{"inputs low", "EN and readbacks x", "EN and readbacks z",
                          "EN high, readbacks x", "EN and readbacks x, clock x",
                          "EN and readbacks x, no clock edge"};
  logic [2:0] during [RUNS] = '{3'b000, 3'bxxx, 3'bzzz, 3'b1xx, 3'bxxx, 3'bxxx};
  bit clock_unknown [RUNS] = '{0, 0, 0, 0, 1, 0};
  bit clock_still [RUNS] = '{0, 0, 0, 0, 0, 1};

  logic [RUNS-1:0] clk, rst_n, en, enable_rb, hold_rb;
  logic [RUNS-1:0] enable, boost, hold, ready;

  for (genvar run = 0; run < RUNS; run++) begin : runs
    zapkhn_seq sequencer (
      .CLK       (clk[run]),
      .RST_N     (rst_n[run]),
      .EN        (en[run]),
      .ENABLE_RB (enable_rb[run]),
      .HOLD_RB   (hold_rb[run]),
      .ENABLE    (enable[run]),
      .BOOST     (boost[run]),
      .HOLD      (hold[run]),
      .READY     (ready[run])
    );
  end

  int unknowns;
  int samples;
  bit started_unknown;

  task automatic count_unknowns(input string moment);
    for (int run = 0; run < RUNS; run++) begin
      logic [3:0] outputs;
      outputs = {enable[run], boost[run], hold[run], ready[run]};
      samples++;
      for (int bit_index = 0; bit_index < 4; bit_index++)
        if ($isunknown(outputs[bit_index])) begin
          unknowns++;
          $display("  %s, %s: output %0d of {ENABLE, BOOST, HOLD, READY} is %b",
                   names[run], moment, 3 - bit_index, outputs[bit_index]);
        end
    end
  endtask

  task automatic clock_edges(input int count);
    repeat (count) begin
      #10;
      for (int run = 0; run < RUNS; run++)
        clk[run] = clock_still[run] ? 1'b0 : clock_unknown[run] ? 1'bx : 1'b1;
      #10;
      for (int run = 0; run < RUNS; run++)
        clk[run] = clock_still[run] ? 1'b0 : clock_unknown[run] ? 1'bx : 1'b0;
    end
  endtask

  initial begin
    // power-up, every input unknown
    clk = 'x;
    rst_n = 'x;
    en = 'x;
    enable_rb = 'x;
    hold_rb = 'x;
    #40;
    started_unknown = 1'b1;
    for (int run = 0; run < RUNS; run++)
      if (!(&{$isunknown(enable[run]), $isunknown(boost[run]), $isunknown(hold[run]), $isunknown(ready[run])}))
        started_unknown = 1'b0;

    for (int run = 0; run < RUNS; run++) begin
      clk[run] = clock_unknown[run] ? 1'bx : 1'b0;
      {en[run], enable_rb[run], hold_rb[run]} = during[run];
    end

    // RST_N asserted
    #5;
    rst_n = '0;
    #1;
    count_unknowns("1 ns into reset");
    clock_edges(3);
    count_unknowns("three clocks into reset");

    // released with EN low and the readbacks defined
    en = '0;
    enable_rb = '0;
    hold_rb = '0;
    #5;
    rst_n = '1;
    clock_edges(3);
    count_unknowns("three clocks after reset");

    if (!started_unknown)
      $display("reset test error: the outputs were known before reset, so nothing was tested");
    else begin
      $display("reset_samples = %0d", samples);
      $display("reset_unknowns = %0d", unknowns);
    end
    $finish;
  end

endmodule
