// -----------------------------------------------------------------------------
// mastic_cal_upset_tb.sv   single upsets of the voted copies after done
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module mastic_cal_upset_tb;

  localparam int BASELINE      = 34;
  localparam int WORD          = 5;
  localparam int EXPECTED_CODE = BASELINE + 4 * WORD;
  localparam int COPIES        = 3;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       sleep = 1'b1;
  logic       comp;
  logic [3:0] word  = WORD;
  logic [6:0] code;
  logic       done;
  logic       sat;

  int flips  = 0;
  int errors = 0;
  int left   = 0;

  // Every port is connected to the signal of its own name
  mastic_cal calibration (.*);

  // Clock, rising at 20 ns and every 40 ns after
  always #20 clk = ~clk;

  // Comparator, high while the trial code lies below the baseline
  assign comp = code < BASELINE;

  // Voted copies
  function automatic logic copy_bit(input int copy, input int position);
    case (copy)
      0:       return calibration.voted_a[position];
      1:       return calibration.voted_b[position];
      default: return calibration.voted_c[position];
    endcase
  endfunction

  task automatic invert(input int copy, input int position);
    case (copy)
      0:       calibration.voted_a[position] = ~calibration.voted_a[position];
      1:       calibration.voted_b[position] = ~calibration.voted_b[position];
      default: calibration.voted_c[position] = ~calibration.voted_c[position];
    endcase
  endtask

  function automatic string copy_name(input int copy, input int position);
    return $sformatf("voted_%s[%0d]", copy == 0 ? "a" : copy == 1 ? "b" : "c", position);
  endfunction

  // Outputs against the answer
  task automatic check_outputs(input string when);
    if (code !== EXPECTED_CODE[6:0]) begin
      errors = errors + 1;
      $display("upset error code %b %s at %0d ns", code, when, $time);
    end
    if (done !== 1'b1) begin
      errors = errors + 1;
      $display("upset error done %b %s at %0d ns", done, when, $time);
    end
    if (sat !== 1'b0) begin
      errors = errors + 1;
      $display("upset error sat %b %s at %0d ns", sat, when, $time);
    end
  endtask

  // One flip 5 ns after a falling edge, judged after the next two rising edges
  task automatic upset(input int copy, input int position);
    logic original;
    string name;
    name = copy_name(copy, position);
    @(negedge clk);
    #5 original = copy_bit(copy, position);
    invert(copy, position);
    #1 if (copy_bit(copy, position) === ~original) begin
      flips = flips + 1;
    end else begin
      $display("upset missed %s at %0d ns", name, $time);
    end

    @(posedge clk);
    #1 if (copy_bit(copy, position) !== original) begin
      left = left + 1;
      $display("upset left %s after the next edge at %0d ns", name, $time);
    end

    @(posedge clk);
    #1 check_outputs($sformatf("after %s", name));
  endtask

  initial begin
    // Power-up in sleep and reset, which loads the wake counter. Both are
    // released 10 ns after a rising edge, and the run goes well past done at
    // the end of the wait.
    repeat (6) @(posedge clk);
    #10 rst_n = 1'b1;
    sleep = 1'b0;
    repeat (360) @(posedge clk);
    #1 check_outputs("before the upsets");

    for (int copy = 0; copy < COPIES; copy++) begin
      for (int position = 0; position < $bits(calibration.voted_a); position++) begin
        upset(copy, position);
      end
    end

    $display("upset_flips = %0d", flips);
    $display("upset_errors = %0d", errors);
    $display("upset_left = %0d", left);
    $finish;
  end

endmodule
