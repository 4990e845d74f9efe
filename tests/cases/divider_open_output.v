// Divider netlist for tests/divider_spice.test: output LO of the tie cell _00_ is left open
module fout_divider(clk, tm, fout);
  input clk;
  wire clk;
  input tm;
  wire tm;
  output fout;
  wire fout;
  wire _01_;
  sky130_fd_sc_hd__conb_1 _00_ (
    .HI(_01_)
  );
  sky130_fd_sc_hd__dfrtp_1 _02_ (
    .CLK(clk),
    .D(_01_),
    .Q(fout),
    .RESET_B(tm)
  );
endmodule
