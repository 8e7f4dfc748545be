`timescale 1ns/1ps

module chatrim_amp_model #(
  parameter int LSB_NV    = 645_000,
  parameter int SETTLE_NS = 12_000
) (
  input  logic       trim_en,
  input  logic [5:0] code,
  input  int         offset_nv,
  input  logic       det_mission,
  input  int         open_ns,
  output logic       det,
  output int         residue_nv
);

  logic loop_open = 1'b0;
  logic target;
  int   correction_nv;

  // dac, with the half lsb in mission mode
  assign correction_nv = int'(code[4:0]) * LSB_NV + (trim_en ? 0 : LSB_NV / 2);

  // residue at the input, positive when it drives out above the detector threshold
  assign residue_nv    = code[5] ? offset_nv + correction_nv : offset_nv - correction_nv;

  // switch opening
  always @(trim_en) begin
    if (trim_en === 1'b1)
      loop_open <= #(open_ns) 1'b1;
    else
      loop_open = 1'b0;
  end

  // detector
  assign target = loop_open && trim_en ? residue_nv > 0 : det_mission;

  // transport delay, so that every code change reaches det after the same settling time
  always @(target)
    det <= #(SETTLE_NS) target;

endmodule
