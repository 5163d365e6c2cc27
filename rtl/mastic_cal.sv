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

  typedef enum logic [1:0] {
    IDLE,
    SEARCH,
    VERIFY,
    FINISHED
  } state_t;

  localparam int VOTED_BITS = 11;

  state_t                 state;
  state_t                 state_next;
  logic [6:0]             code_next;
  logic                   done_next;
  logic                   sat_next;
  logic [VOTED_BITS-1:0]  voted;
  logic [VOTED_BITS-1:0]  voted_next;
  logic [1:0]             reset_pipe;
  logic [1:0]             comp_pipe;
  logic [2:0]             phase;
  logic [1:0]             votes;
  logic [6:0]             base;
  logic [6:0]             bit_mask;
  logic [3:0]             word_held;
  logic [7:0]             lowest_quiet;
  logic [8:0]             sum;
  logic                   released;
  logic                   comp_high;
  logic                   trial_high;
  logic                   trial_end;
  logic                   over_range;
  logic [6:0]             sum_code;

  // ---------------------------------------------------------------------------
  // Voted registers
  // ---------------------------------------------------------------------------

  // After done the outputs live here for as long as the channel runs, so each
  // bit is held three times and all three copies are rewritten from the vote
  // every clock, which clears one upset at the next edge. The bits are:
  //   state      FINISHED is what stops every other register from reaching
  //              the outputs, and an upset into IDLE, SEARCH or VERIFY would
  //              rewrite code or sat
  //   code       the DAC's trim, which in FINISHED is fed only by itself
  //   done, sat  outputs held from the end of the search
  // The synchronisers, phase, votes, base, bit_mask and word_held are read
  // only in IDLE, SEARCH and VERIFY, so after done none of them reaches an
  // output while the state vote holds FINISHED.
  logic [VOTED_BITS-1:0] voted_a;
  logic [VOTED_BITS-1:0] voted_b;
  logic [VOTED_BITS-1:0] voted_c;

  // Bitwise majority
  assign voted = (voted_a & voted_b) | (voted_a & voted_c) | (voted_b & voted_c);

  assign state = state_t'(voted[10:9]);
  assign code  = voted[8:2];
  assign done  = voted[1];
  assign sat   = voted[0];

  assign voted_next = {state_next, code_next, done_next, sat_next};

  // The copies have identical inputs, so synthesis would merge them. keep is
  // placed on the process, because the slang front end gives a process's
  // attributes to the flops that it makes and a variable's to its wire only.
  (* keep *)
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      voted_a <= {IDLE, 7'd0, 1'b0, 1'b0};
      voted_b <= {IDLE, 7'd0, 1'b0, 1'b0};
      voted_c <= {IDLE, 7'd0, 1'b0, 1'b0};
    end else begin
      voted_a <= voted_next;
      voted_b <= voted_next;
      voted_c <= voted_next;
    end
  end

  // ---------------------------------------------------------------------------
  // Synchronisers
  // ---------------------------------------------------------------------------

  // Reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  // Comparator
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) comp_pipe <= 2'b00;
    else        comp_pipe <= {comp_pipe[0], comp};
  end

  assign released  = reset_pipe[1];
  assign comp_high = comp_pipe[1];

  // ---------------------------------------------------------------------------
  // Trial decision
  // ---------------------------------------------------------------------------

  // Each trial samples the comparator at three rising edges, 40 ns apart, and
  // takes the majority, so that one anode pulse over a sampling edge cannot
  // decide a trial. The third sample is still in the synchroniser at the
  // decision, so it is counted there.
  assign trial_high = (votes + {1'b0, comp_high}) >= 2'd2;
  assign trial_end  = phase == 3'd5;

  // Result of the verify trial: high at base means base is still below the baseline
  assign lowest_quiet = trial_high ? {1'b0, base} + 8'd1 : {1'b0, base};
  assign sum          = {1'b0, lowest_quiet} + {3'b000, word_held, 2'b00};
  assign over_range   = sum > 9'd127;
  assign sum_code     = sum[6:0];

  // ---------------------------------------------------------------------------
  // Search sequence
  // ---------------------------------------------------------------------------

  // Six cycles a trial: set, two to settle, three samples, the last two of
  // them still passing the synchroniser

  // Next state, code, done and sat
  always_comb begin
    state_next = state;
    code_next  = code;
    done_next  = done;
    sat_next   = sat;

    case (state)
      IDLE: begin
        if (released) begin
          code_next  = 7'b1000000;
          state_next = SEARCH;
        end
      end

      SEARCH: begin
        if (trial_end) begin
          if (bit_mask == 7'b0000001) begin
            code_next  = trial_high ? code : base;
            state_next = VERIFY;
          end else begin
            code_next = (trial_high ? code : base) | (bit_mask >> 1);
          end
        end
      end

      // One more trial at the search result tells code 0 from code 1
      VERIFY: begin
        if (trial_end) begin
          if (lowest_quiet == 8'd0 || over_range) begin
            sat_next = 1'b1;
          end
          code_next  = over_range ? 7'd127 : sum_code;
          state_next = FINISHED;
        end
      end

      FINISHED: begin
        done_next = 1'b1;
      end

      default: state_next = IDLE;
    endcase
  end

  // Trial counters, search bounds and the registered word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= 3'd0;
      votes     <= 2'd0;
      base      <= 7'd0;
      bit_mask  <= 7'd0;
      word_held <= 4'd0;
    end else begin
      case (state)
        IDLE: begin
          if (released) begin
            word_held <= word;
            base      <= 7'd0;
            bit_mask  <= 7'b1000000;
            phase     <= 3'd0;
            votes     <= 2'd0;
          end
        end

        SEARCH: begin
          phase <= phase + 3'd1;
          if (phase == 3'd3 || phase == 3'd4) begin
            votes <= votes + {1'b0, comp_high};
          end
          if (trial_end) begin
            phase <= 3'd0;
            votes <= 2'd0;
            if (trial_high) begin
              base <= code;
            end
            bit_mask <= bit_mask >> 1;
          end
        end

        VERIFY: begin
          phase <= phase + 3'd1;
          if (phase == 3'd3 || phase == 3'd4) begin
            votes <= votes + {1'b0, comp_high};
          end
        end

        default: ;
      endcase
    end
  end

endmodule
