module same_net (Y,
    Y_N,
    C,
    VGND,
    VPWR);
 output Y;
 output Y_N;
 input [1:0] C;
 inout VGND;
 inout VPWR;

 wire c_n_0;
 wire c_n_1;

 etchloop_hv__tap_1 TAP_0 ();
 etchloop_hv__inv_1 c_inverter_0 (.A(C[0]),
    .Y(c_n_0));
 etchloop_hv__inv_1 c_inverter_1 (.A(C[1]),
    .Y(c_n_1));
 etchloop_hv__dxor2_1 bit (.A(C[0]),
    .A_N(C[0]),
    .B(C[1]),
    .B_N(c_n_1),
    .X(Y),
    .X_N(Y_N));
 etchloop_hv__fill_2 FILLER_0_4 ();
endmodule
