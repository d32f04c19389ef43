`timescale 1ns / 1ns

module sar_cal_tb;

  // timing that the channel relies on
  localparam int PERIOD_NS = 4000;
  localparam int STEP_CLOCKS = 4;
  localparam int DECISIONS = 6;
  localparam int START_CLOCKS = 3;
  localparam int DISARM_CLOCKS = 250;
  localparam int DISARM_LATENCY = 5;
  localparam realtime READY_LIMIT_NS = 200000;
  localparam realtime BIAS_START_NS = 50000;

  // channel model; a 500 mV step settles to 3 mV in 8 us, and the output, taken from vref,
  // swings 480 mV each way at 1.62 V and rests at its low end while asleep
  localparam real TAU_NS = 1564.5;
  localparam real SWING_MV = 480.0;
  localparam real ASLEEP_MV = -480.0;
  localparam int GRID_NS = 100;
  localparam real LSB_38DB_MV = 33.0;
  localparam real LSB_28DB_MV = 10.0;
  localparam real GAIN_38DB = 79.4;
  localparam real GAIN_28DB = 25.1;
  localparam real FULL_SCALE = 31.0;

  localparam int RESIDUAL_IN_SPAN = 0;
  localparam int SATURATES_BEYOND_SPAN = 1;
  localparam int READY_RISES = 2;
  localparam int READY_LOW_IN_CAL = 3;
  localparam int HALF_WITHIN_CAL = 4;
  localparam int CODE_HELD_AFTER_CAL = 5;
  localparam int READY_ONE_STEP_AFTER_CAL = 6;
  localparam int READY_WITHIN_200US = 7;
  localparam int DECISION_SPACING = 8;
  localparam int BIAS_ALLOWANCE = 9;
  localparam int HALF_DURING_SEARCH = 10;
  localparam int SEARCH_FROM_ZERO = 11;
  localparam int CAL_STARTS = 12;
  localparam int READY_ONLY_AFTER_CALIBRATION = 13;
  localparam int READY_DROPS_ON_SLEEP = 14;
  localparam int READY_DROPS_ON_RANGE = 15;
  localparam int RANGE_RESTARTS_SEARCH = 16;
  localparam int ASLEEP_OUTPUTS = 17;
  localparam int RESET_CLEARS_OUTPUTS = 18;
  localparam int RESET_HOLDS_OUTPUTS = 19;
  localparam int DISARM_AFTER_QUIET_TIME = 20;
  localparam int DISARM_ONLY_CALIBRATED = 21;
  localparam int NO_DISARM_WHILE_CHANGING = 22;
  localparam int NO_DISARM_IDLE = 23;
  localparam int DISARM_RELEASES = 24;
  localparam int CHECKS = 25;

  logic clk = 1'b0;
  logic rst_n;
  logic sleep = 1'b0;
  logic gain_sel = 1'b1;
  logic cmp = 1'b0;
  logic arm_crest = 1'b0;
  logic arm_trough = 1'b0;
  logic sign, half, cal, ready, disarm;
  logic [4:0] mag;

  sar_cal dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  int clocks = 0;
  always @(posedge clk) clocks++;

  // check bookkeeping
  int runs [0:CHECKS-1];
  int fails [0:CHECKS-1];
  int failures = 0;
  int seed = 7;

  function automatic string check_name(input int id);
    case (id)
      RESIDUAL_IN_SPAN: return "residual_in_span";
      SATURATES_BEYOND_SPAN: return "saturates_beyond_span";
      READY_RISES: return "ready_rises";
      READY_LOW_IN_CAL: return "ready_low_in_cal";
      HALF_WITHIN_CAL: return "half_within_cal";
      CODE_HELD_AFTER_CAL: return "code_held_after_cal";
      READY_ONE_STEP_AFTER_CAL: return "ready_one_step_after_cal";
      READY_WITHIN_200US: return "ready_within_200us";
      DECISION_SPACING: return "decision_spacing";
      BIAS_ALLOWANCE: return "bias_allowance";
      HALF_DURING_SEARCH: return "half_during_search";
      SEARCH_FROM_ZERO: return "search_from_zero";
      CAL_STARTS: return "cal_starts";
      READY_ONLY_AFTER_CALIBRATION: return "ready_only_after_calibration";
      READY_DROPS_ON_SLEEP: return "ready_drops_on_sleep";
      READY_DROPS_ON_RANGE: return "ready_drops_on_range";
      RANGE_RESTARTS_SEARCH: return "range_restarts_search";
      ASLEEP_OUTPUTS: return "asleep_outputs";
      RESET_CLEARS_OUTPUTS: return "reset_clears_outputs";
      RESET_HOLDS_OUTPUTS: return "reset_holds_outputs";
      DISARM_AFTER_QUIET_TIME: return "disarm_after_quiet_time";
      DISARM_ONLY_CALIBRATED: return "disarm_only_calibrated";
      NO_DISARM_WHILE_CHANGING: return "no_disarm_while_changing";
      NO_DISARM_IDLE: return "no_disarm_idle";
      DISARM_RELEASES: return "disarm_releases";
      default: return "unknown";
    endcase
  endfunction

  task automatic check(input int id, input bit passed, input string what);
    runs[id]++;
    if (!passed) begin
      fails[id]++;
      failures++;
      $display("FAIL %s at %0.3f us: %s", check_name(id), $realtime / 1000.0, what);
    end
  endtask

  function automatic real uniform(input real low, input real high);
    int unsigned draw;
    draw = $random(seed);
    return low + (high - low) * (draw % 1000001) / 1000000.0;
  endfunction

  // channel: untrimmed offset and DAC step at the preamplifier output, first-order settling,
  // and the search comparator with its own offset, parked low while cal is low
  real offset_mv [0:1];
  real lsb_mv [0:1];
  real half_lsb = 0.5;
  real comparator_mv = 0.0;
  real start_mv = ASLEEP_MV;
  real target_mv = ASLEEP_MV;
  realtime changed_at = 0;

  function automatic real output_mv();
    return target_mv + (start_mv - target_mv) * $exp(-($realtime - changed_at) / TAU_NS);
  endfunction

  function automatic real correction_lsb();
    real units;
    units = mag - (half ? half_lsb : 0.0);
    return sign ? units : -units;
  endfunction

  task automatic retarget();
    real level;
    start_mv = output_mv();
    changed_at = $realtime;
    if (sleep) level = ASLEEP_MV;
    else level = offset_mv[gain_sel] - correction_lsb() * lsb_mv[gain_sel];
    if (level > SWING_MV) level = SWING_MV;
    if (level < -SWING_MV) level = -SWING_MV;
    target_mv = level;
  endtask

  always @(sign or mag or half or gain_sel or sleep) retarget();

  initial begin
    #(GRID_NS / 2);
    forever begin
      cmp = cal && (output_mv() > comparator_mv);
      #GRID_NS;
    end
  end

  // each decision reads the comparator through its two-stage synchroniser, as sampled two clock
  // periods after the code change, and no code step exceeds 16 LSB, so a decision can err only
  // within this share of an LSB of its threshold
  real settle_error_lsb;
  initial settle_error_lsb = 16.0 * $exp(-(2.0 * PERIOD_NS - GRID_NS) / TAU_NS);

  // arming latch: idle, crest or trough; cal, disarm and sleep clear it
  int arm_change_clock = 0;
  int disarm_rises = 0;

  task automatic enter(input bit crest);
    if (!(cal || disarm || sleep) && (crest ? !arm_crest : !arm_trough)) begin
      arm_crest = crest;
      arm_trough = !crest;
      arm_change_clock = clocks;
    end
  endtask

  always @(posedge cal or posedge disarm or posedge sleep) begin
    if (disarm) begin
      disarm_rises++;
      check(DISARM_AFTER_QUIET_TIME, (arm_crest || arm_trough) &&
            clocks - arm_change_clock >= DISARM_CLOCKS &&
            clocks - arm_change_clock <= DISARM_CLOCKS + DISARM_LATENCY,
            $sformatf("disarm %0d clocks after the arming state last changed", clocks - arm_change_clock));
      check(DISARM_ONLY_CALIBRATED, ready === 1'b1, "disarm while not calibrated");
    end
    if (arm_crest || arm_trough) arm_change_clock = clocks;
    arm_crest = 1'b0;
    arm_trough = 1'b0;
  end

  // wake events: reset release, sleep falling, range change
  realtime wake_at = 0;
  int wake_clock = 0;
  bit ready_due = 0;
  int changes = 0;
  int change_clock [0:255];
  realtime change_at [0:255];
  logic [6:0] change_code [0:255];
  logic [6:0] code_at_wake;
  int cal_high_from = -1;
  int cal_fall_clock = -1;
  int cal_falls = 0;
  bit reset_pulse = 0;
  wire [6:0] code = {sign, mag, half};

  task automatic note_wake();
    wake_at = $realtime;
    wake_clock = clocks;
    ready_due = 1;
    changes = 0;
    code_at_wake = code;
    cal_high_from = cal ? clocks : -1;
    cal_fall_clock = -1;
    cal_falls = 0;
  endtask

  always @(posedge rst_n) note_wake();
  always @(negedge sleep) note_wake();
  always @(gain_sel) note_wake();
  always @(negedge rst_n) begin
    ready_due = 0;
    reset_pulse = 1;
  end
  always @(posedge sleep) ready_due = 0;

  // ready and the code at once on sleep, range change and reset
  always @(posedge sleep) begin
    #1;
    check(READY_DROPS_ON_SLEEP, ready === 1'b0, "ready high 1 ns after sleep rose");
  end

  always @(gain_sel) begin
    #1;
    check(READY_DROPS_ON_RANGE, ready === 1'b0, "ready high 1 ns after gain_sel changed");
  end

  always @(negedge rst_n) begin
    #1;
    check(RESET_CLEARS_OUTPUTS, {code, cal, ready, disarm} === 10'b0,
          $sformatf("outputs %b 1 ns after rst_n fell", {code, cal, ready, disarm}));
  end

  // results against the model
  real worst_residual_lsb [0:1];
  real worst_trimmed_mv [0:1];
  int in_span [0:1];
  int beyond_span [0:1];
  int calibrations = 0;
  real ready_earliest_us = 1.0e9;
  real ready_latest_us = 0.0;

  task automatic check_result();
    int range;
    real lsb, trip_lsb, trimmed_mv, residual_lsb, bound_lsb;
    range = gain_sel;
    lsb = lsb_mv[range];
    trip_lsb = (offset_mv[range] - comparator_mv) / lsb;
    trimmed_mv = offset_mv[range] - (sign ? 1.0 : -1.0) * mag * lsb;
    residual_lsb = (trimmed_mv - comparator_mv) / lsb;
    bound_lsb = (half_lsb > 0.5 ? half_lsb : 1.0 - half_lsb) + settle_error_lsb;
    if (trip_lsb <= FULL_SCALE && trip_lsb >= -FULL_SCALE) begin
      in_span[range]++;
      check(RESIDUAL_IN_SPAN, residual_lsb <= bound_lsb && residual_lsb >= -bound_lsb,
            $sformatf("residual %0.3f LSB against %0.3f, offset %0.1f mV, comparator %0.2f mV, code %0s%0d, gain_sel %0d",
                      residual_lsb, bound_lsb, offset_mv[range], comparator_mv, sign ? "+" : "-", mag, range));
      if ((residual_lsb < 0 ? -residual_lsb : residual_lsb) > worst_residual_lsb[range])
        worst_residual_lsb[range] = residual_lsb < 0 ? -residual_lsb : residual_lsb;
      if ((trimmed_mv < 0 ? -trimmed_mv : trimmed_mv) > worst_trimmed_mv[range])
        worst_trimmed_mv[range] = trimmed_mv < 0 ? -trimmed_mv : trimmed_mv;
    end else begin
      beyond_span[range]++;
      check(SATURATES_BEYOND_SPAN, mag == 5'd31 && sign == (trip_lsb > 0),
            $sformatf("code %0s%0d for an offset of %0.1f LSB, gain_sel %0d", sign ? "+" : "-", mag, trip_lsb, range));
    end
  endtask

  task automatic check_calibration();
    int first;
    bit spaced, pre_start, half_on;
    logic [6:0] opening;
    calibrations++;
    check(READY_ONE_STEP_AFTER_CAL, cal_falls == 1 && clocks - cal_fall_clock == STEP_CLOCKS,
          $sformatf("ready %0d clocks after cal fell (%0d falls since the wake event)", clocks - cal_fall_clock, cal_falls));
    if (($realtime - 10 - wake_at) / 1000.0 < ready_earliest_us) ready_earliest_us = ($realtime - 10 - wake_at) / 1000.0;
    if (($realtime - 10 - wake_at) / 1000.0 > ready_latest_us) ready_latest_us = ($realtime - 10 - wake_at) / 1000.0;
    check(READY_WITHIN_200US, $realtime - 10 - wake_at <= READY_LIMIT_NS,
          $sformatf("ready %0.1f us after the wake event", ($realtime - 10 - wake_at) / 1000.0));
    check(CAL_STARTS, cal_high_from >= 0 && cal_high_from - wake_clock <= START_CLOCKS && cal_falls == 1,
          $sformatf("cal high from clock %0d, wake event at clock %0d", cal_high_from, wake_clock));
    first = changes - DECISIONS;
    spaced = first >= 0 && change_clock[changes - 1] == cal_fall_clock;
    half_on = first >= 0 && change_code[changes - 1][0] == 1'b0;
    pre_start = first >= 0;
    for (int i = 0; i < changes; i++) begin
      if (i >= first && i < changes - 1 && first >= 0) begin
        if (change_clock[i + 1] - change_clock[i] != STEP_CLOCKS) spaced = 0;
        if (change_code[i][0] !== 1'b1) half_on = 0;
      end
      if (i < first && change_clock[i] - wake_clock > START_CLOCKS) pre_start = 0;
    end
    check(DECISION_SPACING, spaced, $sformatf("%0d code changes since the wake event, not six %0d clocks apart ending as cal fell",
                                               changes, STEP_CLOCKS));
    if (first >= 0) begin
      opening = first > 0 ? change_code[first - 1] : code_at_wake;
      check(SEARCH_FROM_ZERO, pre_start && opening === 7'b0,
            $sformatf("code %b before the sign decision", opening));
      check(BIAS_ALLOWANCE, change_at[first] - wake_at >= BIAS_START_NS,
            $sformatf("sign decided %0.1f us after the wake event", (change_at[first] - wake_at) / 1000.0));
      check(HALF_DURING_SEARCH, half_on, "half not high from the sign decision to the last decision");
    end
    check_result();
  endtask

  // per-clock monitor, 10 ns after each rising edge
  logic [6:0] previous_code = '0;
  logic previous_cal = 1'b0, previous_ready = 1'b0, previous_disarm = 1'b0, previous_rst_n = 1'b0;
  int sleep_clocks = 0;
  int disarm_clocks = 0;

  always @(posedge clk) begin
    #10;
    check(READY_LOW_IN_CAL, !(ready === 1'b1 && cal === 1'b1), "ready and cal high together");
    check(HALF_WITHIN_CAL, !(half === 1'b1 && cal !== 1'b1), "half high while cal is low");

    if (!rst_n) check(RESET_HOLDS_OUTPUTS, {code, cal, ready, disarm} === 10'b0,
                      $sformatf("outputs %b while rst_n is low", {code, cal, ready, disarm}));

    if (rst_n && previous_rst_n && !reset_pulse && !cal && !previous_cal)
      check(CODE_HELD_AFTER_CAL, code === previous_code, $sformatf("code moved from %b to %b outside cal", previous_code, code));

    sleep_clocks = sleep ? sleep_clocks + 1 : 0;
    if (rst_n && sleep_clocks >= START_CLOCKS)
      check(ASLEEP_OUTPUTS, cal === 1'b0 && half === 1'b0 && ready === 1'b0,
            $sformatf("cal %b half %b ready %b asleep", cal, half, ready));

    if (code !== previous_code && rst_n) begin
      if (changes < 256) begin
        change_clock[changes] = clocks;
        change_at[changes] = $realtime - 10;
        change_code[changes] = code;
      end
      changes++;
    end
    // a search interrupted by a range change can still end within the synchroniser's delay
    if (cal && !previous_cal) cal_high_from = clocks;
    if (!cal && previous_cal) begin
      cal_fall_clock = clocks;
      if (clocks - wake_clock > START_CLOCKS) cal_falls++;
    end

    if (ready && !previous_ready) begin
      check(READY_ONLY_AFTER_CALIBRATION, ready_due, "ready rose with no calibration since the last wake event");
      if (ready_due) check_calibration();
      ready_due = 0;
    end

    disarm_clocks = disarm ? disarm_clocks + 1 : 0;
    if (!disarm && previous_disarm) check(DISARM_RELEASES, 1'b1, "");
    if (disarm_clocks == DISARM_LATENCY) check(DISARM_RELEASES, 1'b0, "disarm still high 5 clocks after it rose");

    previous_code = code;
    previous_cal = cal;
    previous_ready = ready;
    previous_disarm = disarm;
    previous_rst_n = rst_n;
    reset_pulse = 0;
  end

  always @(negedge clk) begin
    check(READY_LOW_IN_CAL, !(ready === 1'b1 && cal === 1'b1), "ready and cal high together");
    if (ready_due && rst_n && !sleep && ready !== 1'b1 && $realtime - wake_at > READY_LIMIT_NS) begin
      check(READY_WITHIN_200US, 1'b0, "no ready 200 us after the wake event");
      ready_due = 0;
    end
  end

  // stimulus
  task automatic clocks_later(input int count, input int phase_ns);
    repeat (count) @(posedge clk);
    #phase_ns;
  endtask

  task automatic wait_ready(input string what);
    int waited = 0;
    while (ready !== 1'b1 && waited < 60) begin
      @(posedge clk);
      #20;
      waited++;
    end
    check(READY_RISES, ready === 1'b1, $sformatf("no ready 60 clocks after %s", what));
  endtask

  task automatic set_channel(input real offset_input_mv, input real comparator, input real half_unit, input real step_scale);
    lsb_mv[1] = LSB_38DB_MV * step_scale;
    lsb_mv[0] = LSB_28DB_MV * step_scale;
    offset_mv[1] = offset_input_mv * GAIN_38DB;
    offset_mv[0] = offset_input_mv * GAIN_28DB;
    comparator_mv = comparator;
    half_lsb = half_unit;
    retarget();
  endtask

  // a random channel: input offset inside both spans, comparator offset within 3 sigma of 2 mV,
  // half unit of 0.48 to 0.5 LSB and the step within 5%
  task automatic random_channel();
    set_channel(uniform(-12.0, 12.0), uniform(-6.0, 6.0), uniform(0.48, 0.5), uniform(0.95, 1.05));
  endtask

  task automatic nap(input int count);
    clocks_later(1, 1000);
    sleep = 1'b1;
    clocks_later(count, 2000);
    sleep = 1'b0;
  endtask

  // calibration in one range with the offset at an exact place in its span
  task automatic calibrate_at(input bit range, input real position_lsb, input real comparator, input real half_unit,
                              input real step_scale);
    clocks_later(1, 1000);
    sleep = 1'b1;
    clocks_later(1, 1000);
    gain_sel = range;
    set_channel(position_lsb * (range ? LSB_38DB_MV / GAIN_38DB : LSB_28DB_MV / GAIN_28DB) * step_scale,
                comparator, half_unit, step_scale);
    clocks_later(1, 2000);
    sleep = 1'b0;
    wait_ready($sformatf("waking at %0.2f LSB, gain_sel %0d", position_lsb, range));
  endtask

  task automatic span_sweep();
    real position;
    for (int range = 1; range >= 0; range--) begin
      for (int step = -124; step <= 124; step++) begin
        position = step * 0.25 + uniform(-0.1, 0.1);
        if (position > FULL_SCALE) position = FULL_SCALE;
        if (position < -FULL_SCALE) position = -FULL_SCALE;
        calibrate_at(range, position, uniform(-6.0, 6.0), step % 2 ? 0.48 : 0.5, uniform(0.95, 1.05));
      end
      // at the ends of the span and at the trip point with the largest comparator offsets
      calibrate_at(range, FULL_SCALE, 6.0, 0.5, 1.0);
      calibrate_at(range, -FULL_SCALE, -6.0, 0.5, 1.0);
      calibrate_at(range, FULL_SCALE, -6.0, 0.48, 0.95);
      calibrate_at(range, -FULL_SCALE, 6.0, 0.48, 0.95);
      calibrate_at(range, 0.0, 6.0, 0.5, 1.0);
      calibrate_at(range, 0.0, -6.0, 0.5, 1.0);
    end
  endtask

  task automatic beyond_span_cases();
    real positions [0:4];
    positions[0] = 31.8;
    positions[1] = 32.5;
    positions[2] = 36.0;
    positions[3] = 48.0;
    positions[4] = 90.0;
    for (int range = 1; range >= 0; range--)
      for (int i = 0; i < 5; i++) begin
        calibrate_at(range, positions[i], uniform(-6.0, 6.0), 0.5, 1.0);
        calibrate_at(range, -positions[i], uniform(-6.0, 6.0), 0.48, 1.0);
      end
  endtask

  // range change at every clock of a calibration and of the first clocks after ready
  task automatic range_changes();
    for (int from = 1; from >= 0; from--)
      for (int at_clock = 0; at_clock < 48; at_clock++)
        for (int phase = 1000; phase <= 3000; phase += 2000) begin
          clocks_later(1, 1000);
          sleep = 1'b1;
          clocks_later(1, 1000);
          gain_sel = from;
          random_channel();
          clocks_later(1, 2000);
          sleep = 1'b0;
          clocks_later(at_clock, phase - 2000 + PERIOD_NS);
          gain_sel = !from;
          clocks_later(START_CLOCKS, 1000);
          check(RANGE_RESTARTS_SEARCH, cal === 1'b1 && code === 7'b0,
                $sformatf("cal %b code %b three clocks after a range change at clock %0d", cal, code, at_clock));
          wait_ready($sformatf("a range change at clock %0d", at_clock));
        end
  endtask

  task automatic sleeps();
    for (int at_clock = 0; at_clock < 48; at_clock++)
      for (int phase = 1000; phase <= 3000; phase += 2000) begin
        gain_sel = at_clock % 2;
        nap(2);
        random_channel();
        clocks_later(at_clock, phase - 2000 + PERIOD_NS);
        sleep = 1'b1;
        clocks_later(1 + ($unsigned($random(seed)) % 8), 1000);
        random_channel();
        sleep = 1'b0;
        wait_ready($sformatf("a sleep at clock %0d", at_clock));
      end
  endtask

  task automatic resets();
    int hold;
    for (int at_clock = 0; at_clock < 48; at_clock++)
      for (int phase = 1000; phase <= 3000; phase += 2000) begin
        gain_sel = at_clock % 2;
        random_channel();
        clocks_later(1, 1000);
        rst_n = 1'b0;
        clocks_later(1, 2000);
        rst_n = 1'b1;
        clocks_later(at_clock, phase - 2000 + PERIOD_NS);
        rst_n = 1'b0;
        hold = $unsigned($random(seed)) % 6;
        // a hold of zero is a 1 us pulse between two clock edges
        if (hold == 0) #1000;
        else clocks_later(hold, 1000);
        random_channel();
        rst_n = 1'b1;
        wait_ready($sformatf("a reset at clock %0d", at_clock));
      end
  endtask

  // pin pulses of one to three clock periods, calibrated and in the middle of a search
  task automatic short_pulses();
    for (int length = PERIOD_NS; length <= 3 * PERIOD_NS; length += PERIOD_NS / 2)
      for (int phase = 500; phase < PERIOD_NS; phase += 1000) begin
        clocks_later(1, phase);
        sleep = 1'b1;
        #length sleep = 1'b0;
        wait_ready($sformatf("a sleep pulse of %0d ns", length));

        clocks_later(1, phase);
        gain_sel = !gain_sel;
        #length gain_sel = !gain_sel;
        wait_ready($sformatf("a range pulse of %0d ns", length));

        gain_sel = !gain_sel;
        clocks_later(20, phase);
        sleep = 1'b1;
        #length sleep = 1'b0;
        wait_ready($sformatf("a sleep pulse of %0d ns in a search", length));
      end
  endtask

  task automatic arming();
    int earlier;
    int spacing;

    // idle after calibration
    earlier = disarm_rises;
    clocks_later(800, 1000);
    check(NO_DISARM_IDLE, disarm_rises == earlier, "disarm with the latch idle");

    // held crest, then held trough (a second card after the first)
    for (int side = 1; side >= 0; side--) begin
      earlier = disarm_rises;
      clocks_later(1, 1500);
      enter(side);
      clocks_later(DISARM_CLOCKS - 1, 1000);
      check(NO_DISARM_WHILE_CHANGING, disarm_rises == earlier, "disarm before the quiet time ended");
      clocks_later(DISARM_LATENCY + 1, 1000);
      check(DISARM_AFTER_QUIET_TIME, disarm_rises == earlier + 1, "no disarm after a held arming state");
      clocks_later(10, 1000);
    end

    // changes closer than the quiet time, then held
    for (int trial = 0; trial < 8; trial++) begin
      earlier = disarm_rises;
      for (int change = 0; change < 12; change++) begin
        spacing = change == 0 ? DISARM_CLOCKS - 1 : 2 + ($unsigned($random(seed)) % (DISARM_CLOCKS - 2));
        enter(change % 2);
        clocks_later(spacing, 500 + trial * 400);
      end
      check(NO_DISARM_WHILE_CHANGING, disarm_rises == earlier, "disarm while the arming state kept changing");
      clocks_later(DISARM_CLOCKS + DISARM_LATENCY, 1000);
      check(DISARM_AFTER_QUIET_TIME, disarm_rises == earlier + 1, "no disarm after the changes stopped");
      clocks_later(10, 1000);
    end

    // sleep and a range change clear an armed latch, and no disarm follows
    enter(1'b1);
    clocks_later(100, 1000);
    earlier = disarm_rises;
    nap(3);
    wait_ready("a wake with the latch armed");
    enter(1'b0);
    clocks_later(100, 1000);
    gain_sel = !gain_sel;
    wait_ready("a range change with the latch armed");
    check(NO_DISARM_IDLE, disarm_rises == earlier, "disarm after sleep or a range change cleared the latch");
  endtask

  task automatic power_up_asleep();
    rst_n = 1'b0;
    sleep = 1'b1;
    clocks_later(3, 1000);
    rst_n = 1'b1;
    clocks_later(20, 2000);
    random_channel();
    sleep = 1'b0;
    wait_ready("a wake after a reset released asleep");
    clocks_later(1, 1000);
    sleep = 1'b1;
    clocks_later(4, 1000);
    gain_sel = !gain_sel;
    clocks_later(6, 3000);
    sleep = 1'b0;
    wait_ready("a range change while asleep");
  endtask

  initial begin
    for (int i = 0; i < CHECKS; i++) begin
      runs[i] = 0;
      fails[i] = 0;
    end
    for (int range = 0; range < 2; range++) begin
      worst_residual_lsb[range] = 0.0;
      worst_trimmed_mv[range] = 0.0;
      in_span[range] = 0;
      beyond_span[range] = 0;
    end
    set_channel(5.3 * LSB_38DB_MV / GAIN_38DB, 1.0, 0.5, 1.0);

    // power-up: rst_n unknown until the supply brings it low
    #1 rst_n = 1'b0;
    $display("residual bound: the larger of the half unit and its complement, plus %0.4f LSB of settling", settle_error_lsb);

    clocks_later(3, 1000);
    rst_n = 1'b1;
    wait_ready("the first reset");

    span_sweep();
    beyond_span_cases();
    range_changes();
    sleeps();
    resets();
    short_pulses();
    arming();
    power_up_asleep();

    clocks_later(4, 1000);
    for (int i = 0; i < CHECKS; i++)
      if (runs[i] == 0) begin
        failures++;
        $display("FAIL %s: never evaluated", check_name(i));
      end
    for (int range = 1; range >= 0; range--)
      $display("gain_sel %0d: %0d calibrations in the span, worst residual %0.3f LSB, worst trimmed output offset %0.1f mV; %0d beyond it",
               range, in_span[range], worst_residual_lsb[range], worst_trimmed_mv[range], beyond_span[range]);
    $display("calibrations: %0d, ready %0.1f to %0.1f us after the wake event, clocks: %0d",
             calibrations, ready_earliest_us, ready_latest_us, clocks);
    for (int i = 0; i < CHECKS; i++)
      $display("check %s: %0d runs, %0d failed", check_name(i), runs[i], fails[i]);
    $display("failures = %0d", failures);
    $display("end of logic_bench");
    $finish;
  end

  // a bound on the run's length, by clock count
  always @(posedge clk)
    if (clocks > 400000) $fatal(1, "logic_bench ran past 400000 clocks");

endmodule
