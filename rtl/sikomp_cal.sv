// Offset calibration of the Sikomp comparator.
// After reset release and on every rising edge of cal, we search the trim code MSB first. Each trial bit is
// set and, once the comparator has settled, kept or cleared by a vote of seven latch decisions in clocked
// mode or three synchronized samples of the CT amp in continuous mode, nine cycles a bit in both. At the end
// half is flipped to 1, which turns the truncating search into rounding, and done rises with the final code.
// EN low drops a running search and keeps a finished code, and 128 cycles after EN rises the logic shows
// the code again or runs the dropped search, while a change of MODE clears done and the hysteresis groups.

module sikomp_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal,
  input  logic       dec,
  input  logic       mode,
  input  logic       en,
  input  logic [1:0] hyst,
  output logic [5:0] trim,
  output logic       half,
  output logic       done,
  output logic [2:0] group
);

  localparam logic [5:0] RESET_CODE = 6'b100000;
  localparam int VOTES = 7;
  localparam int WAKE_CYCLES = 128;

  // Reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Power-down
  // EN low sets sleep at once, so done and group fall even while clk is stopped, and sleep stays set until
  // its synchronizer has shown it to the search. An EN pulse with clk stopped therefore still restarts the
  // wake-up wait once the clock runs. Reset clears it through reset_sync[0], because reset_n is an
  // asynchronous reset everywhere else.
  logic       sleep;
  logic [1:0] sleep_sync;
  logic       asleep;

  always_ff @(posedge clk or negedge en)
    if (!en)                                  sleep <= 1'b1;
    else if (!reset_sync[0] || sleep_sync[1]) sleep <= 1'b0;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) sleep_sync <= 2'b00;
    else          sleep_sync <= {sleep_sync[0], sleep};

  assign asleep = sleep_sync[1];

  // Mode
  logic [1:0] mode_sync;
  logic       mode_s;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) mode_sync <= 2'b00;
    else        mode_sync <= {mode_sync[0], mode};

  assign mode_s = mode_sync[1];

  // Calibration request
  logic [2:0] cal_sync;
  logic       request;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cal_sync <= 3'b000;
    else          cal_sync <= {cal_sync[1:0], cal};

  assign request = cal_sync[1] & ~cal_sync[2];

  // Continuous decisions
  // In continuous mode dec is the CT amp's output and has no timing to clk. It passes two flops, and the
  // second one (votes[0]) is already the newest vote.
  logic       dec_meta;
  logic [2:0] votes;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      dec_meta <= 1'b0;
      votes    <= 3'b000;
    end else begin
      dec_meta <= dec;
      votes    <= {votes[1:0], dec_meta};
    end

  // Wake-up wait
  // asleep falls on the third edge after EN rises and the search acts on the edge after the count ends, so
  // the count stops four short of the 128 edges. Reset leaves it ended.
  logic [6:0] wake;
  logic       awake;

  assign awake = wake == 7'(WAKE_CYCLES - 4);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)    wake <= 7'(WAKE_CYCLES - 4);
    else if (asleep) wake <= 7'd0;
    else if (!awake) wake <= wake + 7'd1;

  // Search
  // The trial code goes out at cycle 0. In clocked mode dec registered at cycle n is the decision taken at
  // cycle n - 1, so cycles 1 to 7 collect the decisions taken one to seven cycles after the code change. In
  // continuous mode the vote register holds at cycle 8 the samples taken five, six and seven cycles after
  // it, so the first one comes 100 ns after the code, against the CT amp's 60 ns at 1 mV. Cycle 8 applies
  // the vote in both modes.
  logic       pending;
  logic       busy;
  logic       finished;
  logic       search_mode;
  logic       done_held;
  logic [5:0] trial;
  logic [3:0] cycle;
  logic [2:0] ones;
  logic       clocked_keep;
  logic       continuous_keep;
  logic       keep;

  assign clocked_keep = ones < 3'(VOTES / 2 + 1);
  assign continuous_keep = !(votes[0] & votes[1] | votes[0] & votes[2] | votes[1] & votes[2]);
  assign keep = search_mode ? continuous_keep : clocked_keep;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pending     <= 1'b1;
      busy        <= 1'b0;
      finished    <= 1'b0;
      search_mode <= 1'b0;
      done_held   <= 1'b0;
      trial       <= 6'b000000;
      cycle       <= 4'd0;
      ones        <= 3'd0;
      trim        <= RESET_CODE;
      half        <= 1'b0;
    end else if (asleep || !awake) begin
      // Power-down and bias settling keep a finished code and owe a dropped search
      pending   <= pending | busy | request;
      busy      <= 1'b0;
      done_held <= 1'b0;
    end else if (pending || request || (busy && mode_s != search_mode)) begin
      // A mode change restarts a running search in the new mode
      pending     <= 1'b0;
      busy        <= 1'b1;
      finished    <= 1'b0;
      search_mode <= mode_s;
      done_held   <= 1'b0;
      trial       <= RESET_CODE;
      cycle       <= 4'd0;
      ones        <= 3'd0;
      trim        <= RESET_CODE;
      half        <= 1'b0;
    end else if (busy) begin
      if (cycle == 4'(VOTES + 1)) begin
        trim  <= (keep ? trim : trim & ~trial) | (trial >> 1);
        trial <= trial >> 1;
        cycle <= 4'd0;
        ones  <= 3'd0;
        if (trial[0]) begin
          busy      <= 1'b0;
          finished  <= 1'b1;
          done_held <= 1'b1;
          half      <= 1'b1;
        end
      end else begin
        cycle <= cycle + 4'd1;
        if (cycle != 4'd0 && !search_mode) ones <= ones + 3'(dec);
      end
    end else begin
      // A kept code shows again after the wake-up wait unless the mode has changed
      finished  <= finished & (mode_s == search_mode);
      done_held <= finished & (mode_s == search_mode);
    end

  // Outputs
  // done and the groups are masked with the EN and MODE pins and with sleep, so they fall without a clock
  // edge. HYST reaches the groups through gates only, because the comparator runs with clk stopped in
  // continuous mode.
  assign done = done_held & en & !sleep & (mode == search_mode);
  assign group = {3{done & mode}} & {hyst == 2'd3, hyst[1], hyst != 2'd0};

endmodule
