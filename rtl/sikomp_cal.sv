// Offset calibration of the Sikomp comparator.
// After reset release and on every rising edge of cal, we search the trim code MSB first. Each bit is set
// as a trial, the DAC and preamp get one cycle to settle, and the next seven decisions vote: a majority of 0
// keeps the bit and a majority of 1 clears it. At the end half is flipped to 1, which turns the truncating
// search into rounding, and done rises with the final code.

module sikomp_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal,
  input  logic       dec,
  output logic [5:0] trim,
  output logic       half,
  output logic       done
);

  localparam logic [5:0] RESET_CODE = 6'b100000;
  localparam int VOTES = 7;

  // Reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Calibration request
  logic [2:0] cal_sync;
  logic       request;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cal_sync <= 3'b000;
    else          cal_sync <= {cal_sync[1:0], cal};

  assign request = cal_sync[1] & ~cal_sync[2];

  // Search
  // dec registered at cycle n is the decision taken at cycle n - 1, so cycles 1 to 7 after a code change
  // collect the decisions taken one to seven cycles after it, and cycle 8 applies the vote.
  logic       pending;
  logic       busy;
  logic [5:0] trial;
  logic [3:0] cycle;
  logic [2:0] ones;
  logic       keep;

  assign keep = ones < 3'(VOTES / 2 + 1);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pending <= 1'b1;
      busy    <= 1'b0;
      trial   <= 6'b000000;
      cycle   <= 4'd0;
      ones    <= 3'd0;
      trim    <= RESET_CODE;
      half    <= 1'b0;
      done    <= 1'b0;
    end else if (pending || request) begin
      pending <= 1'b0;
      busy    <= 1'b1;
      trial   <= RESET_CODE;
      cycle   <= 4'd0;
      ones    <= 3'd0;
      trim    <= RESET_CODE;
      half    <= 1'b0;
      done    <= 1'b0;
    end else if (busy) begin
      if (cycle == 4'(VOTES + 1)) begin
        trim  <= (keep ? trim : trim & ~trial) | (trial >> 1);
        trial <= trial >> 1;
        cycle <= 4'd0;
        ones  <= 3'd0;
        if (trial[0]) begin
          busy <= 1'b0;
          half <= 1'b1;
          done <= 1'b1;
        end
      end else begin
        cycle <= cycle + 4'd1;
        if (cycle != 4'd0) ones <= ones + 3'(dec);
      end
    end

endmodule
