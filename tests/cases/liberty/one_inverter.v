// One inverter for the delay check

module one_inverter (in, out);
  input in;
  output out;

  test_inverter inverter (.A(in), .Y(out));
endmodule
