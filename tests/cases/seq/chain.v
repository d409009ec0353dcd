module chain(in, out);
  input in;
  wire in;
  output out;
  wire out;
  wire \gap.middle ;
  sky130_fd_sc_hd__clkdlybuf4s50_1 \gap.coarse_step  (
    .A(in),
    .X(\gap.middle )
  );
  sky130_fd_sc_hd__clkinv_1 _0_ (
    .A(\gap.middle ),
    .Y(out)
  );
endmodule
