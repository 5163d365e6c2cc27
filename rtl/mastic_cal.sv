// -----------------------------------------------------------------------------
// mastic_cal.sv   comparator trim search and threshold add
// -----------------------------------------------------------------------------

module mastic_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sleep,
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
    FINISHED,
    ASLEEP
  } state_t;

  localparam int VOTED_BITS  = 12;
  localparam int WAKE_BITS   = 8;

  // 250 cycles of 40 ns give 10 us, ten time constants of the anode coupling
  // capacitor and of the replica gate filter, both about 1 us. Behind two such
  // poles in cascade (1 + 10) exp(-10) = 5e-4 of the offset at the fall of
  // sleep is left, about a tenth of a trim step for 44 mV at the line.
  localparam int WAKE_CYCLES = 250;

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
  logic [1:0]             sleep_pipe;
  logic                   sleep_sync;
  logic                   sleep_seen;
  logic                   sleep_request;
  logic [WAKE_BITS-1:0]   wake_count;
  logic                   waking;
  logic                   clock_enable;
  logic                   gated_clock;

  // ---------------------------------------------------------------------------
  // Voted registers
  // ---------------------------------------------------------------------------

  // After done the outputs live here for as long as the channel runs, so each
  // bit is held three times and all three copies are rewritten from the vote
  // every clock, which clears one upset at the next edge. The bits are:
  //   state      FINISHED is what stops every other register from reaching
  //              the outputs, and an upset into IDLE, SEARCH, VERIFY or
  //              ASLEEP would rewrite code, done or sat
  //   code       the DAC's trim, which in FINISHED is fed only by itself
  //   done, sat  outputs held from the end of the search
  // The reset and comparator synchronisers, phase, votes, base, bit_mask,
  // word_held and the wake counter are read only in IDLE, SEARCH and VERIFY,
  // so after done none of them reaches an output while the state vote holds
  // FINISHED. An upset in the sleep synchroniser or in sleep_seen lasts one
  // cycle, which the sleep filter ignores.
  logic [VOTED_BITS-1:0] voted_a;
  logic [VOTED_BITS-1:0] voted_b;
  logic [VOTED_BITS-1:0] voted_c;

  // Bitwise majority
  assign voted = (voted_a & voted_b) | (voted_a & voted_c) | (voted_b & voted_c);

  assign state = state_t'(voted[11:9]);
  assign code  = voted[8:2];
  assign done  = voted[1];
  assign sat   = voted[0];

  assign voted_next = {state_next, code_next, done_next, sat_next};

  // The copies have identical inputs, so synthesis would merge them. keep is
  // placed on the process, because the slang front end gives a process's
  // attributes to the flops that it makes and a variable's to its wire only.
  (* keep *)
  always_ff @(posedge gated_clock or negedge rst_n) begin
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
  // Sleep and clock gate
  // ---------------------------------------------------------------------------

  // These two flops are the only ones on the free clock. They have no reset,
  // because the wake-up must outlive rst_n.
  always_ff @(posedge clk) begin
    sleep_pipe <= {sleep_pipe[0], sleep};
  end

  assign sleep_sync = sleep_pipe[1];

  // The gate closes once the logic has entered ASLEEP and opens at the first
  // edge after the synchronised sleep falls. rst_n forces IDLE and so opens it
  // too, which lets the wake counter load while both are asserted.
  assign clock_enable = !(state == ASLEEP && sleep_sync);

  mastic_clock_gate gate (
    .clk         (clk),
    .enable      (clock_enable),
    .gated_clock (gated_clock)
  );

  // Sleep filter
  // A one-cycle pulse of sleep_sync, such as a glitch on the pin or an upset
  // in the synchroniser, is ignored, because sleep is taken only after two
  // samples in a row. This costs one gated flop instead of a third flop on
  // the free clock.
  always_ff @(posedge gated_clock) begin
    sleep_seen <= sleep_sync;
  end

  assign sleep_request = sleep_sync && sleep_seen;

  // ---------------------------------------------------------------------------
  // Wake counter
  // ---------------------------------------------------------------------------

  // The counter is loaded while sleep is requested and runs down once the gate
  // opens again. rst_n does not touch it, so a reset during the wait lets the
  // wait run on, and a plain reset finds it at zero. It has no reset of its
  // own, so sleep must be held with rst_n at power-up to load it.
  always_ff @(posedge gated_clock) begin
    if (sleep_request)   wake_count <= WAKE_BITS'(WAKE_CYCLES);
    else if (waking)     wake_count <= wake_count - 1'b1;
  end

  assign waking = wake_count != '0;

  // ---------------------------------------------------------------------------
  // Synchronisers
  // ---------------------------------------------------------------------------

  // Reset release
  always_ff @(posedge gated_clock or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  // Comparator
  always_ff @(posedge gated_clock or negedge rst_n) begin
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
  // A sleep request overrides every state. code is cleared with done and sat,
  // so that the logic sleeps in the state that a reset leaves, and the search
  // after the wait starts from it.
  always_comb begin
    state_next = state;
    code_next  = code;
    done_next  = done;
    sat_next   = sat;

    case (state)
      IDLE: begin
        if (released && !waking) begin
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

      ASLEEP: begin
        if (!sleep_sync) begin
          state_next = IDLE;
        end
      end

      default: state_next = IDLE;
    endcase

    if (sleep_request) begin
      state_next = ASLEEP;
      code_next  = 7'd0;
      done_next  = 1'b0;
      sat_next   = 1'b0;
    end
  end

  // Trial counters, search bounds and the registered word
  always_ff @(posedge gated_clock or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= 3'd0;
      votes     <= 2'd0;
      base      <= 7'd0;
      bit_mask  <= 7'd0;
      word_held <= 4'd0;
    end else begin
      case (state)
        IDLE: begin
          if (released && !waking) begin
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

// -----------------------------------------------------------------------------
// mastic_clock_gate   kit clock gate, or its model in simulation
// -----------------------------------------------------------------------------

// Synthesis places the kit's latch-based gate. Icarus and Verilator run the
// same latch and AND, which keeps the kit's name out of simulation and needs
// no cell library there.
module mastic_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clock
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clock)
  );
`else
  logic open;

  // Latch transparent while clk is low
  always_latch begin
    if (!clk) open = enable;
  end

  assign gated_clock = clk && open;
`endif

endmodule
