module zapkhn_seq #(
  parameter int BOOST_CYCLES = 4,
  parameter int PAUSE_CYCLES = 6,
  parameter int SETTLE_CYCLES = 10
) (input logic CLK, RST_N, EN, ENABLE_RB, HOLD_RB,
   output logic ENABLE, BOOST, HOLD, READY);

  // codes are the output rows {ENABLE, BOOST, HOLD, READY}
  typedef enum logic [3:0] {
    OFF    = 4'b0010,
    WAKE   = 4'b1110,
    PAUSE  = 4'b1010,
    SETTLE = 4'b1000,
    ON     = 4'b1001
  } state_t;

  localparam int WAKE_PAUSE_LAST = (BOOST_CYCLES > PAUSE_CYCLES ? BOOST_CYCLES : PAUSE_CYCLES) - 1;
  localparam int COUNT_LAST = WAKE_PAUSE_LAST > SETTLE_CYCLES - 1 ? WAKE_PAUSE_LAST : SETTLE_CYCLES - 1;
  localparam int COUNT_WIDTH = COUNT_LAST > 0 ? $clog2(COUNT_LAST + 1) : 1;

  logic clear_n;
  logic wake_meta;
  logic run_n;
  logic enable_rb_meta;
  logic enable_rb_sync;
  logic hold_rb_meta;
  logic hold_rb_sync;
  logic enable_rb_fell;
  logic enable_rb_wait;
  state_t state;
  logic [COUNT_WIDTH-1:0] count;
  logic [COUNT_WIDTH-1:0] count_last;
  logic count_done;
  logic advance;

  // wake synchroniser
  // run_n clears the state and the counter, which puts the release of their
  // clear on a clock edge and never inside their recovery window
  assign clear_n = EN & RST_N;

  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n) begin
      wake_meta <= 1'b0;
      run_n <= 1'b0;
    end else begin
      wake_meta <= 1'b1;
      run_n <= wake_meta;
    end

  // readback synchronisers
  // the readbacks return through the shifters with no timing relation to
  // CLK, and each of them steers several state and counter flops. They keep
  // running in OFF, so that a low ENABLE readback is caught however short
  // the EN low pulse was. The ENABLE pair resets to 1, so that only a low
  // sampled after reset counts, whichever flop leaves reset first.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      enable_rb_meta <= 1'b1;
      enable_rb_sync <= 1'b1;
      hold_rb_meta <= 1'b0;
      hold_rb_sync <= 1'b0;
    end else begin
      enable_rb_meta <= ENABLE_RB;
      enable_rb_sync <= enable_rb_meta;
      hold_rb_meta <= HOLD_RB;
      hold_rb_sync <= hold_rb_meta;
    end

  // shared cycle counter
  always_comb
    case (state)
      WAKE:    count_last = COUNT_WIDTH'(BOOST_CYCLES - 1);
      PAUSE:   count_last = COUNT_WIDTH'(PAUSE_CYCLES - 1);
      default: count_last = COUNT_WIDTH'(SETTLE_CYCLES - 1);
    endcase

  assign count_done = count == count_last;

  // ENABLE_RB low since the clear
  // after an EN pulse shorter than the readback delay, ENABLE_RB falls only
  // once the wake synchroniser is released, so the low is remembered here
  // and checked at the end of WAKE. A WAKE that ends without it returns to
  // OFF, which then waits for ENABLE_RB to read low, as it must when EN
  // rose before AVDD or the readback is stuck high.
  always_ff @(posedge CLK or negedge run_n)
    if (!run_n)
      enable_rb_fell <= 1'b0;
    else if (!enable_rb_sync)
      enable_rb_fell <= 1'b1;

  // state advance
  // WAKE also waits for ENABLE_RB and HOLD_RB high and SETTLE for HOLD_RB
  // low, to catch a shifter stuck on either side
  always_comb
    case (state)
      OFF:     advance = ~enable_rb_wait | ~enable_rb_sync;
      WAKE:    advance = count_done & (~enable_rb_fell | enable_rb_sync & hold_rb_sync);
      PAUSE:   advance = count_done;
      SETTLE:  advance = count_done & ~hold_rb_sync;
      ON:      advance = 1'b0;
      default: advance = 1'b1;
    endcase

  always_ff @(posedge CLK or negedge run_n)
    if (!run_n) begin
      state <= OFF;
      count <= '0;
      enable_rb_wait <= 1'b0;
    end else if (advance) begin
      count <= '0;
      case (state)
        OFF:     state <= WAKE;
        WAKE:
          if (enable_rb_fell) begin
            state <= PAUSE;
          end else begin
            state <= OFF;
            enable_rb_wait <= 1'b1;
          end
        PAUSE:   state <= SETTLE;
        SETTLE:  state <= ON;
        default: state <= OFF;
      endcase
    end else if (!count_done) begin
      count <= count + 1'b1;
    end

  assign {ENABLE, BOOST, HOLD, READY} = state;

endmodule
