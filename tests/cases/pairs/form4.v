module form4 (Y,
    Y_N,
    D,
    D_N,
    E,
    E_N,
    VGND,
    VPWR);
 output Y;
 output Y_N;
 input D;
 input D_N;
 input E;
 input E_N;
 inout VGND;
 inout VPWR;


 etchloop_hv__tap_1 TAP_0 ();
 etchloop_hv__dand2_1 gate (.A(D),
    .A_N(D_N),
    .B(E),
    .B_N(E_N),
    .X(Y),
    .X_N(Y_N));
 etchloop_hv__fill_2 FILLER_0_4 ();
endmodule
