`timescale 1ns/1ps

module trim_reset_tb;

  localparam realtime PERIOD = 20us;
  localparam realtime SAMPLE = 1us;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       det;
  logic [5:0] fuse_code;
  logic       trim_en;
  logic [5:0] code;
  logic [5:0] code_out;
  logic       done;

  int unknown_outputs = 0;
  int samples = 0;

  chatrim_trim dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (start),
    .det      (det),
    .fuse_code(fuse_code),
    .trim_en  (trim_en),
    .code     (code),
    .code_out (code_out),
    .done     (done)
  );

  // $isunknown is not used, because icarus 13 returns 1 from it on a known concatenation
  function automatic int unknown_bits(input logic [13:0] outputs);
    return $countbits(outputs, 1'bx, 1'bz);
  endfunction

  // code passes fuse_code through, so it is left out while the fuses read unknown
  task automatic sample(input string when, input bit with_code = 1'b1);
    int count;
    count = unknown_bits({trim_en, with_code ? code : 6'b0, code_out, done});
    samples++;
    unknown_outputs += count;
    if (count != 0)
      $display("unknown at %0.1f us, %s: trim_en %b code %b code_out %b done %b",
               $realtime / 1us, when, trim_en, code, code_out, done);
  endtask

  task automatic clock_cycle();
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  endtask

  logic clock_levels[5] = '{1'b1, 1'bx, 1'b0, 1'bx, 1'b1};

  initial begin
    #(1s);
    $fatal(1, "trim_reset_tb is still running after 1 s of simulated time");
  end

  initial begin

    // reset from power-up, every input unknown
    #(1us);
    rst_n = 1'b0;
    #(1us);
    fuse_code = 6'b101101;
    #(1us);
    sample("in reset from power-up");

    // clock and start unknown or toggling in reset
    foreach (clock_levels[i]) begin
      #(PERIOD / 4);
      clk   = clock_levels[i];
      start = clock_levels[(i + 1) % 5];
      #(SAMPLE);
      sample("in reset with clk and start moving");
    end

    // fuses unknown or floating in reset
    fuse_code = 6'bxxxxxx;
    #(SAMPLE);
    sample("in reset with fuse_code unknown", 1'b0);
    fuse_code = 6'bzzzzzz;
    #(SAMPLE);
    sample("in reset with fuse_code floating", 1'b0);
    fuse_code = 6'b010010;
    #(SAMPLE);
    sample("in reset with the fuses read");

    // release with det still unknown, and idle clocks
    clk   = 1'b0;
    start = 1'b0;
    #(PERIOD / 4);
    rst_n = 1'b1;
    repeat (4) begin
      clock_cycle();
      sample("idle after reset");
    end

    // a search with det known
    det   = 1'b0;
    start = 1'b1;
    repeat (12) begin
      clock_cycle();
      sample("in a search after reset");
    end
    start = 1'b0;
    repeat (3) begin
      clock_cycle();
      sample("after the search");
    end

    // reset in a search, inputs unknown while it is held
    start = 1'b1;
    repeat (4) clock_cycle();
    #(PERIOD / 4);
    rst_n = 1'b0;
    start = 1'bx;
    det   = 1'bx;
    #(SAMPLE);
    sample("in reset during a search");
    repeat (2) begin
      #(PERIOD / 2) clk = 1'bx;
      #(PERIOD / 2) clk = 1'b0;
      sample("in reset during a search with clk unknown");
    end

    // release again and run idle
    start = 1'b0;
    det   = 1'b1;
    #(PERIOD / 4);
    rst_n = 1'b1;
    repeat (4) begin
      clock_cycle();
      sample("idle after the second reset");
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
