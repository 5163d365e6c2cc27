// -----------------------------------------------------------------------------
// mastic_channel.va   behavioural channel, line to comparator edge
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module mastic_channel(in, out, iref, code6, code5, code4, code3, code2, code1, code0, vdd, vss);

  inout in, out, iref, code6, code5, code4, code3, code2, code1, code0, vdd, vss;
  electrical in, out, iref, code6, code5, code4, code3, code2, code1, code0, vdd, vss;

  // Front end, line to gp - gn
  parameter real gain          = -5.8    from [-100:100];
  parameter real r_in          = 50      from (0:inf);
  parameter real r_iref        = 15e3    from (0:inf);
  parameter real tau_front     = 100e-12 from [1e-15:inf);
  parameter real tau_front2    = 50e-12  from [1e-15:inf);

  // Trim DAC and channel offset, referred to the comparator input
  parameter real step          = 1.25e-3 from (0:inf);
  parameter real zero_code     = 34      from [0:127];
  parameter real offset        = 0;

  // Comparator, a limited first stage and two further gains, each with a pole
  parameter real linear_range  = 20e-3   from (0:inf);
  parameter real tau_first     = 300e-12 from (0:inf);
  parameter real stage_gain    = 4       from (0:inf);
  parameter real tau_second    = 50e-12  from (0:inf);
  parameter real edge_gain     = 4       from (0:inf);

  // Buffer and TDC edge, a fixed delay
  parameter real delay         = 0.5e-9  from (0:inf);
  parameter real r_out         = 100     from (0:inf);

  // Four equal poles stand in for the delay, because absdelay compiles wrongly.
  // The median of their step response lies 3.67 time constants late.
  localparam real delay_median = 3.672;

  electrical front, front2, first, second, edge1, edge2, edge3, edge4;

  real supply, code, switching, overdrive, tau_delay;

  analog begin
    supply = V(vdd, vss);
    code = 64 * V(code6, vss) + 32 * V(code5, vss) + 16 * V(code4, vss) + 8 * V(code3, vss)
         + 4 * V(code2, vss) + 2 * V(code1, vss) + V(code0, vss);
    code = code / max(supply, 0.1);
    switching = (code - zero_code) * step + offset;
    tau_delay = delay / delay_median;

    // Line termination and reference input
    I(in, vss)   <+ V(in, vss) / r_in;
    I(iref, vss) <+ V(iref, vss) / r_iref;

    // Front-end poles
    I(front)  <+ V(front) - gain * V(in, vss);
    I(front)  <+ ddt(tau_front * V(front));
    I(front2) <+ V(front2) - V(front);
    I(front2) <+ ddt(tau_front2 * V(front2));

    // Comparator stages
    overdrive = V(front2) - switching;
    I(first)  <+ V(first) - tanh(overdrive / linear_range);
    I(first)  <+ ddt(tau_first * V(first));
    I(second) <+ V(second) - tanh(stage_gain * V(first));
    I(second) <+ ddt(tau_second * V(second));

    // Delay chain to a rail-to-rail edge
    I(edge1) <+ V(edge1) - 0.5 * (1 + tanh(edge_gain * V(second)));
    I(edge1) <+ ddt(tau_delay * V(edge1));
    I(edge2) <+ V(edge2) - V(edge1);
    I(edge2) <+ ddt(tau_delay * V(edge2));
    I(edge3) <+ V(edge3) - V(edge2);
    I(edge3) <+ ddt(tau_delay * V(edge3));
    I(edge4) <+ V(edge4) - V(edge3);
    I(edge4) <+ ddt(tau_delay * V(edge4));

    // Output driver
    I(out, vss) <+ (V(out, vss) - supply * V(edge4)) / r_out;
  end

endmodule
