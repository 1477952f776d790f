// Self-checking testbench of sar_ctrl: conversions, entry by power-down and by reset, release.
`timescale 1ns/1ps
module sar_ctrl_tb;

  localparam real PERIOD = 76.923;

  logic clk = 1'b0;
  logic rst_n;
  logic pd = 1'b0;
  logic comp;
  logic gate_enable = 1'b1;
  logic gclk;
  integer target = 0;
  integer failures = 0;
  integer checks = 0;
  integer edges;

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

  // WATCHES
  // From the first release of reset no output is ever unknown. Each switch
  // control is the XOR of a rising-edge and a falling-edge flop, and it can
  // glitch only where both flops of its pair change at one instant. idle is
  // an AND, which can glitch only where its two inputs move apart at one
  // instant. The instant reset falls is left out: reset forces both flops of
  // a pair at once, so a control can pulse there for the skew between them.
  logic [64:0] outputs;
  logic watching = 1'b0;
  realtime rise_changed [4];
  realtime fall_changed [4];
  realtime halted_changed = -1.0;
  realtime pdn_changed = -1.0;
  realtime reset_fell = -1.0;
  assign outputs = {idle, trk, top, shrt, vcm, pdn, cmp, cmp_rst, p_hi, p_lo, n_hi, n_lo, data, valid};

  always @(negedge rst_n) reset_fell = $realtime;

  always @(outputs)
    if (watching && $isunknown(outputs)) begin
      failures++;
      $display("FAIL at %0t ns: unknown output %b", $time, outputs);
    end

  for (genvar index = 0; index < 4; index++) begin : pair_watch
    initial begin
      rise_changed[index] = -1.0;
      fall_changed[index] = -1.0;
    end
    always @(dut.edge_rise[index]) begin
      rise_changed[index] = $realtime;
      if (watching && fall_changed[index] == $realtime && reset_fell != $realtime) begin
        failures++;
        $display("FAIL at %0t ns: both flops of switch control %0d changed at once", $time, index);
      end
    end
    always @(dut.edge_fall[index]) begin
      fall_changed[index] = $realtime;
      if (watching && rise_changed[index] == $realtime && reset_fell != $realtime) begin
        failures++;
        $display("FAIL at %0t ns: both flops of switch control %0d changed at once", $time, index);
      end
    end
  end

  always @(dut.halted) begin
    if (watching && pdn_changed == $realtime && dut.halted != pdn) begin
      failures++;
      $display("FAIL at %0t ns: halted and pdn moved apart at once, idle can glitch", $time);
    end
    halted_changed = $realtime;
  end
  always @(pdn) begin
    if (watching && halted_changed == $realtime && dut.halted != pdn) begin
      failures++;
      $display("FAIL at %0t ns: halted and pdn moved apart at once, idle can glitch", $time);
    end
    pdn_changed = $realtime;
  end

  task automatic check(input logic condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  task automatic check_sleep_state(input string where);
    check(trk === 1'b0 && top === 1'b0 && vcm === 1'b0 && cmp === 1'b0, {where, ": switches open"});
    check(shrt === 1'b1 && cmp_rst === 1'b1, {where, ": short closed, latch reset"});
    check(pdn === 1'b1 && idle === 1'b1, {where, ": pull-downs closed"});
    check(p_hi === '0 && n_hi === '0 && p_lo === '1 && n_lo === '1, {where, ": every bottom plate to vss"});
  endtask

  // Samplers on, drivers off, short closed, pull-downs open, comparator in
  // reset. The top switches and the divider are open in the first step of an
  // entry and on in reset, which tracks as clock 0 does.
  task automatic check_samplers_on(input logic top_on, input string where);
    check(trk === 1'b1 && shrt === 1'b1 && top === top_on && vcm === top_on && cmp === 1'b0,
          {where, top_on ? ": samplers, short, top switches and divider on"
                         : ": samplers on, short closed, top switches open"});
    check(p_hi === '0 && p_lo === '0 && n_hi === '0 && n_lo === '0, {where, ": drivers off"});
    check(pdn === 1'b0 && idle === 1'b0 && cmp_rst === 1'b1, {where, ": pull-downs open, clock not gated"});
  endtask

  task automatic check_return_to_input(input string where);
    check_samplers_on(1'b0, where);
  endtask

  task automatic check_reset_state(input string where);
    check_samplers_on(1'b1, where);
  endtask

  // From the first rising edge that sees pd: one clock at the input,
  // bottom plates to vss on the next rising edge, pull-downs half a clock later.
  task automatic check_grounding(input string where);
    @(negedge clk);
    #0.5;
    check_return_to_input({where, ", first falling edge"});
    check_plates_grounded(where);
  endtask

  // The next rising edge with pd high grounds the bottom plates, and the
  // pull-downs close on the falling edge after it.
  task automatic check_plates_grounded(input string where);
    @(posedge clk);
    #0.5;
    check(trk === 1'b0 && shrt === 1'b1 && p_lo === '1 && n_lo === '1 && p_hi === '0 && n_hi === '0,
          {where, ": bottom plates to vss on the next rising edge"});
    check(top === 1'b0 && vcm === 1'b0, {where, ": top switches and divider open"});
    check(pdn === 1'b0, {where, ": pull-downs wait half a clock"});
    @(negedge clk);
    #0.5;
    check(pdn === 1'b1 && idle === 1'b1, {where, ": pull-downs half a clock later"});
  endtask

  // Releases pd at a falling edge and counts rising edges to tracking.
  task automatic release_and_count(input string where);
    @(negedge clk);
    pd = 1'b0;
    edges = 0;
    while (!trk || !top) begin
      @(posedge clk);
      edges++;
      #0.5;
    end
    check(edges == 1, $sformatf("%s: tracking starts %0d edges after release", where, edges));
    check(!pdn && shrt && top && vcm, {where, ": pull-downs open as tracking starts"});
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
  integer valid_rise_a;
  integer valid_rise_b;

  initial begin
    rst_n = 1'b0;
    #1;
    check_reset_state("reset at power-up");
    check(!$isunknown(outputs), "no unknown output in reset");
    #(3 * PERIOD);
    check_reset_state("reset held");
    @(negedge clk);
    rst_n = 1'b1;
    watching = 1'b1;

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
      check_return_to_input($sformatf("entry at clock %0d", clock_of_entry));
      check_grounding($sformatf("entry at clock %0d", clock_of_entry));
      repeat (5) @(posedge clk);
      check_sleep_state($sformatf("asleep after clock %0d", clock_of_entry));
      check(!gate_enable, "clock gated while asleep");
      release_and_count($sformatf("entry at clock %0d", clock_of_entry));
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
    check_return_to_input("entry on a falling edge");
    check_grounding("entry on a falling edge");
    repeat (3) @(posedge clk);
    check_sleep_state("asleep after entry on a falling edge");
    release_and_count("entry on a falling edge");
    target = 900;
    @(posedge valid);
    check(data === 10'd900, "code after entry on a falling edge");

    // RESET DURING CONVERSION
    // Reset falls at several points of clock k and stays low for 100 ns with pd
    // low, so the first edge after it starts a frame.
    for (clock_of_entry = 0; clock_of_entry < 13; clock_of_entry++) begin
      @(posedge trk);
      repeat (clock_of_entry) @(posedge clk);
      #(1 + 11 * (clock_of_entry % 7));
      rst_n = 1'b0;
      #0.1;
      check_reset_state($sformatf("reset in clock %0d", clock_of_entry));
      check(!valid && data === '0, $sformatf("reset in clock %0d: result cleared", clock_of_entry));
      #100;
      @(negedge clk);
      rst_n = 1'b1;
      @(posedge clk);
      #0.5;
      check(trk && top && shrt && vcm && !pdn, $sformatf("reset in clock %0d: first edge after it tracks", clock_of_entry));
      target = 100 + 61 * clock_of_entry;
      @(posedge valid);
      check(data === 10'(target), $sformatf("first code after reset in clock %0d", clock_of_entry));
    end

    // RESET PULSES WHILE ASLEEP
    // The clock gate opens for the pulse, the converter tracks, and the gate
    // closes again once the bottom plates are grounded and the pull-downs closed.
    @(posedge trk);
    repeat (4) @(posedge clk);
    #1 pd = 1'b1;
    repeat (6) @(posedge clk);
    check_sleep_state("asleep before a reset pulse");
    #20 rst_n = 1'b0;
    #0.1;
    check_reset_state("reset pulse while asleep");
    #100 rst_n = 1'b1;
    check_plates_grounded("reset pulse while asleep");
    repeat (2) @(posedge clk);
    check(!gate_enable, "reset pulse while asleep: clock gated again");
    #(20 * PERIOD);
    check_sleep_state("asleep 20 clocks after a reset pulse");

    // A second pulse, shorter than a clock.
    #7 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    #(10 * PERIOD);
    check_sleep_state("asleep after a 30 ns reset pulse");
    check(!gate_enable, "clock gated after a 30 ns reset pulse");
    release_and_count("release after reset pulses");
    target = 333;
    @(posedge valid);
    check(data === 10'd333, "code after reset pulses while asleep");

    // PD AND RESET TOGETHER
    for (clock_of_entry = 1; clock_of_entry < 13; clock_of_entry += 4) begin
      @(posedge trk);
      repeat (clock_of_entry) @(posedge clk);
      #5;
      pd = 1'b1;
      rst_n = 1'b0;
      #0.1;
      check_reset_state($sformatf("pd with reset in clock %0d", clock_of_entry));
      #100;
      @(negedge clk);
      rst_n = 1'b1;
      check_plates_grounded($sformatf("pd with reset in clock %0d", clock_of_entry));
      #(15 * PERIOD);
      check_sleep_state($sformatf("asleep after pd with reset in clock %0d", clock_of_entry));
      check(!gate_enable, "clock gated after pd with reset");
      release_and_count($sformatf("pd with reset in clock %0d", clock_of_entry));
      target = 1000 - 90 * clock_of_entry;
      @(posedge valid);
      check(data === 10'(target), $sformatf("first code after pd with reset in clock %0d", clock_of_entry));
    end

    // RESET HELD WHILE PD IS HIGH
    // The controller tracks with the clock running until reset rises.
    @(posedge trk);
    repeat (3) @(posedge clk);
    #1 pd = 1'b1;
    repeat (4) @(posedge clk);
    #3 rst_n = 1'b0;
    #(10 * PERIOD);
    check_reset_state("reset held while pd is high");
    check(gate_enable, "clock runs while reset is held");
    @(negedge clk);
    rst_n = 1'b1;
    check_plates_grounded("release of a held reset while pd is high");
    repeat (3) @(posedge clk);
    check_sleep_state("asleep after a held reset");
    release_and_count("release after a held reset");
    target = 1;
    @(posedge valid);
    check(data === 10'd1, "code after a held reset");

    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

  initial begin
    #(PERIOD * 13 * 120);
    $display("FAIL: time-out");
    $display("%0d passed, %0d failed", checks - failures, failures + 1);
    $finish;
  end

endmodule
