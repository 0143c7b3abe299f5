`timescale 1ns / 1ps

module ctrl_tb;

  // DEVICE UNDER TEST
  logic       clk = 1'b0;
  logic       clock_enable = 1'b1;
  logic       rst_n = 1'b1;
  logic       en = 1'b1;
  logic       above_high = 1'b0;
  logic       below_low = 1'b0;
  logic       bias_en;
  logic       mute;
  logic [2:0] fg_reset;
  logic       s1_g0, s1_g20;
  logic       s2_g0, s2_g10, s2_g20;
  logic       s3_g0, s3_g10, s3_g20;
  logic       discharge;
  logic       ready;
  logic [2:0] gain_code;

  sulag_ctrl dut (.*);

  always #500 if (clock_enable) clk = ~clk;

  logic [17:0] outputs;
  logic [7:0]  lines;                 // {s1_g0, s1_g20, s2_g0, s2_g10, s2_g20, s3_g0, s3_g10, s3_g20}

  assign lines   = {s1_g0, s1_g20, s2_g0, s2_g10, s2_g20, s3_g0, s3_g10, s3_g20};
  assign outputs = {bias_en, mute, fg_reset, lines, discharge, ready, gain_code};

  // CODE MAP
  function automatic logic [7:0] code_lines(input logic [2:0] code);
    case (code)
      3'd0:    code_lines = 8'b10_100_100;
      3'd1:    code_lines = 8'b10_100_010;
      3'd2:    code_lines = 8'b10_100_001;
      3'd3:    code_lines = 8'b10_010_001;
      3'd4:    code_lines = 8'b10_001_001;
      3'd5:    code_lines = 8'b01_010_001;
      3'd6:    code_lines = 8'b01_001_001;
      default: code_lines = 8'bx;
    endcase
  endfunction

  function automatic logic [17:0] pack(input logic bias, input logic muted,
                                       input logic [2:0] resets, input logic [7:0] branches,
                                       input logic emptying, input logic settled,
                                       input logic [2:0] code);
    pack = {bias, muted, resets, branches, emptying, settled, code};
  endfunction

  localparam logic [17:0] OFF_OUTPUTS = {1'b0, 1'b1, 3'b111, 8'b10_100_100, 1'b1, 1'b0, 3'd0};

  // Gain in dB of a line pattern, with the branches of a stage in parallel
  // (R2 of R1, 3.16 R1 and 10 R1). An open array reads as 1000 dB.
  function automatic real stage_gain(input logic g0, input logic g10, input logic g20);
    real conductance;
    conductance = (g0 ? 1.0 : 0.0) + (g10 ? 1.0 / 3.1623 : 0.0) + (g20 ? 0.1 : 0.0);
    if (conductance == 0.0) stage_gain = 1000.0;
    else stage_gain = -20.0 * $log10(conductance);
  endfunction

  function automatic real gain_db(input logic [7:0] branches);
    gain_db = stage_gain(branches[7], 1'b0, branches[6])
            + stage_gain(branches[5], branches[4], branches[3])
            + stage_gain(branches[2], branches[1], branches[0]);
  endfunction

  // FAILURE COUNT
  int failures = 0;
  int unknown_outputs = 0;
  int sample_count = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 40)
      $display("FAIL at %0t, sample %0d: %s", $realtime, sample_count, what);
  endtask

  function automatic int unknown_bits(input logic [17:0] value);
    unknown_bits = 0;
    for (int i = 0; i < 18; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) unknown_bits++;
  endfunction

  task automatic expect_outputs(input logic [17:0] wanted, input string where);
    unknown_outputs += unknown_bits(outputs);
    if (outputs !== wanted)
      fail($sformatf("%s: outputs %b, expected %b", where, outputs, wanted));
  endtask

  // ARRAY CHECK ON EVERY CHANGE
  function automatic int count_on(input logic [2:0] branches);
    count_on = int'(branches[0]) + int'(branches[1]) + int'(branches[2]);
  endfunction

  task automatic check_arrays(input string where);
    if (count_on({1'b0, lines[7:6]}) == 0 || count_on(lines[5:3]) == 0 || count_on(lines[2:0]) == 0)
      fail($sformatf("%s: open array, lines %b", where, lines));
    if (count_on(lines[5:3]) > 2 || count_on(lines[2:0]) > 2)
      fail($sformatf("%s: three branches on, lines %b", where, lines));
  endtask

  logic checking = 1'b0;

  always @(lines)
    if (checking) begin
      #0.01;
      check_arrays("line change");
    end

  // STEP TRACKER
  // A step starts when the lines leave the map of gain_code and ends when
  // they match it again under the new code.
  logic       tracker_clear = 1'b1;
  logic       in_step;
  logic       acquired;
  logic [2:0] settled_code;
  logic [7:0] patterns [0:3];
  int         step_length;
  int         step_start;
  int         steps_done = 0;
  logic [2:0] last_from, last_to;
  logic       hold_active;
  int         hold_count, hold_expected;
  int         last_hold;
  logic       gap_active;
  int         gap_count;
  int         last_gap;
  int         ready_gap;
  logic       ready_seen;
  logic       ready_before;
  event       hold_ended;

  always @(negedge en) tracker_clear = 1'b1;

  task automatic check_step(input logic [2:0] from, input logic [2:0] to);
    logic [7:0] wanted [0:2];
    int         wanted_length;
    real        limit;
    real        lowest;

    if (!acquired) begin
      if (from != 3'd0 || to != 3'd6) fail($sformatf("acquire went %0d to %0d", from, to));
      wanted_length = 1;
      wanted[0] = code_lines(3'd0) | code_lines(3'd6);
    end else if (from == 3'd4 && to == 3'd5) begin
      wanted_length = 2;
      wanted[0] = 8'b11_001_001;
      wanted[1] = 8'b01_011_001;
    end else if (from == 3'd5 && to == 3'd4) begin
      wanted_length = 2;
      wanted[0] = 8'b01_011_001;
      wanted[1] = 8'b11_001_001;
    end else begin
      if (to != from + 3'd1 && to + 3'd1 != from)
        fail($sformatf("step went %0d to %0d", from, to));
      wanted_length = 1;
      wanted[0] = code_lines(from) | code_lines(to);
    end

    if (step_length != wanted_length)
      fail($sformatf("step %0d to %0d took %0d cycles, expected %0d", from, to,
                     step_length, wanted_length));
    else
      for (int i = 0; i < wanted_length; i++)
        if (patterns[i] !== wanted[i])
          fail($sformatf("step %0d to %0d, cycle %0d: lines %b, expected %b", from, to, i,
                         patterns[i], wanted[i]));

    // A made array loses up to 2.4 dB (0 and 10 dB branches in parallel)
    limit = 10.0 * ((from > to) ? from : to) + 0.05;
    lowest = 10.0 * ((from > to) ? to : from) - 2.45;
    for (int i = 0; i < step_length && i < 4; i++) begin
      if (gain_db(patterns[i]) > limit)
        fail($sformatf("step %0d to %0d, cycle %0d: interim gain %.1f dB above %.1f dB",
                       from, to, i, gain_db(patterns[i]), limit));
      if (acquired && gain_db(patterns[i]) < lowest)
        fail($sformatf("step %0d to %0d, cycle %0d: interim gain %.1f dB under %.1f dB",
                       from, to, i, gain_db(patterns[i]), lowest));
    end
  endtask

  task automatic track_sample();
    if (tracker_clear || !en || !rst_n) begin
      tracker_clear = 1'b0;
      in_step       = 1'b0;
      acquired      = 1'b0;
      settled_code  = 3'd0;
      hold_active   = 1'b0;
      gap_active    = 1'b0;
      ready_seen    = 1'b0;
      ready_before  = 1'b0;
      return;
    end

    if (ready_seen && !ready) fail("ready fell while en was high");
    if (ready) ready_seen = 1'b1;

    if (lines === code_lines(gain_code)) begin
      if (in_step) begin
        if (gain_code == settled_code) fail("step ended without a code change");
        check_step(settled_code, gain_code);
        last_from     = settled_code;
        last_to       = gain_code;
        steps_done++;
        in_step       = 1'b0;
        hold_expected = (code_lines(last_from) >> 6 != code_lines(last_to) >> 6
                         || last_to < last_from) ? 4 : 1;
        acquired      = 1'b1;
        hold_active   = 1'b1;
        hold_count    = 0;
        gap_active    = 1'b0;
        if (!discharge) fail("no discharge as the step completed");
      end else if (gain_code != settled_code) begin
        fail($sformatf("code moved from %0d to %0d without a step", settled_code, gain_code));
      end
      settled_code = gain_code;
    end else begin
      if (!in_step) begin
        in_step     = 1'b1;
        step_length = 0;
        step_start  = sample_count;
        if (hold_active) fail("step started during a discharge hold");
        if (gap_active) begin
          last_gap = gap_count;
          if (gap_count < 3) fail($sformatf("step started %0d cycles after the hold", gap_count));
        end
        gap_active = 1'b0;
      end
      if (gain_code != settled_code) fail("gain_code moved before the step completed");
      if (step_length < 4) patterns[step_length] = lines;
      step_length++;
    end

    if (hold_active) begin
      if (discharge) hold_count++;
      else begin
        hold_active = 1'b0;
        last_hold   = hold_count;
        if (hold_count != hold_expected)
          fail($sformatf("discharge held %0d cycles after step %0d to %0d, expected %0d",
                         hold_count, last_from, last_to, hold_expected));
        gap_active = 1'b1;
        gap_count  = 0;
        -> hold_ended;
      end
    end else if (acquired && discharge) begin
      fail("discharge outside a step");
    end

    if (gap_active) begin
      if (ready && !ready_before) ready_gap = gap_count;
      gap_count++;
    end
    ready_before = ready;
  endtask

  // SAMPLING
  logic [17:0] wake_trace [0:199];
  int          wake_index = 0;

  always @(posedge clk) begin
    #1;
    sample_count++;
    if (checking) begin
      if ($isunknown(outputs)) begin
        unknown_outputs += unknown_bits(outputs);
        fail($sformatf("unknown output %b", outputs));
      end
      check_arrays("sample");
      track_sample();
    end
    if (wake_index < 200) wake_trace[wake_index] = outputs;
    wake_index++;
  end

  // EXPECTED WAKE-UP
  logic [17:0] plan [0:63];
  int          plan_length;

  task automatic plan_add(input logic [17:0] value, input int count);
    for (int i = 0; i < count; i++) begin
      plan[plan_length] = value;
      plan_length++;
    end
  endtask

  task automatic check_quiet_wake(input string where);
    plan_length = 0;
    plan_add(OFF_OUTPUTS, 2);                                                    // enable release
    plan_add(pack(1, 1, 3'b111, code_lines(0), 1, 0, 0), 10);                    // bias
    plan_add(pack(1, 1, 3'b110, code_lines(0), 1, 0, 0), 1);                     // stage 1 released
    plan_add(pack(1, 1, 3'b100, code_lines(0), 1, 0, 0), 1);                     // stage 2 released
    plan_add(pack(1, 1, 3'b000, code_lines(0), 1, 0, 0), 1);                     // stage 3 released
    plan_add(pack(1, 0, 3'b000, code_lines(0), 1, 0, 0), 1);                     // unmute
    plan_add(pack(1, 0, 3'b000, code_lines(0) | code_lines(6), 1, 0, 0), 1);     // acquire overlap
    plan_add(pack(1, 0, 3'b000, code_lines(6), 1, 0, 6), 4);                     // acquire discharge, long hold
    plan_add(pack(1, 0, 3'b000, code_lines(6), 0, 0, 6), 6);                     // wait, four quiet
    plan_add(pack(1, 0, 3'b000, code_lines(6), 0, 1, 6), 4);                     // ready
    for (int i = 0; i < plan_length; i++)
      if (wake_trace[i] !== plan[i]) begin
        fail($sformatf("%s: wake-up cycle %0d gave %b, expected %b", where, i, wake_trace[i],
                       plan[i]));
        break;
      end
  endtask

  // STIMULUS TASKS
  // Inputs move 200 ns after a rising edge and checks run 2 ns after it.
  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #200;
  endtask

  task automatic wake(input logic high, input logic low);
    en = 1'b0;
    edges(3);
    above_high = high;
    below_low  = low;
    en         = 1'b1;
    wake_index = 0;
  endtask

  task automatic expect_step(input logic [2:0] from, input logic [2:0] to, input int gap);
    int previous;
    previous = steps_done;
    wait (steps_done != previous);
    if (last_from != from || last_to != to)
      fail($sformatf("step went %0d to %0d, expected %0d to %0d", last_from, last_to, from, to));
    if (gap >= 0 && last_gap != gap)
      fail($sformatf("step %0d to %0d started %0d cycles after the hold, expected %0d", from, to,
                     last_gap, gap));
  endtask

  task automatic expect_no_step(input int count, input logic [2:0] code, input string where);
    int previous;
    previous = steps_done;
    edges(count);
    if (steps_done != previous || in_step) fail($sformatf("%s: a step was taken", where));
    if (gain_code != code) fail($sformatf("%s: code %0d, expected %0d", where, gain_code, code));
  endtask

  task automatic pulse_low(input int count);
    below_low = 1'b1;
    edges(count);
    below_low = 1'b0;
  endtask

  // DETECTOR AND COMPARATOR MODEL
  // The detector holds the output peak, input_peak at the gain of the lines,
  // and the comparators read it on the input grid. A discharge empties it, and
  // the comparator delay keeps both outputs through the discharge. above_high
  // then stays 1 us more and below_low is asserted for 2 us from its end.
  logic    detector_model = 1'b0;
  real     input_peak = 0.0;          // mV
  real     held = 0.0;                // mV
  real     output_peak;               // mV
  realtime discharge_end = 0;
  realtime since_discharge;

  always @(negedge discharge) discharge_end = $realtime;

  always @(posedge clk)
    if (detector_model) begin
      #200;
      since_discharge = $realtime - discharge_end;
      if (discharge) held = 0.0;
      else begin
        if (since_discharge >= 1000) begin
          output_peak = input_peak * 10.0 ** (gain_db(lines) / 20.0);
          if (output_peak > held) held = output_peak;
          above_high = held > 800.0;
        end
        below_low = since_discharge < 2000 || held < 200.0;
      end
    end

  // EN FALLING AT ANY CYCLE
  // The first trial runs to the end and records the trace that every later
  // trial must repeat up to the cycle at which en falls.
  logic [17:0] golden [0:79];

  task automatic drop_trial(input int drop_at, input int offset, input logic glitch,
                            input logic record);
    above_high = 1'b1;
    en         = 1'b1;
    wake_index = 0;
    for (int i = 0; i < drop_at; i++) begin
      edges(1);
      if (i == 30) above_high = 1'b0;
    end

    #(offset - 200);
    en = 1'b0;
    #1;
    expect_outputs(OFF_OUTPUTS, $sformatf("en fell after %0d cycles", drop_at));
    for (int i = 0; i < drop_at && i < 80; i++)
      if (record) golden[i] = wake_trace[i];
      else if (wake_trace[i] !== golden[i]) begin
        fail($sformatf("trial %0d: cycle %0d gave %b, expected %b", drop_at, i, wake_trace[i],
                       golden[i]));
        break;
      end

    if (glitch) begin
      #199;
      above_high = 1'b1;
      en         = 1'b1;
      wake_index = 0;
      for (int i = 0; i < 60; i++) begin
        edges(1);
        if (i == 30) above_high = 1'b0;
      end
      for (int i = 0; i < 60; i++)
        if (wake_trace[i] !== golden[i]) begin
          fail($sformatf("glitch after %0d cycles: cycle %0d gave %b, expected %b", drop_at, i,
                         wake_trace[i], golden[i]));
          break;
        end
      en = 1'b0;
    end

    @(posedge clk);
    #2;
    expect_outputs(OFF_OUTPUTS, $sformatf("edge after en fell at cycle %0d", drop_at));
    above_high = 1'b0;
    edges(2);
    expect_outputs(OFF_OUTPUTS, $sformatf("en low since cycle %0d", drop_at));
  endtask

  // STOPPED CLOCK
  task automatic stop_clock_trial(input logic level);
    int frozen;

    wake(1'b0, 1'b0);
    edges(40);
    if (!ready) fail("no ready before the clock stopped");

    if (level) @(posedge clk);
    else       @(negedge clk);
    clock_enable = 1'b0;
    #2;
    frozen = sample_count;

    #2300;
    en = 1'b0;
    #1;
    expect_outputs(OFF_OUTPUTS, $sformatf("en fell with the clock stopped at %b", level));
    #5000;
    expect_outputs(OFF_OUTPUTS, "clock stopped, en low");
    en = 1'b1;
    #5000;
    expect_outputs(OFF_OUTPUTS, "clock stopped, en high again");
    if (sample_count != frozen) fail("the clock did not stop");

    wake_index   = 0;
    clock_enable = 1'b1;
    edges(40);
    check_quiet_wake($sformatf("restart after the clock stopped at %b", level));
  endtask

  // SCENARIOS
  initial begin
    $timeformat(-6, 3, " us", 0);
    $display("ctrl_tb started");

    // RESET
    #100;
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    expect_outputs(OFF_OUTPUTS, "reset asserted, no clock edge yet");
    edges(3);
    expect_outputs(OFF_OUTPUTS, "reset held");

    // QUIET WAKE-UP FROM RESET
    rst_n      = 1'b1;
    wake_index = 0;
    edges(40);
    check_quiet_wake("release of rst_n");
    if (ready_gap != 6) fail($sformatf("ready rose %0d cycles after the hold, expected 6", ready_gap));

    // QUIET WAKE-UP FROM EN
    wake(1'b0, 1'b0);
    edges(40);
    check_quiet_wake("rise of en");

    // QUIET COUNT RESTARTS ON A COMPARATOR
    // One cycle of below_low reaches the second watched edge, so ready comes
    // four watched edges after it.
    wake(1'b0, 1'b0);
    expect_step(3'd0, 3'd6, -1);
    @(hold_ended);
    edges(1);
    pulse_low(1);
    edges(12);
    if (ready_gap != 8) fail($sformatf("ready rose %0d cycles after the hold, expected 8", ready_gap));

    // STEPS DOWN AFTER ACQUIRE
    wake(1'b1, 1'b0);
    expect_step(3'd0, 3'd6, -1);
    expect_step(3'd6, 3'd5, 3);
    expect_step(3'd5, 3'd4, 3);
    #199;
    above_high = 1'b0;
    @(hold_ended);
    edges(10);
    if (!ready) fail("no ready after the code settled at 4");
    if (ready_gap != 6) fail($sformatf("ready rose %0d cycles after the hold, expected 6", ready_gap));

    // PERSISTENCE OF BELOW_LOW
    pulse_low(15);
    expect_no_step(25, 3'd4, "15 cycles of below_low");
    pulse_low(10);
    edges(1);
    pulse_low(10);
    expect_no_step(25, 3'd4, "below_low broken after 10 cycles");
    begin
      int first;
      first = sample_count + 1;
      pulse_low(16);
      expect_step(3'd4, 3'd5, -1);
      if (step_start != first + 17)
        fail($sformatf("step began %0d samples after below_low, expected 17", step_start - first));
    end
    @(hold_ended);
    edges(4);
    pulse_low(16);
    expect_step(3'd5, 3'd6, -1);
    @(hold_ended);
    edges(4);

    // REQUESTS AT THE ENDS OF THE RANGE
    below_low = 1'b1;
    expect_no_step(40, 3'd6, "below_low at code 6");
    below_low = 1'b0;
    edges(5);
    begin
      int first;
      first      = sample_count + 1;
      above_high = 1'b1;
      expect_step(3'd6, 3'd5, -1);
      if (step_start != first + 2)
        fail($sformatf("step began %0d samples after above_high, expected 2", step_start - first));
    end
    for (int code = 5; code > 0; code--) expect_step(code, code - 1, 3);
    expect_no_step(40, 3'd0, "above_high at code 0");
    above_high = 1'b0;
    edges(5);
    below_low = 1'b1;
    for (int code = 0; code < 6; code++) expect_step(code, code + 1, -1);
    expect_no_step(40, 3'd6, "below_low held at code 6");
    below_low = 1'b0;
    edges(10);
    if (!ready) fail("ready fell during the range checks");

    // BOTH COMPARATORS
    // One sample with both asserted is ignored, and two in a row step down.
    above_high = 1'b1;
    below_low  = 1'b1;
    edges(1);
    above_high = 1'b0;
    below_low  = 1'b0;
    expect_no_step(20, 3'd6, "one cycle of both comparators");
    begin
      int first;
      first      = sample_count + 1;
      above_high = 1'b1;
      below_low  = 1'b1;
      edges(2);
      above_high = 1'b0;
      below_low  = 1'b0;
      expect_step(3'd6, 3'd5, -1);
      if (step_start != first + 3)
        fail($sformatf("step began %0d samples after both comparators, expected 3",
                       step_start - first));
    end

    // Samples taken during the discharge must not count towards the two.
    #199;
    above_high = 1'b1;
    below_low  = 1'b1;
    @(hold_ended);
    #199;
    edges(1);
    above_high = 1'b0;
    below_low  = 1'b0;
    expect_no_step(20, 3'd5, "both comparators through a discharge and one sample after");
    edges(10);

    // READY STAYS LOW AT THE ENDS OF THE RANGE
    wake(1'b0, 1'b1);
    edges(80);
    if (ready || gain_code != 3'd6) fail("persistent below_low at code 6 should hold ready low");
    below_low = 1'b0;
    edges(12);
    if (!ready) fail("no ready after below_low fell at code 6");

    wake(1'b1, 1'b0);
    wait (gain_code == 3'd6);
    wait (gain_code == 3'd0 && !in_step);
    edges(60);
    if (ready || gain_code != 3'd0) fail("persistent above_high at code 0 should hold ready low");
    above_high = 1'b0;
    edges(12);
    if (!ready) fail("no ready after above_high fell at code 0");

    // STALE COMPARATORS AFTER A DISCHARGE
    // The input gives 316 mV at code 3. After a 10 dB rise the loop must take
    // exactly one step, to 316 mV at code 2, within the 20 us attack limit.
    input_peak     = 10.0;
    detector_model = 1'b1;
    wake(1'b0, 1'b0);
    expect_step(3'd0, 3'd6, -1);
    expect_step(3'd6, 3'd5, -1);
    expect_step(3'd5, 3'd4, -1);
    expect_step(3'd4, 3'd3, -1);
    expect_no_step(40, 3'd3, "316 mV at code 3");
    if (!ready) fail("no ready at code 3");
    begin
      int previous;
      previous   = steps_done;
      input_peak = 31.623;
      edges(20);
      if (steps_done != previous + 1 || last_from != 3'd3 || last_to != 3'd2 || in_step)
        fail($sformatf("10 dB rise at code 3 gave %0d steps, the last %0d to %0d",
                       steps_done - previous, last_from, last_to));
    end
    expect_no_step(60, 3'd2, "316 mV at code 2");
    detector_model = 1'b0;
    above_high     = 1'b0;
    below_low      = 1'b0;

    // EN FALLING AT EVERY CYCLE
    en = 1'b0;
    edges(3);
    drop_trial(75, 300, 1'b0, 1'b1);
    for (int cycle = 0; cycle < 75; cycle++) begin
      drop_trial(cycle, 300, 1'b0, 1'b0);
      drop_trial(cycle, 999, 1'b0, 1'b0);
    end
    for (int cycle = 0; cycle < 75; cycle += 7) drop_trial(cycle, 300, 1'b1, 1'b0);

    // CLOCK STOPPED WITH EN LOW
    stop_clock_trial(1'b0);
    stop_clock_trial(1'b1);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("ctrl_tb finished");
    $finish;
  end

  initial begin
    #50ms;
    fail("timeout");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
