// Self-checking testbench of the converter model: codes, frame timing, power-down and reset.
`timescale 1ns/1ps

`ifndef CONTROLLER
`define CONTROLLER dut.controller
`endif

module logic_tb;

  localparam real PERIOD = 76.92;
  localparam real VREF = 1.5;
  localparam real LSB = 2.0 * VREF / 1024.0;
  localparam real COMMON = 0.75;
  localparam int FRAME = 13;
  localparam int TIMEOUT_CLOCKS = 40000;
  localparam int PRINTED = 40;          // failure messages printed before the rest are only counted

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pd = 1'b1;
  real vinp = COMMON;
  real vinn = COMMON;
  logic [9:0] data;
  logic valid;
  logic idle;

  integer checks = 0;
  integer failures = 0;
  integer unknown_outputs = 0;
  integer conversions = 0;

  always #(PERIOD / 2) clk = ~clk;

  brasar_model dut (.clk, .rst_n, .pd, .vinp, .vinn, .data, .valid, .idle);

  // CODES
  function automatic integer ideal_code(input real vd);
    real level;
    level = $floor(512.0 + vd / LSB);
    if (level < 0.0)
      return 0;
    if (level > 1023.0)
      return 1023;
    return $rtoi(level);
  endfunction

  function automatic real code_middle(input integer code);
    return (code - 512 + 0.5) * LSB;
  endfunction

  // RESULTS
  task automatic fail(input string what);
    failures++;
    if (failures <= PRINTED)
      $display("FAIL at %0.2f ns: %s", $realtime, what);
    if (failures == PRINTED)
      $display("further failures are counted only");
  endtask

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1)
      fail(what);
  endtask

  task automatic report;
    $display("conversions = %0d", conversions);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
  endtask

  // REFERENCE FRAME
  // position is the clock of the frame that the last rising edge started, or
  // -1 while halted by reset or power-down. pd_edges counts the rising edges
  // with pd high since the entry began, and a reset counts as the first. The
  // bottom plates are grounded on the second, and idle rises on the falling
  // edge after it. The sample is the input at the falling edge of clock 1,
  // where the top plates open.
  integer position = -1;
  integer pd_edges = 0;
  logic idle_expected = 1'b0;
  logic valid_expected = 1'b0;
  logic [9:0] data_expected = '0;
  logic edge_expected = 1'b1;
  logic watching = 1'b0;                // from the first assertion of reset
  real driven_vd = 0.0;
  real sampled_vd = 0.0;

  always @(posedge clk) begin
    edge_expected = !(pd && idle_expected);
    if (rst_n) begin
      if (pd) begin
        position = -1;
        pd_edges++;
      end else begin
        position = (position < 0 || position == FRAME - 1) ? 0 : position + 1;
        pd_edges = 0;
        idle_expected = 1'b0;
      end
    end
    valid_expected = position == FRAME - 1;
    if (valid_expected) begin
      data_expected = 10'(ideal_code(sampled_vd));
      if (watching)
        conversions++;
    end
  end

  always @(negedge clk) begin
    if (rst_n && pd_edges >= 2)
      idle_expected = 1'b1;
    if (position == 1)
      sampled_vd = driven_vd;
  end

  logic reset_seen = 1'b0;

  always @(negedge rst_n) begin
    watching = 1'b1;
    reset_seen = 1'b1;
    position = -1;
    pd_edges = 1;
    idle_expected = 1'b0;
    valid_expected = 1'b0;
    data_expected = '0;
  end

  // INPUT
  // Each conversion's target is driven during clock 1 only. Clock 0 holds one
  // other code, and the input leaves the target 5 ns after the top plates
  // open, so a conversion that samples at any other instant reads a wrong code.
  real target_vd = 0.0;

  task automatic drive(input real vd);
    driven_vd = vd;
    vinp = COMMON + vd / 2.0;
    vinn = COMMON - vd / 2.0;
  endtask

  function automatic real decoy(input real vd, input integer shift);
    return code_middle((ideal_code(vd) + shift) % 1024);
  endfunction

  always @(posedge clk) begin
    #1;
    if (position == 1)
      drive(target_vd);
    else if (position == 0)
      drive(decoy(target_vd, 512));
  end

  always @(negedge clk)
    if (position == 1) begin
      #5;
      drive(decoy(target_vd, 256));
    end

  // OUTPUT CHECKS
  // 1 ns after every edge of clk: data, valid and idle against the reference,
  // one edge of the controller's clock for each edge of clk unless the gate
  // holds it, data changing only with valid (or reset), and no unknown
  // output of the model or switch control of the controller.
  integer controller_edges = 0;
  integer controller_edges_before = 0;
  integer data_changes = 0;

  always @(posedge `CONTROLLER.clk) controller_edges++;
  always @(data) data_changes++;

  task automatic check_known(input logic [63:0] value, input integer width, input string name);
    logic [63:0] mask;
    mask = (64'd1 << width) - 64'd1;
    if ($isunknown(value & mask)) begin
      unknown_outputs++;
      if (unknown_outputs <= PRINTED)
        $display("UNKNOWN at %0.2f ns: %s %b", $realtime, name, value[10:0]);
    end
  endtask

  task automatic check_outputs_known;
    check_known(64'(data), 10, "data");
    check_known(64'(valid), 1, "valid");
    check_known(64'(idle), 1, "idle");
    check_known(64'(`CONTROLLER.trk), 1, "trk");
    check_known(64'(`CONTROLLER.top), 1, "top");
    check_known(64'(`CONTROLLER.shrt), 1, "shrt");
    check_known(64'(`CONTROLLER.vcm), 1, "vcm");
    check_known(64'(`CONTROLLER.pdn), 1, "pdn");
    check_known(64'(`CONTROLLER.cmp), 1, "cmp");
    check_known(64'(`CONTROLLER.cmp_rst), 1, "cmp_rst");
    check_known(64'(`CONTROLLER.p_hi), 11, "p_hi");
    check_known(64'(`CONTROLLER.p_lo), 11, "p_lo");
    check_known(64'(`CONTROLLER.n_hi), 11, "n_hi");
    check_known(64'(`CONTROLLER.n_lo), 11, "n_lo");
  endtask

  always @(clk) begin
    #1;
    if (watching) begin
      check_outputs_known;
      check(valid === valid_expected,
            $sformatf("valid %b in clock %0d of the frame", valid, position));
      check(data === data_expected,
            $sformatf("data %0d, expected %0d (clock %0d)", data, data_expected, position));
      check(idle === idle_expected, $sformatf("idle %b, expected %b", idle, idle_expected));
      if (clk) begin
        check(controller_edges - controller_edges_before == (edge_expected ? 1 : 0),
              $sformatf("%0d rising edges of the controller's clock, expected %0d",
                        controller_edges - controller_edges_before, edge_expected));
        check(data_changes == 0 || reset_seen || (valid_expected && data_changes == 1),
              $sformatf("data changed %0d times without valid", data_changes));
      end else
        check(data_changes == 0 || reset_seen, "data changed on a falling edge");
    end
    controller_edges_before = controller_edges;
    data_changes = 0;
    reset_seen = 1'b0;
  end

  always @(negedge rst_n) begin
    #1;
    check_outputs_known;
    check(valid === 1'b0 && data === '0 && idle === 1'b0, "outputs not cleared by reset");
  end

  // STIMULUS
  // pd and rst_n change as the island's registers would drive them: pd 2 ns
  // after a rising edge of clk, rst_n released 5 ns after a falling edge.

  // Returns 0.5 ns after the rising edge that starts the clock. Reading
  // position at the edge itself races the reference, which Icarus then runs
  // before or after this task from one edge to the next.
  task automatic wait_clock(input integer clock);
    do begin
      @(posedge clk);
      #0.5;
    end while (position != clock);
  endtask

  // Converts vd in the next frame that reaches clock 1, and returns after its valid.
  task automatic convert(input real vd);
    target_vd = vd;
    wait_clock(1);
    wait_clock(FRAME - 1);
    #1.5;
  endtask

  task automatic release_reset;
    @(negedge clk);
    #5 rst_n = 1'b1;
  endtask

  task automatic sleep_from(input integer clock, input logic on_falling_edge, input integer length);
    wait_clock(clock);
    if (on_falling_edge)
      @(negedge clk);
    else
      #1.5;
    pd = 1'b1;
    repeat (length) @(posedge clk);
    #2 pd = 1'b0;
  endtask

  task automatic reset_in(input integer clock, input real delay, input real width);
    wait_clock(clock);
    #(delay - 0.5) rst_n = 1'b0;
    #(width);
    release_reset;
  endtask

  integer index;
  integer clock;
  integer falling_entries [3] = '{1, 6, 12};
  integer reset_clocks [8] = '{0, 1, 1, 2, 5, 9, 11, 12};
  real reset_delays [8] = '{3.0, 7.0, 45.0, 15.0, 19.0, 50.0, 27.0, 31.0};   // ns after the rising edge

  initial begin
    // POWER-UP
    // Every register starts unknown, with pd high and the clock running.
    repeat (3) @(posedge clk);
    #20 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    release_reset;
    repeat (6) @(posedge clk);
    #2 pd = 1'b0;
    convert(code_middle(700));
    convert(code_middle(300));

    // EVERY CODE
    // A scrambled order, so that consecutive codes differ in many bits.
    for (index = 0; index < 1024; index++)
      convert(code_middle((index * 397 + 5) % 1024));

    // FULL SCALE AND BEYOND
    convert(-1.5);
    convert(1.5);
    convert(-1.55);
    convert(1.55);
    convert(-1.8);
    convert(1.8);
    convert(code_middle(1));
    convert(code_middle(1022));

    // POWER-DOWN IN EVERY CLOCK
    for (clock = 0; clock < FRAME; clock++) begin
      target_vd = code_middle(800 - 47 * clock);
      sleep_from(clock, 1'b0, 3 + clock % 5);
      convert(target_vd);
      convert(code_middle(40 + 71 * clock));
    end

    // POWER-DOWN ON A FALLING EDGE
    for (index = 0; index < 3; index++) begin
      clock = falling_entries[index];
      target_vd = code_middle(150 + 300 * index);
      sleep_from(clock, 1'b1, 5);
      convert(target_vd);
    end

    // SHORT POWER-DOWN
    // One edge with pd high halts the frame, a second grounds the plates and
    // closes the pull-downs, and the first edge with pd low starts clock 0.
    for (index = 1; index <= 3; index++) begin
      target_vd = code_middle(1000 - 200 * index);
      sleep_from(4 + index, 1'b0, index);
      convert(target_vd);
    end

    // RESET IN A FRAME
    // Clock 1 is hit before and after the top plates open.
    for (index = 0; index < 8; index++) begin
      target_vd = code_middle(90 + 123 * index);
      reset_in(reset_clocks[index], reset_delays[index], index % 2 ? 3 * PERIOD : 100.0);
      convert(target_vd);
      convert(code_middle(1023 - 90 - 123 * index));
    end

    // RESET WHILE ASLEEP
    target_vd = code_middle(611);
    wait_clock(7);
    #1.5 pd = 1'b1;
    repeat (6) @(posedge clk);
    #10 rst_n = 1'b0;
    #(3 * PERIOD);
    release_reset;
    repeat (6) @(posedge clk);
    @(negedge clk);
    #3 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    repeat (8) @(posedge clk);
    #2 pd = 1'b0;
    convert(target_vd);

    // RESET WITH POWER-DOWN
    // pd rises as rst_n falls, then a reset held while pd is high.
    for (clock = 3; clock < FRAME; clock += 6) begin
      target_vd = code_middle(222 + 50 * clock);
      wait_clock(clock);
      #1.5;
      pd = 1'b1;
      rst_n = 1'b0;
      #100;
      release_reset;
      repeat (5) @(posedge clk);
      #2 pd = 1'b0;
      convert(target_vd);
    end
    target_vd = code_middle(2);
    wait_clock(10);
    #1.5 pd = 1'b1;
    repeat (2) @(posedge clk);
    #4 rst_n = 1'b0;
    repeat (8) @(posedge clk);
    release_reset;
    repeat (4) @(posedge clk);
    #2 pd = 1'b0;
    convert(target_vd);

    // FREE-RUNNING AGAIN
    convert(code_middle(512));
    convert(code_middle(511));

    report;
    $finish;
  end

  initial begin
    repeat (TIMEOUT_CLOCKS) @(posedge clk);
    fail("time-out");
    report;
    $finish;
  end

endmodule
