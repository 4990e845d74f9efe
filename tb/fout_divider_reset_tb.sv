// Power-up and reset bench for the FOUT divider: FOUT must never be X or Z
`timescale 1ns / 1ps

module fout_divider_reset_tb;

  localparam real HALF_PERIOD = 250.0;
  localparam int REPORTED = 10;

  logic clk = 1'b0;
  logic tm;
  logic fout;

  int checks;
  int unknowns;
  int fout_rises;
  bit started;

  fout_divider dut (
    .clk (clk),
    .tm  (tm),
    .fout(fout)
  );

  always #(HALF_PERIOD) clk = ~clk;

  task automatic check(input string where);
    checks++;
    if ($isunknown(fout)) begin
      unknowns++;
      if (unknowns <= REPORTED)
        $display("unknown at %0.3f ns (%s): tm %b, fout %b", $realtime, where, tm, fout);
    end
  endtask

  // every clock edge, just after it, and four points a period
  always @(clk) if (started) begin
    check("clock edge");
    #0.1 check("after clock edge");
  end

  initial begin
    wait (started);
    forever #(HALF_PERIOD / 2.0) check("sample point");
  end

  always @(posedge fout) fout_rises++;

  initial begin
    // The registers start unknown and are cleared only by TM. TM is undriven
    // for the first nanosecond, so its fall to 0 is an edge for the RTL.
    #1.0 tm = 1'b0;
    #0.5 started = 1'b1;

    // held low, then raised between edges
    repeat (6) @(posedge clk);
    #(HALF_PERIOD / 2.0) tm = 1'b1;
    repeat (40) @(posedge clk);

    // lowered between edges, raised just after an edge
    #(HALF_PERIOD / 2.0) tm = 1'b0;
    repeat (3) @(posedge clk);
    #0.3 tm = 1'b1;
    repeat (40) @(posedge clk);

    // lowered and raised just before an edge
    #(2.0 * HALF_PERIOD - 0.3) tm = 1'b0;
    repeat (2) @(posedge clk);
    #(2.0 * HALF_PERIOD - 0.3) tm = 1'b1;
    repeat (24) @(posedge clk);

    #(HALF_PERIOD);
    $display("fout_divider_reset_tb: %0d checks, %0d unknowns, %0d FOUT rises",
             checks, unknowns, fout_rises);
    $finish;
  end

endmodule
