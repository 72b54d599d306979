// the timing check's small case: the first bit of the comparator alone
module pair (A, B, X, X_N);
  input A;
  input B;
  output X;
  output X_N;
  wire a_n;
  wire b_n;

  etchloop_hv__inv_1 a_inverter (.A(A), .Y(a_n));
  etchloop_hv__inv_1 b_inverter (.A(B), .Y(b_n));
  etchloop_hv__dxor2_1 bit (.A(A), .A_N(a_n), .B(B), .B_N(b_n), .X(X), .X_N(X_N));
endmodule
