// Doubler model testbench

module model_tb;

  real vdd, f, c1, c_p, r_c, r_t, t_c, t_t, i_out;
  real vout, r_out, vout_sum, r_sum;

  doubler_model dut (
    .vdd(vdd), .f(f), .c1(c1), .c_p(c_p), .r_c(r_c), .r_t(r_t), .t_c(t_c), .t_t(t_t), .i_out(i_out),
    .vout(vout), .r_out(r_out), .vout_sum(vout_sum), .r_sum(r_sum)
  );

  // read one parameter, failing when it is missing, garbled or out of range
  function automatic real plusarg(input string name, input real least);
    string text;
    real value;
    byte rest;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "model_tb: +%s= is missing", name);
    if ($sscanf(text, "%g%c", value, rest) != 1)
      $fatal(1, "model_tb: +%s=%s is not a number", name, text);
    if (!(value >= least) || value > 1e30)
      $fatal(1, "model_tb: +%s=%s is out of range", name, text);
    return value;
  endfunction

  initial begin
    vdd = plusarg("VDD", 1e-3);
    f = plusarg("F", 1.0);
    c1 = plusarg("C1", 1e-18);
    c_p = plusarg("C_P", 0.0);
    r_c = plusarg("R_C", 1e-6);
    r_t = plusarg("R_T", 1e-6);
    t_c = plusarg("T_C", 1e-15);
    t_t = plusarg("T_T", 1e-15);
    i_out = plusarg("I_OUT", 0.0);
    if (t_c + t_t > 1.0 / f)
      $fatal(1, "model_tb: t_c + t_t = %g s is longer than the clock period %g s", t_c + t_t, 1.0 / f);

    // let the continuous assignments settle
    #1;
    if (vout != vout || r_out != r_out)
      $fatal(1, "model_tb: the model gives no number");
    $display("vout_v = %.9g", vout);
    $display("rout_ohm = %.9g", r_out);
    $display("vout_sum_v = %.9g", vout_sum);
    $display("rout_sum_ohm = %.9g", r_sum);
    $finish;
  end

endmodule
