module reset_tb;

  logic       clk = 1'b0;
  logic       pd = 1'b0;
  logic [3:0] charge_cycles = 4'd4;
  logic       charge;
  logic       ready;
  logic       charge_unknown = 1'b0;
  logic       ready_unknown = 1'b0;

  wake_sequencer sequencer (
    .clk           (clk),
    .pd            (pd),
    .charge_cycles (charge_cycles),
    .charge        (charge),
    .ready         (ready)
  );

  always #5 clk = ~clk;

  task automatic sample(input string moment);
    if ($isunknown(charge)) begin
      charge_unknown = 1'b1;
      $display("unknown: charge is %b %s", charge, moment);
    end
    if ($isunknown(ready)) begin
      ready_unknown = 1'b1;
      $display("unknown: ready is %b %s", ready, moment);
    end
  endtask

  initial begin
    // without unknown outputs before pd the run would prove nothing
    #21;
    if (!$isunknown(charge) || !$isunknown(ready)) begin
      $display("start: charge %b and ready %b are known before pd rises", charge, ready);
      $finish;
    end

    // the first sample falls before the next clock edge, so only the asynchronous set and reset act
    #1 pd = 1'b1;
    #1 sample("1 ns after pd rose, before a clock edge");
    #25 sample("after two clock edges with pd high");
    #4.3 pd = 1'b0;
    #30 sample("during the charge window");
    #150 sample("after the wake-up");
    $display("unknown_outputs = %0d", charge_unknown + ready_unknown);
    $finish;
  end

endmodule
