// Self-checking bench of sikomp_cal around a behavioural comparator.
`timescale 1ns / 1ps

module sikomp_cal_tb;

  localparam real PERIOD = 20.0;
  localparam int  CYCLE_LIMIT = 64;
  localparam int  TIMEOUT = 200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal = 1'b0;
  logic       dec = 1'b0;
  logic [5:0] trim;
  logic       half;
  logic       done;

  sikomp_cal dut (.clk, .rst_n, .cal, .dec, .trim, .half, .done);

  always #(PERIOD / 2) clk = ~clk;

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
  real offset_mv = 0.0;
  real step_mv = 1.2;
  real sigma_mv = 0.0;
  bit  marginal = 1'b0;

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

  // The latch decides at the rising edge with the code the DAC held through the cycle before, and the SR
  // latch shows it by 4 ns. We drive noise on dec until then so that an early sample reads garbage.
  // In marginal mode only the decisions taken 1, 5, 6 and 7 cycles after a code change are right, so a vote
  // window shifted by one cycle either way ends on the wrong majority.
  logic [6:0] code_held = '0;
  int         age = 0;
  int         decisions = 0;

  always @(posedge clk) begin
    automatic logic [6:0] code_now = {trim, half};
    automatic bit decision;

    if (code_now !== code_held) age = 1;
    else if (age < 100) age++;
    code_held = code_now;
    decision = trip_mv(offset_mv, step_mv, int'(trim), half) + sigma_mv * gauss() > 0.0;
    if (marginal && !(age == 1 || (age >= 5 && age <= 7))) decision = !decision;
    decisions++;
    #1 dec = uniform() > 0.5;
    #3 dec = decision;
  end

  // Invariants
  always @(posedge clk) if (rst_n) begin
    if (done !== half) begin
      failures++;
      $display("FAIL at %.1f ns: half %b with done %b", $realtime, half, done);
    end
  end

  // Request bookkeeping
  int edges = 0;
  int done_rises = 0;

  always @(posedge clk) edges++;
  always @(posedge done) done_rises++;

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
    check(trim === 6'b100000 && half === 1'b0 && done === 1'b0, "reset code during reset");
    repeat (3) @(posedge clk);
    #(phase * PERIOD) rst_n = 1'b1;
    start_edges = edges;
    wait_done(start_edges, cycles);
  endtask

  // The user holds cal high until done falls.
  task automatic cal_search(input real phase, output int cycles, output int fall_edges, input int hold = 0);
    int start_edges;
    @(posedge clk);
    #(phase * PERIOD) cal = 1'b1;
    start_edges = edges;
    while (done !== 1'b0 && edges < start_edges + TIMEOUT) @(posedge clk or negedge done);
    fall_edges = edges - start_edges;
    repeat (hold) @(posedge clk);
    #(0.3 * PERIOD) cal = 1'b0;
    wait_done(start_edges, cycles);
  endtask

  task automatic judge(input string what, input int cycles, input real noise_allowance);
    automatic int code = int'(trim);
    automatic int want = ideal_code(offset_mv, step_mv);
    automatic real residual = trip_mv(offset_mv, step_mv, code, half);
    check(cycles > 0, $sformatf("%s: no done", what));
    check(cycles <= CYCLE_LIMIT, $sformatf("%s: %0d cycles", what, cycles));
    check(half === 1'b1, $sformatf("%s: half not set", what));
    if (noise_allowance == 0.0)
      check(code == want, $sformatf("%s: offset %.3f mV gave code %0d, expected %0d", what, offset_mv, code, want));
    else if (want > 0 && want < 63)
      check(residual <= step_mv / 2 + noise_allowance && residual >= -step_mv / 2 - noise_allowance,
            $sformatf("%s: offset %.3f mV left %.3f mV at code %0d", what, offset_mv, residual, code));
  endtask

  initial begin
    int cycles, fall_edges, rises;
    int min_cycles, max_cycles;

    // Known answers of the model
    check(ideal_code(-10.3, 1.2) == 40, "model: -10.3 mV should trim to code 40");
    check(ideal_code(17.9, 1.2) == 16, "model: 17.9 mV should trim to code 16");
    check(trip_mv(-10.3, 1.2, 40, 1'b1) > 0.19 && trip_mv(-10.3, 1.2, 40, 1'b1) < 0.21, "model: residual at code 40");

    // Search after reset
    offset_mv = -10.3;
    reset_search(0.35, cycles);
    judge("reset", cycles, 0.0);
    $display("cycles_reset = %0d", cycles);

    // Noise-free sweep over the reach and beyond it
    for (int i = 0; i <= 110; i++) begin
      offset_mv = -40.0 + 0.73 * i;
      cal_search(0.4, cycles, fall_edges);
      judge("sweep", cycles, 0.0);
      check(fall_edges <= 3, $sformatf("sweep: done fell %0d edges after cal", fall_edges));
    end

    // Noise
    sigma_mv = 0.3 * step_mv;
    for (int i = 0; i < 40; i++) begin
      offset_mv = -35.0 + 1.77 * i;
      cal_search(0.6, cycles, fall_edges);
      judge("noise", cycles, 4.0 * sigma_mv);
    end
    sigma_mv = 0.0;

    // Vote window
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

    // Reset and cal edges over 20 clock phases
    offset_mv = 12.7;
    min_cycles = 1000;
    max_cycles = 0;
    for (int phase = 0; phase < 20; phase++) begin
      rises = done_rises;
      reset_search((phase + 0.5) / 20.0, cycles);
      judge($sformatf("reset phase %0d", phase), cycles, 0.0);
      check(cycles >= 54, $sformatf("reset phase %0d: only %0d cycles", phase, cycles));
      repeat (80) @(posedge clk);
      check(done_rises == rises + 1, $sformatf("reset phase %0d: %0d searches", phase, done_rises - rises));
      min_cycles = cycles < min_cycles ? cycles : min_cycles;
      max_cycles = cycles > max_cycles ? cycles : max_cycles;

      rises = done_rises;
      cal_search((phase + 0.5) / 20.0, cycles, fall_edges);
      judge($sformatf("cal phase %0d", phase), cycles, 0.0);
      check(cycles >= 54, $sformatf("cal phase %0d: only %0d cycles", phase, cycles));
      check(fall_edges <= 3, $sformatf("cal phase %0d: done fell %0d edges after cal", phase, fall_edges));
      repeat (80) @(posedge clk);
      check(done_rises == rises + 1, $sformatf("cal phase %0d: %0d searches", phase, done_rises - rises));
      min_cycles = cycles < min_cycles ? cycles : min_cycles;
      max_cycles = cycles > max_cycles ? cycles : max_cycles;
    end
    check(max_cycles - min_cycles <= 1, "phase sweep: cycle count spread");
    $display("phase_cycles_min = %0d", min_cycles);
    $display("phase_cycles_max = %0d", max_cycles);

    $display("checks = %0d", checks);
    $display("decisions = %0d", decisions);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
