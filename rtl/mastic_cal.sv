// -----------------------------------------------------------------------------
// mastic_cal.sv   comparator trim search and threshold add
// -----------------------------------------------------------------------------

module mastic_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,
  input  logic [3:0] word,
  output logic [6:0] code,
  output logic       done,
  output logic       sat
);

  typedef enum logic [2:0] {
    IDLE,
    SEARCH,
    VERIFY,
    FINISHED
  } state_t;

  state_t      state;
  logic [1:0]  reset_pipe;
  logic [1:0]  comp_pipe;
  logic [2:0]  phase;
  logic [1:0]  votes;
  logic [6:0]  base;
  logic [6:0]  bit_mask;
  logic [3:0]  word_held;
  logic [7:0]  lowest_quiet;
  logic [8:0]  sum;
  logic        comp_high;
  logic        trial_high;

  // Reset release synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  // Comparator synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) comp_pipe <= 2'b00;
    else        comp_pipe <= {comp_pipe[0], comp};
  end

  assign comp_high = comp_pipe[1];

  // Each trial samples the comparator at three rising edges, 40 ns apart, and
  // takes the majority, so that one anode pulse over a sampling edge cannot
  // decide a trial. The third sample is still in the synchroniser at the
  // decision, so it is counted there.
  assign trial_high = (votes + {1'b0, comp_high}) >= 2'd2;

  // Result of the verify trial: high at base means base is still below the baseline
  assign lowest_quiet = trial_high ? {1'b0, base} + 8'd1 : {1'b0, base};
  assign sum          = {1'b0, lowest_quiet} + {3'b000, word_held, 2'b00};

  // Search sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      phase     <= 3'd0;
      votes     <= 2'd0;
      base      <= 7'd0;
      bit_mask  <= 7'd0;
      word_held <= 4'd0;
      code      <= 7'd0;
      done      <= 1'b0;
      sat       <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (reset_pipe[1]) begin
            word_held <= word;
            base      <= 7'd0;
            bit_mask  <= 7'b1000000;
            code      <= 7'b1000000;
            phase     <= 3'd0;
            votes     <= 2'd0;
            state     <= SEARCH;
          end
        end

        // Six cycles a trial: set, two to settle, three samples, the last
        // two of them still passing the synchroniser
        SEARCH: begin
          phase <= phase + 3'd1;
          if (phase == 3'd3 || phase == 3'd4) begin
            votes <= votes + {1'b0, comp_high};
          end
          if (phase == 3'd5) begin
            phase <= 3'd0;
            votes <= 2'd0;
            if (trial_high) begin
              base <= code;
            end
            if (bit_mask == 7'b0000001) begin
              code  <= trial_high ? code : base;
              state <= VERIFY;
            end else begin
              code <= (trial_high ? code : base) | (bit_mask >> 1);
            end
            bit_mask <= bit_mask >> 1;
          end
        end

        // One more trial at the search result tells code 0 from code 1
        VERIFY: begin
          phase <= phase + 3'd1;
          if (phase == 3'd3 || phase == 3'd4) begin
            votes <= votes + {1'b0, comp_high};
          end
          if (phase == 3'd5) begin
            if (lowest_quiet == 8'd0 || sum > 9'd127) begin
              sat <= 1'b1;
            end
            code  <= (sum > 9'd127) ? 7'd127 : sum[6:0];
            state <= FINISHED;
          end
        end

        FINISHED: begin
          done <= 1'b1;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
