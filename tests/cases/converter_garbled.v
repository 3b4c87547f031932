module pair(d, q);
  input d;
  wire d;
  output q;
  wire q;
  sky130_fd_sc_hd__buf_4 _1_ (
    .A(d),
    .X(q);
endmodule
