`timescale 1ns/1ps

// d_cosim maps its input list onto din from the top bit down, so the
// instance lists [pattern15 .. pattern0 slice en rst_n clk]
module argil_corr_cosim (
  input  logic [19:0] din,
  output logic [0:0]  dout
);

  argil_corr corr (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .en      (din[2]),
    .slice   (din[3]),
    .pattern (din[19:4]),
    .irq     (dout[0])
  );

endmodule
