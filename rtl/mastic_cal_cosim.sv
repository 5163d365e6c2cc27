// -----------------------------------------------------------------------------
// mastic_cal_cosim.sv   one-vector wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------

// The generated simulation model reorders ports, so d_cosim gets exactly
// one input vector and one output vector.
module mastic_cal_cosim (
  input  logic [7:0] inputs,
  output logic [8:0] outputs
);

  // inputs  = {clk, rst_n, sleep, comp, word[3:0]}
  // outputs = {code[6:0], done, sat}
  mastic_cal calibration (
    .clk   (inputs[7]),
    .rst_n (inputs[6]),
    .sleep (inputs[5]),
    .comp  (inputs[4]),
    .word  (inputs[3:0]),
    .code  (outputs[8:2]),
    .done  (outputs[1]),
    .sat   (outputs[0])
  );

endmodule
