// vlnggen reorders scalar ports, so the co-simulated top has one input and one output vector
module sequencer_cosim (
  input  logic [6:0] din,
  output logic [1:0] dout
);

  sequencer core (
    .CLK  (din[6]),
    .EN   (din[5]),
    .MODE (din[4]),
    .CNT  (din[3:0]),
    .RST  (dout[1]),
    .VALID(dout[0])
  );

endmodule
