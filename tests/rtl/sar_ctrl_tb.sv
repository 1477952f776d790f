// Self-checking testbench of sar_ctrl: conversions, power-down entry at every clock, release.
`timescale 1ns/1ps
module sar_ctrl_tb;

  localparam real PERIOD = 76.923;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  logic comp;
  logic gate_enable = 1'b1;
  logic gclk;
  integer target = 0;
  integer failures = 0;
  integer checks = 0;

  logic idle, trk, top, shrt, vcm, pdn, cmp, cmp_rst, valid;
  logic [10:0] p_hi, p_lo, n_hi, n_lo;
  logic [9:0] data;

  // CLOCK AND ITS GATE
  // The gate latch is transparent while clk is low, as in the clock buffer.
  always #(PERIOD / 2) clk = ~clk;
  always_latch if (!clk) gate_enable = !(pd && idle);
  assign gclk = clk && gate_enable;

  // IDEAL COMPARATOR
  // Keeps the trial bit when the input code is at or above the DAC code.
  assign comp = target >= p_hi[9:0];

  sar_ctrl dut (
    .clk(gclk), .rst_n, .pd, .comp, .idle, .trk, .top, .shrt, .vcm, .pdn, .cmp, .cmp_rst,
    .p_hi, .p_lo, .n_hi, .n_lo, .data, .valid
  );

  task automatic check(input logic condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  task automatic check_sleep_state(input string where);
    check(trk === 1'b0 && top === 1'b0 && vcm === 1'b0 && cmp === 1'b0, {where, ": switches open"});
    check(shrt === 1'b1 && cmp_rst === 1'b1 && idle === 1'b1, {where, ": short closed, latch reset"});
    check(p_hi === '0 && n_hi === '0 && p_lo === '1 && n_lo === '1, {where, ": every bottom plate to vss"});
  endtask

  // Waits for the rising edge that starts clock 0 and checks the frame from there.
  task automatic convert_and_check(input integer code, input string where);
    target = code;
    @(posedge trk);
    #0.5;
    check(top && shrt && vcm && !pdn && !cmp && !cmp_rst, {where, ": tracking state"});
    check(p_hi === '0 && p_lo === '0 && n_hi === '0 && n_lo === '0, {where, ": drivers off while tracking"});
    @(negedge clk);
    #0.5;
    check(top && shrt, {where, ": top switches on through clock 0"});
    @(negedge clk);
    #0.5;
    check(!top && !shrt && !vcm && trk, {where, ": sampling instant at the falling edge of clock 1"});
    @(posedge valid);
    check(data === 10'(code), $sformatf("%s: code %0d read %0d", where, code, data));
  endtask

  integer clock_of_entry;
  integer edges;
  integer valid_rise_a;
  integer valid_rise_b;

  initial begin
    #(3 * PERIOD + 10);
    check(p_lo === '1 && pdn === 1'b1 && idle === 1'b1, "reset state");
    check(!$isunknown({idle, trk, top, shrt, vcm, pdn, cmp, cmp_rst, p_hi, p_lo, n_hi, n_lo, data, valid}),
          "no unknown output in reset");
    @(negedge clk);
    rst_n = 1'b1;

    // CONVERSIONS
    convert_and_check(0, "code 0");
    convert_and_check(1023, "code 1023");
    convert_and_check(511, "code 511");
    convert_and_check(512, "code 512");
    convert_and_check(341, "code 341");

    // CONVERSION RATE
    @(posedge valid);
    valid_rise_a = $rtoi($realtime / PERIOD + 0.5);
    @(posedge valid);
    valid_rise_b = $rtoi($realtime / PERIOD + 0.5);
    check(valid_rise_b - valid_rise_a == 13, $sformatf("valid every %0d clocks", valid_rise_b - valid_rise_a));

    // POWER-DOWN ENTRY AT EVERY CLOCK
    // pd rises just after the rising edge of clock k, so the next edge sees it.
    for (clock_of_entry = 0; clock_of_entry < 13; clock_of_entry++) begin
      @(posedge trk);
      repeat (clock_of_entry) @(posedge clk);
      #1 pd = 1'b1;
      @(posedge clk);
      #0.5;
      check(shrt && !trk && !top && p_lo === '1 && n_lo === '1 && p_hi === '0 && n_hi === '0,
            $sformatf("entry at clock %0d: short and bottom plates first", clock_of_entry));
      check(!pdn, $sformatf("entry at clock %0d: pull-downs wait half a clock", clock_of_entry));
      @(negedge clk);
      #0.5;
      check(pdn, $sformatf("entry at clock %0d: pull-downs after half a clock", clock_of_entry));
      repeat (5) @(posedge clk);
      check_sleep_state($sformatf("asleep after clock %0d", clock_of_entry));
      check(!gate_enable, "clock gated while asleep");
      @(negedge clk);
      pd = 1'b0;
      edges = 0;
      while (!trk) begin
        @(posedge clk);
        edges++;
        #0.5;
      end
      check(edges == 1, $sformatf("entry at clock %0d: tracking starts %0d edges after release", clock_of_entry, edges));
      check(!pdn && shrt && top, "pull-downs released as tracking starts");
      target = 700 - 37 * clock_of_entry;
      @(posedge valid);
      check(data === 10'(target), $sformatf("first code after entry at clock %0d", clock_of_entry));
    end

    // ENTRY ON A FALLING EDGE
    @(posedge trk);
    repeat (6) @(posedge clk);
    @(negedge clk);
    pd = 1'b1;
    @(posedge clk);
    #0.5;
    check(idle && shrt && !pdn, "entry on a falling edge");
    repeat (3) @(posedge clk);
    check_sleep_state("asleep after entry on a falling edge");
    @(negedge clk);
    pd = 1'b0;
    @(posedge clk);
    #0.5;
    check(trk, "first edge after release starts clock 0");
    target = 900;
    @(posedge valid);
    check(data === 10'd900, "code after entry on a falling edge");

    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

  initial begin
    #(PERIOD * 13 * 60);
    $display("FAIL: time-out");
    $display("%0d passed, %0d failed", checks - failures, failures + 1);
    $finish;
  end

endmodule
