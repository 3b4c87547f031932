/* two cells joined through aliases */
module pair(clk, rst_n, d, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input d;
  wire d;
  output q;
  wire q;
  wire [1:0] stage;
  wire \held[0] ;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(clk),
    .D(d),
    .Q(stage[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__buf_4 \out_buf[0]  (
    .A(\held[0] ),
    .X(stage[1])
  );
  assign \held[0]  = stage[0];
  assign q = stage[1];
endmodule
