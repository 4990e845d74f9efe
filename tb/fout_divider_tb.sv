// Random TM bench for the FOUT divider against a behavioural model
`timescale 1ns / 1ps

module fout_divider_tb;

  localparam real HALF_PERIOD = 250.0;
  localparam real PERIOD = 2.0 * HALF_PERIOD;
  localparam int TM_PULSES = 600;
  localparam int REPORTED = 10;

  logic clk = 1'b0;
  logic tm;
  logic fout;

  integer seed = 20011;
  int checks;
  int mismatches;
  int fout_rises;
  int near_edges;
  bit started;

  fout_divider dut (
    .clk (clk),
    .tm  (tm),
    .fout(fout)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // reference model
  // The model counts rising clock edges seen with TM high since TM last rose.
  // Edges 1 and 2 release the divider, then FOUT is high for counts 8 to 15 of
  // every 16 that follow.
  int high_edges;

  always @(negedge tm) high_edges = 0;

  always @(posedge clk)
    if (tm === 1'b1)
      high_edges = high_edges + 1;

  function automatic logic expected_fout();
    if (tm !== 1'b1 || high_edges < 2)
      return 1'b0;
    return ((high_edges - 2) / 8) % 2 == 1;
  endfunction

  // comparison
  task automatic compare(input string where);
    logic expected;
    expected = expected_fout();
    checks++;
    if (fout !== expected) begin
      mismatches++;
      if (mismatches <= REPORTED)
        $display("mismatch at %0.3f ns (%s): tm %b, fout %b, model %b after %0d edges",
                 $realtime, where, tm, fout, expected, high_edges);
    end
  endtask

  always @(posedge clk) if (started) #1.0 compare("after rising clk");
  always @(negedge clk) if (started) compare("falling clk");
  always @(tm) if (started) #0.1 compare("after TM change");
  always @(posedge fout) fout_rises++;

  // stimulus
  function automatic int draw(input int low, input int high);
    return $dist_uniform(seed, low, high);
  endfunction

  // Wait a number of whole clock periods, then move to a point just before or
  // after a rising edge, or anywhere else in the period. Points off the edges
  // carry a quarter nanosecond, so no TM change meets a sample point.
  task automatic wait_clocks(input int periods);
    real offset;
    real near [8] = '{-3.0, -1.5, -0.5, -0.2, 0.2, 0.5, 1.5, 3.0};
    repeat (periods) @(posedge clk);
    if (draw(0, 2) == 0) begin
      offset = near[draw(0, 7)];
      near_edges++;
      if (offset < 0.0)
        offset = offset + PERIOD;
    end else begin
      offset = draw(4, 495) + 0.25;
    end
    #(offset);
  endtask

  task automatic wait_interval();
    case (draw(0, 9))
      0:       #(draw(2, 60) + 0.25);
      1, 2, 3: wait_clocks(draw(1, 4));
      default: wait_clocks(draw(10, 120));
    endcase
  endtask

  initial begin
    // TM is undriven for the first nanosecond, as at power-up
    #1.0 tm = 1'b0;
    started = 1'b1;
    wait_clocks(draw(1, 3));

    repeat (TM_PULSES) begin
      tm = 1'b1;
      wait_interval();
      tm = 1'b0;
      wait_interval();
    end

    #(PERIOD);
    $display("fout_divider_tb: %0d checks, %0d mismatches, %0d FOUT rises, %0d TM changes near a clock edge",
             checks, mismatches, fout_rises, near_edges);
    $finish;
  end

endmodule
