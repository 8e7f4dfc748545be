`timescale 1ns/1ps

module trim_logic_tb;

  // about 20 mV full scale at tt, and det settling over half a period as after a step to a rail
  localparam int      LSB_NV    = 645_000;
  localparam int      SETTLE_NS = 12_000;
  localparam int      FULL_NV   = 31 * LSB_NV;
  localparam int      REACH_NV  = FULL_NV + LSB_NV / 2;
  localparam realtime PERIOD    = 20us;
  localparam realtime SAMPLE    = 1us;

  // det turns to its trim-mode value 1 us before E1
  localparam int LATE_OPEN_NS = 20_000 - SETTLE_NS - 1_000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       det;
  logic [5:0] fuse_code = 6'b0;
  logic       trim_en;
  logic [5:0] code;
  logic [5:0] code_out;
  logic       done;

  int   offset_nv = 0;
  logic det_mission = 1'b0;
  int   open_ns = 0;
  int   residue_nv;

  int    checks = 0;
  int    failures = 0;
  bit    armed = 1'b0;
  string scene = "power-up";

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

  chatrim_amp_model #(
    .LSB_NV   (LSB_NV),
    .SETTLE_NS(SETTLE_NS)
  ) amp (
    .trim_en    (trim_en),
    .code       (code),
    .offset_nv  (offset_nv),
    .det_mission(det_mission),
    .open_ns    (open_ns),
    .det        (det),
    .residue_nv (residue_nv)
  );

  always #(PERIOD / 2) clk = ~clk;

  // checking
  task automatic check(input logic pass, input string what);
    checks++;
    if (pass !== 1'b1) begin
      failures++;
      if (failures <= 20)
        $display("fail at %0.1f us, %s: %s", $realtime / 1us, scene, what);
    end
  endtask

  task automatic expect_bit(input string name, input logic actual, input logic wanted);
    check(actual === wanted, $sformatf("%s %b, expected %b", name, actual, wanted));
  endtask

  task automatic expect_code(input string name, input logic [5:0] actual, input logic [5:0] wanted);
    check(actual === wanted, $sformatf("%s %b, expected %b", name, actual, wanted));
  endtask

  // icarus 13 returns 1 from $isunknown on a known concatenation, so the bits are counted instead
  function automatic int unknown_bits(input logic [13:0] outputs);
    return $countbits(outputs, 1'bx, 1'bz);
  endfunction

  always begin
    @(negedge clk);
    #(SAMPLE);
    if (armed)
      check(unknown_bits({trim_en, code, code_out, done}) == 0,
            $sformatf("unknown output, trim_en %b code %b code_out %b done %b", trim_en, code, code_out, done));
  end

  function automatic string millivolts(input int value_nv);
    return $sformatf("%0.6f mV", value_nv / 1.0e6);
  endfunction

  // det is 0 at a zero residue, so a negative offset on a code boundary keeps that code and a
  // positive one takes the code below
  function automatic logic [5:0] expected_code(input int offset);
    int magnitude;
    if (offset > 0)
      magnitude = (offset - 1) / LSB_NV;
    else
      magnitude = -offset / LSB_NV;
    if (magnitude > 31)
      magnitude = 31;
    return {offset <= 0, 5'(magnitude)};
  endfunction

  // code after Ek (k = 1 to 5): the bits already decided, and trial bit 5-k
  function automatic logic [5:0] trial_code(input logic [5:0] wanted, input int k);
    int trial;
    int decided;
    trial   = 16 >> (k - 1);
    decided = int'(wanted[4:0]) & ~(2 * trial - 1);
    return {wanted[5], 5'(decided | trial)};
  endfunction

  task automatic check_trim_residue(input int offset);
    if (offset > FULL_NV || offset < -FULL_NV)
      return;
    if (offset > 0)
      check(residue_nv > 0 && residue_nv <= LSB_NV,
            $sformatf("trim residue %s, expected above 0 and at most one LSB", millivolts(residue_nv)));
    else
      check(residue_nv <= 0 && residue_nv > -LSB_NV,
            $sformatf("trim residue %s, expected at most 0 and within one LSB", millivolts(residue_nv)));
  endtask

  task automatic check_mission_residue(input int offset);
    if (offset <= REACH_NV && offset >= -REACH_NV)
      check(residue_nv <= LSB_NV / 2 && residue_nv >= -LSB_NV / 2,
            $sformatf("mission residue %s, expected within half an LSB", millivolts(residue_nv)));
    else
      check(offset > 0 ? residue_nv > 0 : residue_nv < 0,
            $sformatf("mission residue %s beyond full scale has the wrong sign", millivolts(residue_nv)));
  endtask

  // one search, edge by edge, then the fuses and mission mode
  // start_clocks counts the rising edges from S on that sample start high
  task automatic search(input int offset, input int start_clocks = 10, input bit late_open = 1'b0,
                        input bit blow_in_hold = 1'b0, input int reset_at = -1);
    logic [5:0] wanted;
    int fall_at;
    int last;

    wanted  = expected_code(offset);
    fall_at = start_clocks + 1 > 8 ? start_clocks + 1 : 8;
    last    = fall_at + 2;
    scene   = $sformatf("offset %s", millivolts(offset));

    for (int index = 0; index <= last; index++) begin

      // inputs, half a period away from the sampling edge
      @(negedge clk);
      if (index == 0) begin
        offset_nv   = offset;
        // the closed-loop det reads against the sign decision, so a sign read too early shows
        det_mission = offset <= 0;
        open_ns     = late_open ? LATE_OPEN_NS : 0;
        fuse_code   = 6'b0;
      end
      start = index < start_clocks;
      if (blow_in_hold && index >= 8 && index <= 13)
        fuse_code[13 - index] = code_out[13 - index];
      if (index == fall_at + 1)
        fuse_code = code_out;

      @(posedge clk);
      #(SAMPLE);

      // S
      if (index == 0) begin
        expect_bit("trim_en at S", trim_en, 1'b0);
        expect_code("code at S", code, fuse_code);

      // E0
      end else if (index == 1) begin
        expect_bit("trim_en at E0", trim_en, 1'b1);
        expect_bit("done at E0", done, 1'b0);
        expect_code("code at E0", code, 6'b0);
        expect_code("code_out at E0", code_out, 6'b0);

      // E1 to E5
      end else if (index <= 6) begin
        expect_bit($sformatf("trim_en at E%0d", index - 1), trim_en, 1'b1);
        expect_bit($sformatf("done at E%0d", index - 1), done, 1'b0);
        expect_code($sformatf("code at E%0d", index - 1), code, trial_code(wanted, index - 1));
        expect_code($sformatf("code_out at E%0d", index - 1), code_out, 6'b0);

      // E6 and the hold
      end else if (index < fall_at) begin
        expect_bit($sformatf("trim_en at E%0d", index - 1), trim_en, 1'b1);
        expect_bit($sformatf("done at E%0d", index - 1), done, 1'b1);
        expect_code($sformatf("code at E%0d", index - 1), code, wanted);
        expect_code($sformatf("code_out at E%0d", index - 1), code_out, wanted);
        if (index == 7)
          check_trim_residue(offset);

      // mission mode
      end else begin
        expect_bit($sformatf("trim_en at E%0d", index - 1), trim_en, 1'b0);
        expect_bit($sformatf("done at E%0d", index - 1), done, 1'b1);
        expect_code($sformatf("code at E%0d", index - 1), code, fuse_code);
        expect_code($sformatf("code_out at E%0d", index - 1), code_out, wanted);
        if (index == last) begin
          expect_code("fused code", fuse_code, wanted);
          check_mission_residue(offset);
        end
      end

      if (index == reset_at)
        return;
    end
  endtask

  task automatic expect_reset_outputs(input string when);
    expect_bit({"trim_en ", when}, trim_en, 1'b0);
    expect_bit({"done ", when}, done, 1'b0);
    expect_code({"code_out ", when}, code_out, 6'b0);
    expect_code({"code ", when}, code, fuse_code);
  endtask

  // reset 3 us after edge index reset_at of a search, then a fresh search
  task automatic reset_in_search(input int offset, input int reset_at, input bit start_at_release,
                                 input int next_offset);
    search(offset, 16, 1'b0, 1'b0, reset_at);
    #(2us);
    rst_n = 1'b0;
    #(100ns);
    expect_reset_outputs("100 ns into reset");

    for (int value = 5; value < 64; value += 29) begin
      fuse_code = value;
      #(100ns);
      expect_reset_outputs("after a fuse change in reset");
    end

    repeat (2) begin
      @(negedge clk);
      start = start_at_release;
      @(posedge clk);
      #(SAMPLE);
      expect_reset_outputs("with the clock running in reset");
    end

    #(4us);
    rst_n = 1'b1;
    search(next_offset);
  endtask

  int beyond_list[5] = '{
    31 * LSB_NV + LSB_NV / 2,
    32 * LSB_NV + 1,
    40 * LSB_NV,
    100 * LSB_NV,
    1000 * LSB_NV
  };

  int late_list[7] = '{
    1,
    LSB_NV / 20,
    LSB_NV + LSB_NV / 2,
    16 * LSB_NV - 1,
    16 * LSB_NV + 1,
    30 * LSB_NV + LSB_NV / 2,
    40 * LSB_NV
  };

  initial begin
    #(1s);
    $fatal(1, "trim_logic_tb is still running after 1 s of simulated time");
  end

  initial begin
    #(1us);
    rst_n = 1'b0;
    @(posedge clk);
    #(5us);
    rst_n = 1'b1;
    armed = 1'b1;

    // mission mode before any search
    scene = "mission mode after reset";
    for (int value = 0; value < 64; value++) begin
      @(negedge clk);
      fuse_code = value;
      @(posedge clk);
      #(SAMPLE);
      expect_bit("trim_en", trim_en, 1'b0);
      expect_bit("done", done, 1'b0);
      expect_code("code", code, fuse_code);
      expect_code("code_out", code_out, 6'b0);
    end

    // the whole range in tenths of an LSB
    for (int tenths = -315; tenths <= 315; tenths++)
      search(tenths * (LSB_NV / 10));

    // 1 nV either side of every code boundary
    for (int magnitude = 0; magnitude <= 32; magnitude++) begin
      search(magnitude * LSB_NV - 1);
      search(magnitude * LSB_NV + 1);
      search(-magnitude * LSB_NV - 1);
      search(-magnitude * LSB_NV + 1);
    end

    // beyond full scale
    foreach (beyond_list[i]) begin
      search(beyond_list[i]);
      search(-beyond_list[i]);
    end

    // det keeps its closed-loop value until just before E1
    foreach (late_list[i]) begin
      search(late_list[i], 10, 1'b1);
      search(-late_list[i], 10, 1'b1);
    end

    // start held past done while the fuses are blown, and start for one clock
    for (int tenths = -325; tenths <= 325; tenths += 65) begin
      search(tenths * (LSB_NV / 10), 16, 1'b0, 1'b1);
      search(tenths * (LSB_NV / 10), 1);
    end

    // reset at E0, E2, E6 and in the hold, released with start low and high
    reset_in_search(7 * LSB_NV + LSB_NV / 3, 1, 1'b0, -9 * LSB_NV - LSB_NV / 4);
    reset_in_search(-20 * LSB_NV - LSB_NV / 2, 3, 1'b1, 20 * LSB_NV + LSB_NV / 2);
    reset_in_search(LSB_NV / 5, 7, 1'b0, -LSB_NV / 5);
    reset_in_search(-31 * LSB_NV, 10, 1'b1, 3 * LSB_NV);

    scene = "end";
    repeat (3) @(posedge clk);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
