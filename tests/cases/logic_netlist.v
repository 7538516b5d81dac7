module controller(CLK, FAST, X);
  input CLK;
  wire CLK;
  input FAST;
  wire FAST;
  output X;
  wire X;
  wire \chain[1] ;
  wire stop;
  sky130_fd_sc_hd__dlygate4sd1_1 \delay[0].stage  (
    .A(CLK),
    .X(\chain[1] )
  );
  sky130_fd_sc_hd__mux2_1 stop_mux (
    .A0(\chain[1] ),
    .A1(CLK),
    .S(FAST),
    .X(stop)
  );
  sky130_fd_sc_hd__dlygate4sd1_1 sense_stage (
    .A(stop),
    .X(X)
  );
endmodule
