// ebufn_8 driving one net, for the comparison of guts delay with OpenSTA
module ebufn8_net (a, te_b, z);
  input a;
  input te_b;
  output z;
  sky130_fd_sc_hd__ebufn_8 driver (.A(a), .TE_B(te_b), .Z(z));
endmodule
