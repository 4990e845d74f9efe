// Divider netlist for tests/divider_spice.test: input B of _01_ is left open
module fout_divider(clk, tm, fout);
  input clk;
  wire clk;
  input tm;
  wire tm;
  output fout;
  wire fout;
  wire _00_;
  sky130_fd_sc_hd__nand2_1 _01_ (
    .A(clk),
    .Y(_00_)
  );
  sky130_fd_sc_hd__dfrtp_1 _02_ (
    .CLK(clk),
    .D(_00_),
    .Q(fout),
    .RESET_B(tm)
  );
endmodule
