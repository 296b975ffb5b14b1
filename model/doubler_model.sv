// Averaged open-loop doubler

module doubler_model (
  input  real vdd,       // V
  input  real f,         // Hz, bench clock
  input  real c1,        // F, flying capacitor of one half
  input  real c_p,       // F, parasitic on a top plate
  input  real r_c,       // ohm, series resistance while charging
  input  real r_t,       // ohm, series resistance while transferring
  input  real t_c,       // s, charge time of each half
  input  real t_t,       // s, transfer time of each half
  input  real i_out,     // A
  output real vout,
  output real r_out,
  output real vout_sum,
  output real r_sum
);

  real vout0, a, b;

  // no-load output, top plate shared with its parasitic
  assign vout0 = vdd * (1.0 + c1 / (c1 + c_p));

  // what each phase leaves unsettled
  assign a = $exp(-t_c / (r_c * c1));
  assign b = $exp(-t_t / (r_t * c1));

  // settled relation of two halves in anti-phase
  assign r_out = 0.5 / (f * c1) * (1.0 - a * b) / ((1.0 - a) * (1.0 - b));
  assign vout = vout0 - i_out * r_out;

  // plain sum of the two terms of the unadapted relation
  assign r_sum = 0.5 / (f * c1) + 0.5 * (r_c / (f * t_c) + r_t / (f * t_t));
  assign vout_sum = vout0 - i_out * r_sum;

endmodule
