// -----------------------------------------------------------------------------
// mastic_cal_reset_tb.sv   unknown outputs of the calibration logic around reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module mastic_cal_reset_tb;

  logic       clk   = 1'b0;
  logic       rst_n = 1'bx;
  logic       sleep = 1'bx;
  logic       comp  = 1'bx;
  logic [3:0] word  = 4'bxxxx;
  logic [6:0] code;
  logic       done;
  logic       sat;

  int seed    = 1;
  int samples = 0;
  int unknown = 0;
  bit counted = 1'b0;

  // Every port is connected to the signal of its own name
  mastic_cal calibration (.*);

  // Clock, rising at 20 ns and every 40 ns after
  always #20 clk = ~clk;

  // Output check
  // The wake counter is checked with the outputs, because it alone decides
  // when the search may start and rst_n never clears it.
  task automatic check();
    samples = samples + 1;
    if (counted && $isunknown(calibration.wake_count)) begin
      unknown = unknown + 1;
      $display("unknown wake counter %b at %0d ns", calibration.wake_count, $time);
    end
    if ($isunknown(code)) begin
      unknown = unknown + 1;
      $display("unknown code %b at %0d ns", code, $time);
    end
    if ($isunknown(done)) begin
      unknown = unknown + 1;
      $display("unknown done %b at %0d ns", done, $time);
    end
    if ($isunknown(sat)) begin
      unknown = unknown + 1;
      $display("unknown sat %b at %0d ns", sat, $time);
    end
  endtask

  // Reset held with comp and word unknown
  task automatic hold_reset(input int cycles);
    comp = 1'bx;
    word = 4'bxxxx;
    #1 check();
    repeat (cycles) begin
      @(negedge clk);
      check();
    end
  endtask

  // Checked at every falling edge, with a random comparator
  task automatic run(input int cycles);
    repeat (cycles) begin
      @(negedge clk);
      check();
      comp = $random(seed);
    end
  endtask

  // Release 10 ns after a rising edge, with a known word and a random comparator
  task automatic release_and_run(input int cycles);
    word = $random(seed);
    comp = $random(seed);
    @(posedge clk);
    #10 rst_n = 1'b1;
    run(cycles);
  endtask

  // Sleep released 10 ns after a rising edge
  task automatic wake(input int cycles);
    @(posedge clk);
    #10 sleep = 1'b0;
    run(cycles);
  endtask

  initial begin
    // Power-up, every input unknown until sleep and reset are asserted. The
    // sleep synchroniser and the filter take four edges to load the counter,
    // and it is checked from then on.
    #5 rst_n = 1'b0;
    sleep = 1'b1;
    hold_reset(4);
    counted = 1'b1;
    hold_reset(2);

    // Reset released in sleep, then the wait and a calibration
    release_and_run(5);
    wake(320);

    // Sleep and reset asserted together after done, reset released during
    // the wait
    @(posedge clk);
    #5 rst_n = 1'b0;
    sleep = 1'b1;
    hold_reset(6);
    wake(40);
    release_and_run(300);
    #5 rst_n = 1'b0;
    hold_reset(3);

    // Reset asserted mid-search, away from any clock edge
    release_and_run(20);
    @(posedge clk);
    #7 rst_n = 1'b0;
    hold_reset(3);

    // Reset asserted in the verify trial
    release_and_run(46);
    #13 rst_n = 1'b0;
    hold_reset(2);

    // Reset asserted after done
    release_and_run(80);
    #3 rst_n = 1'b0;
    hold_reset(2);

    release_and_run(80);
    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
