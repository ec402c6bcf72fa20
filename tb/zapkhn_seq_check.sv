`timescale 1ns / 1ps

module zapkhn_seq_check (
  input  logic clk, rst_n, en, enable_rb, hold_rb,
  input  logic enable, boost, hold, ready,
  input  logic enable_pin, boost_pin, hold_pin, ready_pin, lp_settled,
  input  logic [3:0] state,
  output logic en_drive, rst_drive,
  output logic enable_rb_pass, enable_rb_high, hold_rb_pass, hold_rb_high,
  output logic done
);

  localparam logic [3:0] OFF = 4'b0010;
  localparam logic [3:0] WAKE = 4'b1110;
  localparam logic [3:0] PAUSE = 4'b1010;
  localparam logic [3:0] SETTLE = 4'b1000;
  localparam logic [3:0] ON = 4'b1001;

  localparam int BOOST_CYCLES = 4;
  localparam int PAUSE_CYCLES = 6;
  localparam int SETTLE_CYCLES = 10;

  // edges counted from the first edge that samples the release of EN and RST_N
  localparam int WAKE_AT = 2;
  localparam int PAUSE_AT = WAKE_AT + BOOST_CYCLES;
  localparam int SETTLE_AT = PAUSE_AT + PAUSE_CYCLES;
  localparam int ON_AT = SETTLE_AT + SETTLE_CYCLES;

  localparam realtime PERIOD = 20.0;
  localparam realtime LEAD = 0.1;
  // the bridges put each edge on an analog time step, up to about 15 ps from its crossing
  localparam realtime TOLERANCE = 0.03;
  localparam realtime SAMPLE_AFTER = 10.0;
  localparam realtime READY_WITHIN = 480.0;

  localparam int ENABLE_RB_LOW = 0;
  localparam int ENABLE_RB_HIGH = 1;
  localparam int HOLD_RB_LOW = 2;
  localparam int HOLD_RB_HIGH = 3;

  logic [3:0] pins;
  assign pins = {enable_pin, boost_pin, hold_pin, ready_pin};

  // clock edges at the sequencer
  int edges;
  realtime edge_time;

  always @(posedge clk) begin
    edges++;
    edge_time = $realtime;
  end

  // readiness and the BOOST rule, watched throughout
  bit armed;
  int ready_rises;
  realtime ready_rise;
  logic lp_at_ready;
  int boost_rises;
  int boost_without_hold;

  always @(posedge ready_pin) begin
    ready_rises++;
    ready_rise = $realtime;
    lp_at_ready = lp_settled;
  end

  always @(posedge boost_pin)
    if (armed)
      boost_rises++;

  always @(boost, hold)
    if (boost === 1'b1 && hold !== 1'b1) begin
      boost_without_hold++;
      $display("  BOOST high with HOLD %b at the sequencer at %0.3f ns", hold, $realtime);
    end

  always @(boost_pin, hold_pin)
    if (armed && boost_pin === 1'b1 && hold_pin !== 1'b1) begin
      boost_without_hold++;
      $display("  BOOST high with HOLD %b at the buffers at %0.3f ns", hold_pin, $realtime);
    end

  // case bookkeeping
  string case_name;
  bit case_listed;
  int case_checks;
  int case_failures;
  realtime case_ready_max;
  realtime ready_max;
  int failures;
  int listed_misses;
  int cases;
  int wakes;

  task automatic open_case(input string name, input bit listed = 1'b0);
    case_name = name;
    case_listed = listed;
    case_checks = 0;
    case_failures = 0;
    case_ready_max = 0.0;
  endtask

  task automatic expect_true(input bit ok, input string what);
    case_checks++;
    if (!ok) begin
      case_failures++;
      $display("  %s: %s, failed at %0.3f ns", case_name, what, $realtime);
    end
  endtask

  task automatic close_case;
    string timing;
    timing = "";
    if (case_ready_max > 0.0)
      timing = $sformatf(", READY %0.3f ns after the release", case_ready_max);
    cases++;
    if (case_checks == 0) begin
      failures++;
      $display("case %s: no check ran", case_name);
    end else if (case_listed && case_failures == 0) begin
      failures++;
      $display("case %s: %0d checks passed, but it is listed as a miss; take it off the list",
               case_name, case_checks);
    end else if (case_listed) begin
      listed_misses++;
      $display("case %s: %0d of %0d checks failed, listed miss%s", case_name, case_failures, case_checks, timing);
    end else begin
      failures += case_failures;
      $display("case %s: %0d of %0d checks failed%s", case_name, case_failures, case_checks, timing);
    end
  endtask

  function automatic logic [3:0] expected(input int k);
    if (k < WAKE_AT) return OFF;
    if (k < PAUSE_AT) return WAKE;
    if (k < SETTLE_AT) return PAUSE;
    if (k < ON_AT) return SETTLE;
    return ON;
  endfunction

  task automatic wait_for(input realtime moment);
    if (moment < $realtime) begin
      expect_true(1'b0, "bench schedule slipped");
      moment = $realtime;
    end
    #(moment - $realtime);
  endtask

  task automatic at_edge(input int number, input realtime after);
    if (edges > number)
      expect_true(1'b0, $sformatf("bench schedule reached edge %0d late", number));
    wait (edges >= number);
    wait_for(edge_time + after);
  endtask

  // stimulus
  realtime en_rise_delay;
  realtime en_fall_delay;
  int release_edge;
  realtime release_time;

  task automatic wake;
    realtime driven;
    at_edge(edges + 1, 5.0);
    driven = $realtime;
    en_drive = 1'b1;
    @(posedge en);
    release_time = $realtime;
    en_rise_delay = release_time - driven;
    release_edge = edges + 1;
  endtask

  // EN rising LEAD after an edge, so that the first edge to sample it is
  // almost a period away, the slowest phase of a wake
  task automatic wake_after_edge;
    realtime rise_at;
    at_edge(edges + 1, 5.0);
    rise_at = edge_time + PERIOD + LEAD;
    wait_for(rise_at - en_rise_delay);
    en_drive = 1'b1;
    @(posedge en);
    release_time = $realtime;
    release_edge = edges + 1;
    expect_true(release_time - edge_time > LEAD - TOLERANCE && release_time - edge_time < LEAD + TOLERANCE,
                $sformatf("EN rise %0.3f ns after the edge", release_time - edge_time));
  endtask

  task automatic power_down(input int held);
    realtime driven;
    int first;
    at_edge(edges + 1, 5.0);
    driven = $realtime;
    en_drive = 1'b0;
    @(negedge en);
    en_fall_delay = $realtime - driven;
    #1;
    expect_true(state === OFF && pins === OFF, "OFF within 1 ns of EN falling");
    first = edges;
    for (int k = 1; k <= held; k++) begin
      at_edge(first + k, SAMPLE_AFTER);
      expect_true(state === OFF && pins === OFF, "OFF while EN is low");
    end
  endtask

  // states, outputs and readbacks at each edge of a wake
  task automatic follow(input int first, input int last);
    int rises;
    rises = ready_rises;
    for (int k = first; k <= last; k++) begin
      at_edge(release_edge + k, SAMPLE_AFTER);
      if (state !== expected(k) || pins !== expected(k)) begin
        expect_true(1'b0, $sformatf("state %b and outputs %b at edge %0d of the wake, %b expected",
                                    state, pins, k, expected(k)));
        return;
      end
      expect_true({enable_rb, hold_rb} === {enable_pin, hold_pin},
                  $sformatf("readbacks %b%b follow ENABLE and HOLD", enable_rb, hold_rb));
      if (k == WAKE_AT)
        wakes++;
      if (k == ON_AT) begin
        expect_true(ready_rises == rises + 1, "one READY rise");
        expect_true(lp_at_ready === 1'b1, "LP within 1 % of its final step when READY rises");
        expect_true(ready_rise > release_time && ready_rise - release_time <= READY_WITHIN,
                    $sformatf("READY %0.3f ns after the release", ready_rise - release_time));
        if (ready_rise - release_time > case_ready_max)
          case_ready_max = ready_rise - release_time;
        if (ready_rise - release_time > ready_max)
          ready_max = ready_rise - release_time;
      end
    end
  endtask

  // EN low for width, ending LEAD before the second edge from the last one
  task automatic en_pulse(input realtime width);
    realtime rise_at;
    realtime fall_at;
    realtime fall_seen;
    realtime rise_seen;
    int end_edge;
    end_edge = edges + 2;
    rise_at = edge_time + 2 * PERIOD - LEAD;
    fall_at = rise_at - width;
    fork
      begin
        wait_for(fall_at - en_fall_delay);
        en_drive = 1'b0;
        wait_for(rise_at - en_rise_delay);
        en_drive = 1'b1;
      end
      begin
        @(negedge en);
        fall_seen = $realtime;
        #(width / 2);
        expect_true(state === OFF, "OFF during the EN pulse");
      end
    join
    @(posedge en);
    rise_seen = $realtime;
    release_time = rise_seen;
    release_edge = edges + 1;
    expect_true(pins === OFF, "outputs OFF at the end of the EN pulse");
    expect_true(rise_seen - fall_seen > width - TOLERANCE && rise_seen - fall_seen < width + TOLERANCE,
                $sformatf("EN pulse of %0.3f ns at the sequencer", rise_seen - fall_seen));
    at_edge(end_edge, 0.0);
    expect_true(edge_time - rise_seen > LEAD - TOLERANCE && edge_time - rise_seen < LEAD + TOLERANCE,
                $sformatf("EN rise %0.3f ns before the edge", edge_time - rise_seen));
  endtask

  task automatic reset_pulse;
    int first;
    at_edge(edges + 1, 5.0);
    rst_drive = 1'b0;
    @(negedge rst_n);
    #1;
    expect_true(state === OFF && pins === OFF, "OFF within 1 ns of RST_N falling");
    first = edges;
    for (int k = 1; k <= 2; k++) begin
      at_edge(first + k, SAMPLE_AFTER);
      expect_true(state === OFF && pins === OFF, "OFF while RST_N is low");
    end
    at_edge(edges + 1, 5.0);
    rst_drive = 1'b1;
    @(posedge rst_n);
    release_time = $realtime;
    release_edge = edges + 1;
  endtask

  task automatic force_readback(input int which, input bit stuck);
    case (which)
      ENABLE_RB_LOW:  enable_rb_pass = !stuck;
      ENABLE_RB_HIGH: enable_rb_high = stuck;
      HOLD_RB_LOW:    hold_rb_pass = !stuck;
      HOLD_RB_HIGH:   hold_rb_high = stuck;
      default:        ;
    endcase
  endtask

  function automatic bit readback_forced(input int which);
    case (which)
      ENABLE_RB_LOW:  return enable_rb === 1'b0 && enable_pin === 1'b1;
      ENABLE_RB_HIGH: return enable_rb === 1'b1 && enable_pin === 1'b0;
      HOLD_RB_LOW:    return hold_rb === 1'b0 && hold_pin === 1'b1;
      HOLD_RB_HIGH:   return hold_rb === 1'b1 && hold_pin === 1'b0;
      default:        return 1'b0;
    endcase
  endfunction

  // a stuck readback must hold READY low for twice the wake, and the wake after it must be clean
  task automatic stuck_readback(input int which);
    int rises;
    bit ready_seen;
    bit forced_seen;
    logic [3:0] held;
    int held_from;
    held = which == ENABLE_RB_HIGH ? OFF : which == HOLD_RB_HIGH ? SETTLE : WAKE;
    held_from = which == ENABLE_RB_HIGH ? PAUSE_AT : which == HOLD_RB_HIGH ? ON_AT : WAKE_AT;
    if (en_drive)
      power_down(2);
    force_readback(which, 1'b1);
    wake();
    rises = ready_rises;
    ready_seen = 1'b0;
    forced_seen = 1'b0;
    for (int k = 0; k <= 2 * ON_AT; k++) begin
      at_edge(release_edge + k, SAMPLE_AFTER);
      // ENABLE_RB stuck high sends WAKE back to OFF, HOLD_RB stuck high stops
      // the wake in SETTLE and the others in WAKE
      if (k < held_from)
        expect_true(state === expected(k) && pins === expected(k),
                    $sformatf("state %b and outputs %b at edge %0d, %b expected", state, pins, k, expected(k)));
      else
        expect_true(state === held && pins === held,
                    $sformatf("state %b and outputs %b at edge %0d, %b expected", state, pins, k, held));
      if (k == WAKE_AT)
        wakes++;
      if (ready !== 1'b0 || ready_pin !== 1'b0)
        ready_seen = 1'b1;
      if (readback_forced(which))
        forced_seen = 1'b1;
    end
    expect_true(forced_seen, "the forced readback reached the sequencer");
    expect_true(!ready_seen && ready_rises == rises, "READY held low");
    power_down(2);
    force_readback(which, 1'b0);
    wake();
    follow(0, ON_AT + 2);
  endtask

  // cases
  localparam int STATES = 5;
  localparam int WIDTHS = 3;
  string state_names [STATES] = '{"off", "wake", "pause", "settle", "on"};
  int pulse_edge [STATES] = '{1, WAKE_AT + 1, PAUSE_AT + 3, SETTLE_AT + 4, ON_AT + 7};
  realtime widths [WIDTHS] = '{1.0, 10.0, 19.9};

  initial begin
    en_drive = 1'b0;
    rst_drive = 1'b0;
    enable_rb_pass = 1'b1;
    enable_rb_high = 1'b0;
    hold_rb_pass = 1'b1;
    hold_rb_high = 1'b0;
    done = 1'b0;

    open_case("whole_sequence");
    at_edge(3, SAMPLE_AFTER);
    expect_true(state === OFF && pins === OFF, "OFF with RST_N and EN low");
    armed = 1'b1;
    at_edge(edges + 1, 5.0);
    rst_drive = 1'b1;
    @(posedge rst_n);
    for (int k = 1; k <= 3; k++) begin
      at_edge(edges + 1, SAMPLE_AFTER);
      expect_true(state === OFF && pins === OFF, "OFF with EN low after RST_N rises");
    end
    wake();
    follow(0, ON_AT + 2);
    power_down(5);
    close_case();

    // EN just after an edge: READY comes 23 clocks after EN, the latest phase
    open_case("en_rise_after_edge");
    wake_after_edge();
    follow(0, ON_AT + 2);
    close_case();

    foreach (widths[w])
      for (int s = 0; s < STATES; s++) begin
        open_case($sformatf("en_low_%0.1fns_in_%s", widths[w], state_names[s]));
        if (en_drive)
          power_down(2);
        wake();
        follow(0, pulse_edge[s] - 1);
        en_pulse(widths[w]);
        follow(0, ON_AT + 2);
        close_case();
      end

    for (int s = 0; s < STATES; s++) begin
      open_case($sformatf("rst_low_in_%s", state_names[s]));
      if (en_drive)
        power_down(2);
      wake();
      follow(0, pulse_edge[s] - 1);
      reset_pulse();
      follow(0, ON_AT + 2);
      close_case();
    end

    open_case("enable_rb_stuck_low");
    stuck_readback(ENABLE_RB_LOW);
    close_case();

    open_case("enable_rb_stuck_high");
    stuck_readback(ENABLE_RB_HIGH);
    close_case();

    open_case("hold_rb_stuck_low");
    stuck_readback(HOLD_RB_LOW);
    close_case();

    open_case("hold_rb_stuck_high");
    stuck_readback(HOLD_RB_HIGH);
    close_case();

    open_case("boost_only_with_hold");
    expect_true(boost_without_hold == 0, $sformatf("%0d times BOOST high with HOLD low", boost_without_hold));
    expect_true(wakes > 0 && boost_rises == wakes, $sformatf("%0d BOOST rises in %0d wakes", boost_rises, wakes));
    close_case();

    $display("ready_max_ns = %0.3f", ready_max);
    $display("failures = %0d", failures);
    $display("listed_misses = %0d", listed_misses);
    $display("cases = %0d", cases);
    done = 1'b1;
  end

endmodule
