module wake_sequencer (
  input  logic       clk,
  input  logic       pd,
  input  logic [3:0] charge_cycles,
  output logic       charge,
  output logic       ready
);

  localparam logic [3:0] LEAST_WINDOW = 4'd4;

  logic       hold_meta;
  logic       hold;
  logic [3:0] window;
  logic [3:0] remaining;
  logic       released;

  // least window
  // codes 0 to 3 are raised to 4 periods. A window of 3 can release the fast-charge switches
  // 50.3 ns after pd, before the bias reference has settled at slow_cold.
  assign window = (charge_cycles < LEAST_WINDOW) ? LEAST_WINDOW : charge_cycles;

  // release synchroniser
  // pd sets both stages at once, so a pulse shorter than a period still restarts the wake-up.
  // only the release of pd is sampled, and it reaches hold on the second clock edge.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      hold_meta <= 1'b1;
      hold      <= 1'b1;
    end else begin
      hold_meta <= 1'b0;
      hold      <= hold_meta;
    end
  end

  // charge window
  // the window is loaded on the synchroniser's two edges and counted down from there, so a change
  // of charge_cycles during the window waits for the next wake-up instead of cutting it short.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      remaining <= 4'd0;
      charge    <= 1'b1;
    end else if (hold) begin
      remaining <= window;
    end else if (charge) begin
      if (remaining == 4'd0)
        charge <= 1'b0;
      else
        remaining <= remaining - 4'd1;
    end
  end

  // ready two periods after release
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      released <= 1'b0;
      ready    <= 1'b0;
    end else begin
      released <= !charge;
      ready    <= released;
    end
  end

endmodule
