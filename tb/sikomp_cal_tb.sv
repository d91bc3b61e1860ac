// Self-checking bench of sikomp_cal around a behavioural comparator.
`timescale 1ns / 1ps

module sikomp_cal_tb;

  localparam real PERIOD = 20.0;
  localparam int  CYCLE_LIMIT = 64;
  localparam int  SEARCH_CYCLES = 57;
  localparam int  WAKE_EDGES = 128;
  localparam int  RESTART_EDGES = WAKE_EDGES + SEARCH_CYCLES - 3;
  // An EN pulse with clk stopped reaches the search through its synchronizer only once the clock runs,
  // two edges later than one with clk running.
  localparam int  STOPPED_WAKE_EDGES = WAKE_EDGES + 2;
  localparam int  TIMEOUT = 300;

  logic       clk = 1'b0;
  bit         clock_on = 1'b1;
  logic       rst_n = 1'b0;
  logic       cal = 1'b0;
  logic       dec;
  logic       mode = 1'b0;
  logic       en = 1'b1;
  logic [1:0] hyst = 2'd3;
  logic [5:0] trim;
  logic       half;
  logic       done;
  logic [2:0] group;

  sikomp_cal dut (.clk, .rst_n, .cal, .dec, .mode, .en, .hyst, .trim, .half, .done, .group);

  // A stopped clock rests low, and it starts again on the 10 ns grid.
  always #(PERIOD / 2) clk = clock_on ? ~clk : 1'b0;

  task automatic stop_clock();
    @(negedge clk);
    clock_on = 1'b0;
  endtask

  task automatic start_clock();
    clock_on = 1'b1;
  endtask

  int failures = 0;
  int checks = 0;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL at %.1f ns: %s", $realtime, what);
    end
  endtask

  // Comparator model
  // The continuous path has its own offset (ct_shift_mv more than the latch path), so a search in the
  // wrong mode ends on another code.
  real offset_mv = 0.0;
  real ct_shift_mv = 2.9;
  real step_mv = 1.2;
  real sigma_mv = 0.0;
  bit  marginal = 1'b0;
  bit  ct_marginal = 1'b0;
  bit  ct_settle_wrong = 1'b1;
  real ct_delay_ns = 60.0;

  int unsigned prng = 32'h2545_f491;

  function automatic real uniform();
    prng ^= prng << 13;
    prng ^= prng >> 17;
    prng ^= prng << 5;
    return real'(int'(prng >> 8)) / 16777216.0;
  endfunction

  function automatic real gauss();
    real sum = 0.0;
    for (int i = 0; i < 12; i++) sum += uniform();
    return sum - 6.0;
  endfunction

  function automatic real trip_mv(input real offset, input real step, input int code, input bit half_on);
    return offset + step * (real'(code) - 31.5) + step * (real'(half_on) - 0.5) / 2.0;
  endfunction

  function automatic int ideal_code(input real offset, input real step);
    int best = 0;
    for (int code = 0; code < 64; code++)
      if (trip_mv(offset, step, code, 1'b0) < 0.0) best = code;
    return best;
  endfunction

  function automatic real offset_of(input logic continuous);
    return continuous === 1'b1 ? offset_mv + ct_shift_mv : offset_mv;
  endfunction

  function automatic logic [2:0] decode(input logic [1:0] level);
    return {level == 2'd3, level[1], level != 2'd0};
  endfunction

  // Bias
  // After EN rises the model decides wrongly for 2.5 us, longer than nbias takes at slow_hot, so a vote
  // taken before the wake-up wait ends shows as a wrong code.
  localparam real BIAS_SETTLE_NS = 2500.0;
  real en_rose_at = -1.0e9;

  always @(posedge en) en_rose_at = $realtime;

  function automatic bit bias_ok();
    return en === 1'b1 && $realtime - en_rose_at >= BIAS_SETTLE_NS;
  endfunction

  // Latch path
  // The latch decides at the rising edge with the code the DAC held through the cycle before, and the SR
  // latch shows it by 4 ns. We drive noise on its output until then so that an early sample reads garbage.
  // In marginal mode only the decisions taken 1, 5, 6 and 7 cycles after a code change are right, so a vote
  // window shifted by one cycle either way ends on the wrong majority.
  logic       latch_q = 1'b0;
  logic [6:0] code_held = '0;
  int         age = 0;
  int         decisions = 0;

  always @(posedge clk) begin
    automatic logic [6:0] code_now = {trim, half};
    automatic real trip = trip_mv(offset_mv, step_mv, int'(trim), half);
    automatic bit decision;

    if (code_now !== code_held) age = 1;
    else if (age < 100) age++;
    code_held = code_now;
    decision = trip + sigma_mv * gauss() > 0.0;
    if (marginal && !(age == 1 || (age >= 5 && age <= 7))) decision = !decision;
    if (!bias_ok()) decision = !(trip > 0.0);
    decisions++;
    #1 latch_q = uniform() > 0.5;
    #3 latch_q = decision;
  end

  // Continuous path
  // The CT amp follows a code change ct_delay_ns later and shows the wrong side until then. Its output is
  // re-evaluated with fresh noise every 0.5 to 3.5 ns, so its edges fall at random clock phases. In marginal
  // mode it is right only from 90 to 110 ns and from 130 to 150 ns after a code change, so a vote window
  // shifted by one cycle either way ends on the wrong majority. An enabled group moves its units to the side
  // that ct is on, which shifts the trip point by half a step per unit, so a search with a group on ends on
  // another code.
  logic       ct = 1'b0;
  logic [6:0] code_before = '0;
  logic [6:0] code_after = '0;
  real        code_changed_at = 0.0;

  always @(trim or half) begin
    if ($realtime != code_changed_at) code_before = code_after;
    code_after = {trim, half};
    code_changed_at = $realtime;
  end

  function automatic real hysteresis_mv();
    automatic int units = 4 * int'(group[0] === 1'b1) + 4 * int'(group[1] === 1'b1) + 8 * int'(group[2] === 1'b1);
    return (ct ? 1.0 : -1.0) * step_mv * real'(units) / 2.0;
  endfunction

  function automatic bit ct_decision();
    automatic real since = $realtime - code_changed_at;
    automatic logic [6:0] seen = since >= ct_delay_ns ? code_after : code_before;
    automatic real shift = offset_of(1'b1) + hysteresis_mv();
    automatic bit right = trip_mv(shift, step_mv, int'(code_after[6:1]), code_after[0]) > 0.0;
    if (ct_marginal) return ((since >= 90.0 && since < 110.0) || (since >= 130.0 && since < 150.0)) ? right : !right;
    if (!bias_ok() || (ct_settle_wrong && since < ct_delay_ns)) return !right;
    return trip_mv(shift, step_mv, int'(seen[6:1]), seen[0]) + sigma_mv * gauss() > 0.0;
  endfunction

  always begin
    #(0.5 + 3.0 * uniform());
    ct = ct_decision();
  end

  // Output select, with OUT held low in power-down
  assign dec = en & (mode ? ct : latch_q);

  // Invariants
  // Checked just after any change of the outputs or of the pins that mask them, clk running or not.
  int invariant_failures = 0;

  task automatic invariant(input bit good, input string what);
    if (!good) begin
      invariant_failures++;
      failures++;
      if (invariant_failures <= 20) $display("FAIL at %.1f ns: %s", $realtime, what);
    end
  endtask

  always @(done or group or half or en or mode or hyst) begin
    #0.01;
    if (rst_n === 1'b1) begin
      invariant(done !== 1'b1 || half === 1'b1, $sformatf("done %b with half %b", done, half));
      invariant(en === 1'b1 || done === 1'b0, "done high with en low");
      invariant(group === 3'b000 || (done === 1'b1 && mode === 1'b1 && en === 1'b1),
                $sformatf("group %b with done %b, mode %b, en %b", group, done, mode, en));
      invariant(!(done === 1'b1 && mode === 1'b1) || group === decode(hyst),
                $sformatf("group %b with hyst %0d after done", group, hyst));
    end
  end

  // Request bookkeeping
  int edges = 0;
  int done_rises = 0;
  int max_cycles [2] = '{0, 0};

  always @(posedge clk) edges++;
  always @(posedge done) done_rises++;

  task automatic at_phase(input real phase);
    @(posedge clk);
    #(phase * PERIOD);
  endtask

  task automatic wait_done(input int start_edges, output int cycles);
    int limit = edges + TIMEOUT;
    while (done !== 1'b1 && edges < limit) @(posedge clk or posedge done);
    cycles = (done === 1'b1) ? edges - start_edges : -1;
    #1;
  endtask

  task automatic reset_search(input real phase, output int cycles);
    int start_edges;
    @(posedge clk);
    #1 rst_n = 1'b0;
    #0.1;
    check(trim === 6'b100000 && half === 1'b0 && done === 1'b0 && group === 3'b000, "reset code during reset");
    repeat (3) @(posedge clk);
    #(phase * PERIOD) rst_n = 1'b1;
    start_edges = edges;
    wait_done(start_edges, cycles);
  endtask

  // The user holds cal high until done falls, and for three edges at least, because a mode change may
  // have cleared done already.
  task automatic cal_search(input real phase, output int cycles, output int fall_edges, input int hold = 0);
    int start_edges;
    at_phase(phase);
    cal = 1'b1;
    start_edges = edges;
    while (done !== 1'b0 && edges < start_edges + TIMEOUT) @(posedge clk or negedge done);
    fall_edges = edges - start_edges;
    while (edges < start_edges + 3) @(posedge clk);
    repeat (hold) @(posedge clk);
    #(0.3 * PERIOD) cal = 1'b0;
    wait_done(start_edges, cycles);
  endtask

  // A request for a run that is interrupted: cal high for five edges.
  task automatic cal_pulse(input real phase);
    at_phase(phase);
    cal = 1'b1;
    repeat (5) @(posedge clk);
    #(0.3 * PERIOD) cal = 1'b0;
  endtask

  task automatic judge_code(input string what, input real noise_allowance);
    automatic int code = int'(trim);
    automatic real offset = offset_of(mode);
    automatic int want = ideal_code(offset, step_mv);
    automatic real residual = trip_mv(offset, step_mv, code, half);
    check(done === 1'b1, $sformatf("%s: no done", what));
    check(half === 1'b1, $sformatf("%s: half not set", what));
    if (noise_allowance == 0.0)
      check(code == want, $sformatf("%s: offset %.3f mV gave code %0d, expected %0d", what, offset, code, want));
    else if (want > 0 && want < 63)
      check(residual <= step_mv / 2 + noise_allowance && residual >= -step_mv / 2 - noise_allowance,
            $sformatf("%s: offset %.3f mV left %.3f mV at code %0d", what, offset, residual, code));
  endtask

  task automatic judge(input string what, input int cycles, input real noise_allowance);
    check(cycles > 0, $sformatf("%s: no done", what));
    check(cycles <= CYCLE_LIMIT, $sformatf("%s: %0d cycles", what, cycles));
    if (mode === 1'b0 || mode === 1'b1)
      max_cycles[mode] = cycles > max_cycles[mode] ? cycles : max_cycles[mode];
    judge_code(what, noise_allowance);
  endtask

  // Searches over the offset range, with and without noise
  task automatic offset_sweeps(input string label);
    int cycles, fall_edges;
    for (int i = 0; i <= 110; i++) begin
      offset_mv = -40.0 + 0.73 * i;
      cal_search(0.4, cycles, fall_edges);
      judge({label, " sweep"}, cycles, 0.0);
      check(fall_edges <= 3, $sformatf("%s sweep: done fell %0d edges after cal", label, fall_edges));
    end

    sigma_mv = 0.3 * step_mv;
    for (int i = 0; i < 40; i++) begin
      offset_mv = -35.0 + 1.77 * i;
      cal_search(0.6, cycles, fall_edges);
      judge({label, " noise"}, cycles, 4.0 * sigma_mv);
    end
    sigma_mv = 0.0;
  endtask

  // Reset and cal edges over 20 clock phases
  task automatic phase_sweep(input string label, output int min_cycles, output int max_cycles);
    int cycles, fall_edges, rises;
    min_cycles = 1000;
    max_cycles = 0;
    for (int phase = 0; phase < 20; phase++) begin
      rises = done_rises;
      reset_search((phase + 0.5) / 20.0, cycles);
      judge($sformatf("%s reset phase %0d", label, phase), cycles, 0.0);
      check(cycles >= 54, $sformatf("%s reset phase %0d: only %0d cycles", label, phase, cycles));
      repeat (80) @(posedge clk);
      check(done_rises == rises + 1, $sformatf("%s reset phase %0d: %0d searches", label, phase, done_rises - rises));
      min_cycles = cycles < min_cycles ? cycles : min_cycles;
      max_cycles = cycles > max_cycles ? cycles : max_cycles;

      rises = done_rises;
      cal_search((phase + 0.5) / 20.0, cycles, fall_edges);
      judge($sformatf("%s cal phase %0d", label, phase), cycles, 0.0);
      check(cycles >= 54, $sformatf("%s cal phase %0d: only %0d cycles", label, phase, cycles));
      check(fall_edges <= 3, $sformatf("%s cal phase %0d: done fell %0d edges after cal", label, phase, fall_edges));
      repeat (80) @(posedge clk);
      check(done_rises == rises + 1, $sformatf("%s cal phase %0d: %0d searches", label, phase, done_rises - rises));
      min_cycles = cycles < min_cycles ? cycles : min_cycles;
      max_cycles = cycles > max_cycles ? cycles : max_cycles;
    end
    check(max_cycles - min_cycles <= 1, $sformatf("%s phase sweep: cycle count spread", label));
  endtask

  initial begin
    int cycles, fall_edges, rises, start_edges;
    int min_cycles, max_cycles_sweep;
    int wake_edges, restart_edges;
    logic [6:0] kept;

    wake_edges = -1;
    restart_edges = -1;

    // Known answers of the model
    check(ideal_code(-10.3, 1.2) == 40, "model: -10.3 mV should trim to code 40");
    check(ideal_code(17.9, 1.2) == 16, "model: 17.9 mV should trim to code 16");
    check(trip_mv(-10.3, 1.2, 40, 1'b1) > 0.19 && trip_mv(-10.3, 1.2, 40, 1'b1) < 0.21, "model: residual at code 40");
    check(decode(2'd0) == 3'b000 && decode(2'd1) == 3'b001 && decode(2'd2) == 3'b011 && decode(2'd3) == 3'b111,
          "model: group decode");

    // Clocked mode, with HYST at 3 throughout so that any group enable shows
    offset_mv = -10.3;
    reset_search(0.35, cycles);
    judge("reset", cycles, 0.0);
    $display("cycles_reset = %0d", cycles);

    offset_sweeps("clocked");

    marginal = 1'b1;
    for (int i = 0; i < 12; i++) begin
      offset_mv = -30.0 + 5.3 * i;
      cal_search(0.5, cycles, fall_edges);
      judge("vote window", cycles, 0.0);
    end
    marginal = 1'b0;

    // Handshake and a second calibration with a new offset
    offset_mv = 5.1;
    cal_search(0.2, cycles, fall_edges);
    judge("first calibration", cycles, 0.0);
    offset_mv = -22.4;
    rises = done_rises;
    cal_search(0.8, cycles, fall_edges);
    check(fall_edges <= 3, $sformatf("handshake: done fell %0d edges after cal", fall_edges));
    judge("second calibration", cycles, 0.0);
    repeat (80) @(posedge clk);
    check(done_rises == rises + 1, $sformatf("handshake: done rose %0d times", done_rises - rises));
    check(int'(trim) == ideal_code(-22.4, step_mv), "handshake: code moved after done");
    $display("cycles_cal = %0d", cycles);
    $display("done_fall_edges = %0d", fall_edges);

    // A request held high for 30 cycles starts one search only
    offset_mv = 9.6;
    rises = done_rises;
    cal_search(0.5, cycles, fall_edges, 30);
    judge("long request", cycles, 0.0);
    repeat (80) @(posedge clk);
    check(done_rises == rises + 1, $sformatf("long request: done rose %0d times", done_rises - rises));

    offset_mv = 12.7;
    phase_sweep("clocked", min_cycles, max_cycles_sweep);
    $display("phase_cycles_min = %0d", min_cycles);
    $display("phase_cycles_max = %0d", max_cycles_sweep);

    // Continuous mode, from reset, with the CT amp's 60 ns delay
    mode = 1'b1;
    hyst = 2'd0;
    offset_mv = -10.3;
    reset_search(0.35, cycles);
    judge("continuous reset", cycles, 0.0);
    $display("cycles_continuous_reset = %0d", cycles);

    offset_sweeps("continuous");

    ct_marginal = 1'b1;
    for (int i = 0; i < 12; i++) begin
      offset_mv = -30.0 + 5.3 * i;
      cal_search(0.5, cycles, fall_edges);
      judge("continuous vote window", cycles, 0.0);
    end
    ct_marginal = 1'b0;

    // A fast CT amp that holds its old side until it follows
    ct_delay_ns = 15.0;
    ct_settle_wrong = 1'b0;
    for (int i = 0; i < 12; i++) begin
      offset_mv = -28.0 + 5.1 * i;
      cal_search(0.3, cycles, fall_edges);
      judge("continuous fast", cycles, 0.0);
    end
    ct_delay_ns = 60.0;
    ct_settle_wrong = 1'b1;

    offset_mv = -6.1;
    phase_sweep("continuous", min_cycles, max_cycles_sweep);
    $display("continuous_phase_cycles_min = %0d", min_cycles);
    $display("continuous_phase_cycles_max = %0d", max_cycles_sweep);

    // HYST after done, over 20 phases and with clk stopped
    offset_mv = 3.3;
    cal_search(0.5, cycles, fall_edges);
    judge("hysteresis search", cycles, 0.0);
    for (int phase = 0; phase < 20; phase++) begin
      at_phase((phase + 0.5) / 20.0);
      hyst = 2'(int'(hyst) + 1 + phase % 3);
      #0.1;
      check(done === 1'b1 && group === decode(hyst), $sformatf("hyst phase %0d: group %b for hyst %0d", phase, group, hyst));
    end
    stop_clock();
    for (int level = 0; level < 4; level++) begin
      #37 hyst = 2'(level ^ 2);
      #0.1;
      check(done === 1'b1 && group === decode(hyst), $sformatf("hyst with clk stopped: group %b for hyst %0d", group, hyst));
    end
    #50 start_clock();

    // MODE changed after done, over 20 phases, both ways
    for (int phase = 0; phase < 20; phase++) begin
      mode = 1'(phase % 2);
      hyst = 2'(1 + phase % 3);
      offset_mv = -15.0 + 1.6 * phase;
      cal_search(0.5, cycles, fall_edges);
      judge($sformatf("mode phase %0d search", phase), cycles, 0.0);
      check(group === (mode ? decode(hyst) : 3'b000), $sformatf("mode phase %0d: group %b after done", phase, group));
      rises = done_rises;
      at_phase((phase + 0.5) / 20.0);
      mode = !mode;
      #0.1;
      check(done === 1'b0 && group === 3'b000, $sformatf("mode phase %0d: done %b group %b after the change", phase, done, group));
      repeat (3 + phase % 4) @(posedge clk);
      #((19 - phase + 0.5) / 20.0 * PERIOD) mode = !mode;
      #0.1;
      check(done === 1'b0 && group === 3'b000, $sformatf("mode phase %0d: done %b group %b after the way back", phase, done, group));
      repeat (200) @(posedge clk);
      check(done_rises == rises && done === 1'b0, $sformatf("mode phase %0d: done rose without cal", phase));
    end

    // MODE changed with clk stopped: done and group fall at once, and come back with MODE until an edge
    // has cleared them
    for (int trial = 0; trial < 4; trial++) begin
      mode = 1'b1;
      hyst = 2'(1 + trial % 3);
      offset_mv = 7.7 - 3.0 * trial;
      cal_search(0.5, cycles, fall_edges);
      judge("mode with clk stopped search", cycles, 0.0);
      repeat (trial) @(posedge clk);
      stop_clock();
      #(13 + 7 * trial) mode = 1'b0;
      #0.1;
      check(done === 1'b0 && group === 3'b000, "mode with clk stopped: done or group still up");
      #50 mode = 1'b1;
      #0.1;
      check(done === 1'b1 && group === decode(hyst), "mode with clk stopped: code not shown again");
      #50 mode = 1'b0;
      #0.1;
      check(done === 1'b0 && group === 3'b000, "mode with clk stopped: done or group up again");
      #(50 + 3 * trial) start_clock();
      repeat (4) @(posedge clk);
      #(0.3 * PERIOD) mode = 1'b1;
      #0.1;
      check(done === 1'b0 && group === 3'b000, "mode with clk stopped: done not cleared by the edges");
      repeat (100) @(posedge clk);
      check(done === 1'b0, "mode with clk stopped: done rose without cal");
    end

    // MODE changed in mid-search restarts the search in the new mode, over 20 phases, both ways
    for (int phase = 0; phase < 20; phase++) begin
      mode = 1'(phase % 2);
      hyst = 2'd3;
      offset_mv = 14.0 - 1.3 * phase;
      cal_pulse(0.5);
      repeat (15 + phase) @(posedge clk);
      rises = done_rises;
      at_phase((phase + 0.5) / 20.0);
      mode = !mode;
      start_edges = edges;
      wait_done(start_edges, cycles);
      check(cycles == SEARCH_CYCLES, $sformatf("mode mid-search phase %0d: done %0d edges after the change", phase, cycles));
      judge_code($sformatf("mode mid-search phase %0d", phase), 0.0);
      repeat (80) @(posedge clk);
      check(done_rises == rises + 1, $sformatf("mode mid-search phase %0d: done rose %0d times", phase, done_rises - rises));
    end

    // EN low after done keeps the code, which shows again 128 edges after EN rises, over 20 phases
    for (int phase = 0; phase < 20; phase++) begin
      mode = 1'(phase % 2);
      hyst = 2'(1 + phase % 3);
      offset_mv = -19.0 + 1.9 * phase;
      cal_search(0.5, cycles, fall_edges);
      judge($sformatf("wake phase %0d search", phase), cycles, 0.0);
      kept = {trim, half};
      rises = done_rises;
      at_phase((phase + 0.5) / 20.0);
      en = 1'b0;
      #0.1;
      check(done === 1'b0 && group === 3'b000, $sformatf("wake phase %0d: done %b group %b with en low", phase, done, group));
      repeat (3 + phase) @(posedge clk);
      check({trim, half} === kept, $sformatf("wake phase %0d: code lost in power-down", phase));
      #((19 - phase + 0.5) / 20.0 * PERIOD) en = 1'b1;
      start_edges = edges;
      wait_done(start_edges, cycles);
      check(cycles == WAKE_EDGES, $sformatf("wake phase %0d: done %0d edges after en rose", phase, cycles));
      check({trim, half} === kept, $sformatf("wake phase %0d: code changed", phase));
      check(done_rises == rises + 1, $sformatf("wake phase %0d: done rose %0d times", phase, done_rises - rises));
      wake_edges = cycles;
    end

    // Short EN pulses: the search learns of one that spans fewer than two rising edges up to two edges late
    for (int phase = 0; phase < 20; phase++) begin
      int low_edges;
      mode = 1'(phase % 2);
      hyst = 2'd3;
      offset_mv = -8.0 + 0.9 * phase;
      cal_search(0.5, cycles, fall_edges);
      judge($sformatf("short pulse %0d search", phase), cycles, 0.0);
      kept = {trim, half};
      at_phase((phase + 0.5) / 20.0);
      en = 1'b0;
      low_edges = edges;
      #(2.0 + 2.3 * phase) en = 1'b1;
      low_edges = edges - low_edges;
      start_edges = edges;
      wait_done(start_edges, cycles);
      check(cycles == WAKE_EDGES + (low_edges < 2 ? 2 - low_edges : 0),
            $sformatf("short pulse %0d: done %0d edges after en rose, %0d edges low", phase, cycles, low_edges));
      check({trim, half} === kept, $sformatf("short pulse %0d: code changed", phase));
    end

    // EN low in mid-search drops the search, which starts again 128 edges after EN rises, over 20 phases
    for (int phase = 0; phase < 20; phase++) begin
      mode = 1'(phase % 2);
      hyst = 2'd2;
      offset_mv = 17.0 - 1.7 * phase;
      cal_pulse(0.5);
      repeat (8 + 2 * phase) @(posedge clk);
      rises = done_rises;
      at_phase((phase + 0.5) / 20.0);
      en = 1'b0;
      repeat (4 + phase % 5) @(posedge clk);
      #((phase * 7 % 20 + 0.5) / 20.0 * PERIOD) en = 1'b1;
      start_edges = edges;
      wait_done(start_edges, cycles);
      check(cycles == RESTART_EDGES, $sformatf("restart phase %0d: done %0d edges after en rose", phase, cycles));
      judge_code($sformatf("restart phase %0d", phase), 0.0);
      repeat (80) @(posedge clk);
      check(done_rises == rises + 1, $sformatf("restart phase %0d: done rose %0d times", phase, done_rises - rises));
      restart_edges = cycles;
    end

    // EN pulsed low with clk stopped, after done and in mid-search: the wait counts from the clock's start
    mode = 1'b1;
    hyst = 2'd3;
    offset_mv = 2.2;
    cal_search(0.5, cycles, fall_edges);
    judge("en with clk stopped search", cycles, 0.0);
    kept = {trim, half};
    stop_clock();
    #23 en = 1'b0;
    #0.1;
    check(done === 1'b0 && group === 3'b000, "en with clk stopped: done or group still up");
    #100 en = 1'b1;
    #0.1;
    check(done === 1'b0 && group === 3'b000, "en with clk stopped: done back before the wake-up wait");
    #200 start_clock();
    start_edges = edges;
    wait_done(start_edges, cycles);
    check(cycles == STOPPED_WAKE_EDGES, $sformatf("en with clk stopped: done %0d edges after the clock started", cycles));
    check({trim, half} === kept, "en with clk stopped: code changed");

    mode = 1'b0;
    offset_mv = -4.4;
    cal_pulse(0.5);
    repeat (20) @(posedge clk);
    stop_clock();
    #31 en = 1'b0;
    #100 en = 1'b1;
    #100 start_clock();
    start_edges = edges;
    wait_done(start_edges, cycles);
    check(cycles == STOPPED_WAKE_EDGES + SEARCH_CYCLES - 3,
          $sformatf("en with clk stopped mid-search: done %0d edges after the clock started", cycles));
    judge_code("en with clk stopped mid-search", 0.0);

    // Reset released with EN low waits for EN and the wake-up wait, in both modes
    for (int trial = 0; trial < 4; trial++) begin
      mode = 1'(trial % 2);
      offset_mv = -9.0 + 5.5 * trial;
      en = 1'b0;
      rises = done_rises;
      @(posedge clk);
      #1 rst_n = 1'b0;
      repeat (3) @(posedge clk);
      #((trial * 5 + 0.5) / 20.0 * PERIOD) rst_n = 1'b1;
      repeat (250) @(posedge clk);
      check(done_rises == rises && trim === 6'b100000 && half === 1'b0,
            $sformatf("reset with en low %0d: search ran without en", trial));
      #((trial * 3 + 1.5) / 20.0 * PERIOD) en = 1'b1;
      start_edges = edges;
      wait_done(start_edges, cycles);
      check(cycles == RESTART_EDGES, $sformatf("reset with en low %0d: done %0d edges after en rose", trial, cycles));
      judge_code($sformatf("reset with en low %0d", trial), 0.0);
    end

    // cal while EN is low and during the wake-up wait runs one search after the wait
    mode = 1'b0;
    offset_mv = 11.1;
    cal_search(0.5, cycles, fall_edges);
    judge("cal in power-down first search", cycles, 0.0);
    offset_mv = -13.3;
    rises = done_rises;
    at_phase(0.45);
    en = 1'b0;
    cal_pulse(0.25);
    repeat (10) @(posedge clk);
    #(0.65 * PERIOD) en = 1'b1;
    start_edges = edges;
    wait_done(start_edges, cycles);
    check(cycles == RESTART_EDGES, $sformatf("cal in power-down: done %0d edges after en rose", cycles));
    judge_code("cal in power-down", 0.0);
    repeat (80) @(posedge clk);
    check(done_rises == rises + 1, $sformatf("cal in power-down: done rose %0d times", done_rises - rises));

    offset_mv = 6.6;
    rises = done_rises;
    at_phase(0.15);
    en = 1'b0;
    repeat (5) @(posedge clk);
    #(0.85 * PERIOD) en = 1'b1;
    start_edges = edges;
    repeat (40) @(posedge clk);
    cal_pulse(0.55);
    wait_done(start_edges, cycles);
    check(cycles == RESTART_EDGES, $sformatf("cal in the wake-up wait: done %0d edges after en rose", cycles));
    judge_code("cal in the wake-up wait", 0.0);
    repeat (80) @(posedge clk);
    check(done_rises == rises + 1, $sformatf("cal in the wake-up wait: done rose %0d times", done_rises - rises));

    // MODE changed while EN is low: the kept code belongs to the other mode and never shows
    mode = 1'b1;
    hyst = 2'd1;
    offset_mv = -1.9;
    cal_search(0.5, cycles, fall_edges);
    judge("mode in power-down search", cycles, 0.0);
    rises = done_rises;
    at_phase(0.7);
    en = 1'b0;
    repeat (6) @(posedge clk);
    #(0.2 * PERIOD) mode = 1'b0;
    repeat (6) @(posedge clk);
    #(0.9 * PERIOD) en = 1'b1;
    repeat (300) @(posedge clk);
    check(done_rises == rises && done === 1'b0, "mode in power-down: done rose without cal");
    cal_search(0.5, cycles, fall_edges);
    judge("mode in power-down new search", cycles, 0.0);

    $display("cycles_clocked = %0d", max_cycles[0]);
    $display("cycles_continuous = %0d", max_cycles[1]);
    $display("wake_edges = %0d", wake_edges);
    $display("restart_edges = %0d", restart_edges);
    $display("invariant_failures = %0d", invariant_failures);
    $display("checks = %0d", checks);
    $display("decisions = %0d", decisions);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
