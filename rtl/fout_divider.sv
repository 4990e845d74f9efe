// Test-mode divider for FOUT. A 4-bit counter runs on the comparator output, so
// its MSB toggles every 8 comparator cycles and FOUT is the Vo1 frequency over 16.
// TM low clears everything at once and holds FOUT low. TM rising is passed through
// two flip-flops on clk, so the counter leaves reset on a clock edge and never
// sees a partial release.

module fout_divider (
  input  logic clk,
  input  logic tm,
  output logic fout
);

  logic [1:0] release_sync;
  logic       run;
  logic [3:0] count;

  // reset synchroniser
  always_ff @(posedge clk or negedge tm) begin
    if (!tm)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};
  end

  assign run = release_sync[1];

  // divide by 16
  always_ff @(posedge clk or negedge run) begin
    if (!run)
      count <= 4'd0;
    else
      count <= count + 4'd1;
  end

  assign fout = count[3];

endmodule
