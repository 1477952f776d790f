// Converts each input of a file once in steady state on brasar_model and writes one code a line.
`timescale 1ns/1ps
module brasar_servo_tb;

  localparam real PERIOD = 76.923;
  localparam int MOST_INPUTS = 4096;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  real vinp = 0.75;
  real vinn = 0.75;
  logic [9:0] data;
  logic valid, idle;

  real inputs [MOST_INPUTS];
  int count;

  always #(PERIOD / 2) clk = ~clk;

  brasar_model converter (.clk, .rst_n, .pd, .vinp, .vinn, .data, .valid, .idle);

  task automatic apply(input real volts);
    vinp = 0.75 + volts / 2.0;
    vinn = 0.75 - volts / 2.0;
  endtask

  initial begin
    string input_path, code_path, line, word;
    integer file, fields;
    real volts;

    if (!$value$plusargs("inputs=%s", input_path) || !$value$plusargs("codes=%s", code_path))
      $fatal(1, "brasar_servo_tb: give +inputs=FILE and +codes=FILE");

    // INPUTS
    file = $fopen(input_path, "r");
    if (file == 0)
      $fatal(1, "brasar_servo_tb: cannot open %s", input_path);
    count = 0;
    while ($fgets(line, file) > 0) begin
      if ($sscanf(line, "%s", word) < 1)
        continue;
      fields = $sscanf(line, "%g", volts);
      if (fields != 1)
        $fatal(1, "brasar_servo_tb: %s line %0d is not a number: %s", input_path, count + 1, line);
      if (count == MOST_INPUTS)
        $fatal(1, "brasar_servo_tb: %s holds more than %0d inputs", input_path, MOST_INPUTS);
      inputs[count] = volts;
      count++;
    end
    $fclose(file);
    if (count == 0)
      $fatal(1, "brasar_servo_tb: %s holds no input", input_path);

    // CONVERSIONS
    // The first conversion after reset is discarded. data is read on the
    // falling edge after valid rises, to keep clear of the flops' own update,
    // and the next input is applied there, a clock before its frame samples it.
    apply(inputs[0]);
    #(PERIOD * 1.25) rst_n = 1'b1;
    @(posedge valid);
    file = $fopen(code_path, "w");
    if (file == 0)
      $fatal(1, "brasar_servo_tb: cannot write %s", code_path);
    for (int index = 0; index < count; index++) begin
      @(negedge clk);
      apply(inputs[index]);
      @(posedge valid);
      @(negedge clk);
      $fdisplay(file, "%0d", data);
    end
    $fclose(file);
    $finish;
  end

endmodule
