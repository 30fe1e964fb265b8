// in_vector  = {clk, pd, charge_cycles[3:0]}, so in_vector[5] is clk
// out_vector = {charge, ready}, so out_vector[1] is charge
// d_cosim maps the most significant bit of each vector first, so its port lists read
// clk pd charge_cycles[3] to charge_cycles[0], then charge ready
module wake_sequencer_cosim (
  input  logic [5:0] in_vector,
  output logic [1:0] out_vector
);

  wake_sequencer sequencer (
    .clk           (in_vector[5]),
    .pd            (in_vector[4]),
    .charge_cycles (in_vector[3:0]),
    .charge        (out_vector[1]),
    .ready         (out_vector[0])
  );

endmodule
