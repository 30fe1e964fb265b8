module wake_sequencer (
  input  logic       clk,
  input  logic       pd,
  input  logic [3:0] charge_cycles,
  output logic       charge,
  output logic       ready
);

  logic       hold_meta;
  logic       hold;
  logic [3:0] count;
  logic       released;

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
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      count  <= 4'd0;
      charge <= 1'b1;
    end else if (!hold && charge) begin
      if (count >= charge_cycles)
        charge <= 1'b0;
      else
        count <= count + 4'd1;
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
