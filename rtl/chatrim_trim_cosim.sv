`timescale 1ns/1ps

// one vector each way, because the verilator path of d_cosim reorders ports
module chatrim_trim_cosim (
  input  logic [9:0]  din,
  output logic [13:0] dout
);

  chatrim_trim trim (
    .clk      (din[9]),
    .rst_n    (din[8]),
    .start    (din[7]),
    .det      (din[6]),
    .fuse_code(din[5:0]),
    .trim_en  (dout[13]),
    .code     (dout[12:7]),
    .code_out (dout[6:1]),
    .done     (dout[0])
  );

endmodule
