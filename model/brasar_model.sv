// Real-number model of brasar around its own controller, with the charge balance of both DAC sides.
`timescale 1ns/1ps
module brasar_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  real        vinp,
  input  real        vinn,
  output logic [9:0] data,
  output logic       valid,
  output logic       idle
);

  localparam int BITS = 11;        // bits 9 to 0 and the dummy, index 10
  localparam int PARAMETERS = 2 * BITS + 7;

  // PARAMETERS
  real    cap_p [BITS];            // fF
  real    cap_n [BITS];
  real    ctop_p;                  // top-plate parasitic to vss, fF
  real    ctop_n;
  real    offset;                  // V, inp - inn at which the comparator flips
  real    kickback;                // V of threshold for each unit of vref share, side n less side p
  real    noise_sigma;             // V rms a decision
  real    msb_tau;                 // ns
  real    vref;                    // V
  integer noise_seed;

  // CONTROLLER AND ITS CLOCK GATE
  logic gate_enable = 1'b1;
  logic clk_gated;
  logic comp = 1'b0;
  logic trk, top, shrt, vcm_on, pdn, cmp, cmp_rst;
  logic [10:0] p_hi, p_lo, n_hi, n_lo;

  always_latch if (!clk) gate_enable = !(pd && idle);
  assign clk_gated = clk && gate_enable;

  sar_ctrl controller (
    .clk(clk_gated), .rst_n, .pd, .comp, .idle, .trk, .top, .shrt, .vcm(vcm_on), .pdn,
    .cmp, .cmp_rst, .p_hi, .p_lo, .n_hi, .n_lo, .data, .valid
  );

  // PARAMETER FILE
  function automatic string parameter_name(input int index);
    if (index == 10)
      return "cpd_ff";
    if (index < BITS)
      return $sformatf("cp%0d_ff", index);
    if (index == BITS + 10)
      return "cnd_ff";
    if (index < 2 * BITS)
      return $sformatf("cn%0d_ff", index - BITS);
    case (index - 2 * BITS)
      0: return "ctop_p_ff";
      1: return "ctop_n_ff";
      2: return "offset_mv";
      3: return "kickback_mv";
      4: return "noise_mv";
      5: return "msb_tau_ns";
      default: return "vref_v";
    endcase
  endfunction

  task automatic read_parameters(input string path);
    integer file, fields, line_number, index, found;
    string line, name, equals, extra;
    real value;
    real values [PARAMETERS];
    bit seen [PARAMETERS];

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "brasar_model: cannot open parameter file %s", path);
    foreach (seen[i]) seen[i] = 1'b0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      if (line.len() > 0 && line[line.len() - 1] == "\n")
        line = line.substr(0, line.len() - 2);
      if ($sscanf(line, "%s", name) < 1)
        continue;
      fields = $sscanf(line, "%s %s %g %s", name, equals, value, extra);
      if (fields != 3 || equals != "=")
        $fatal(1, "brasar_model: %s line %0d is not 'name = value': %s", path, line_number, line);
      found = -1;
      for (index = 0; index < PARAMETERS; index++)
        if (name == parameter_name(index))
          found = index;
      if (found < 0)
        $fatal(1, "brasar_model: %s line %0d names an unknown parameter %s", path, line_number, name);
      if (seen[found])
        $fatal(1, "brasar_model: %s gives %s twice", path, name);
      seen[found] = 1'b1;
      values[found] = value;
    end
    $fclose(file);
    for (index = 0; index < PARAMETERS; index++)
      if (!seen[index])
        $fatal(1, "brasar_model: %s has no value for %s", path, parameter_name(index));

    for (index = 0; index < BITS; index++) begin
      cap_p[index] = values[index];
      cap_n[index] = values[BITS + index];
      if (cap_p[index] <= 0.0 || cap_n[index] <= 0.0)
        $fatal(1, "brasar_model: %s gives bit %0d a capacitance that is not positive", path, index);
    end
    ctop_p = values[2 * BITS];
    ctop_n = values[2 * BITS + 1];
    offset = values[2 * BITS + 2] * 1e-3;
    kickback = values[2 * BITS + 3] * 1e-3;
    noise_sigma = values[2 * BITS + 4] * 1e-3;
    msb_tau = values[2 * BITS + 5];
    vref = values[2 * BITS + 6];
    if (ctop_p < 0.0 || ctop_n < 0.0 || noise_sigma < 0.0 || msb_tau < 0.0 || vref <= 0.0)
      $fatal(1, "brasar_model: %s gives a negative parasitic, noise or time constant, or no vref", path);
  endtask

  initial begin
    string path;
    for (int index = 0; index < 10; index++) begin
      cap_p[index] = 2.0 ** index;
      cap_n[index] = 2.0 ** index;
    end
    cap_p[10] = 1.0;
    cap_n[10] = 1.0;
    ctop_p = 0.0;
    ctop_n = 0.0;
    offset = 0.0;
    kickback = 0.0;
    noise_sigma = 0.0;
    msb_tau = 0.0;
    vref = 1.5;
    if (!$value$plusargs("seed=%d", noise_seed))
      noise_seed = 1;
    if ($value$plusargs("params=%s", path))
      read_parameters(path);
  end

  // SAMPLED INPUT
  // Top plates and the short open on the same edge, so each side's top-plate
  // charge is fixed there with every bottom plate at its input and the top at vcm:
  //   Q = sum(C_i) (vcm - vin) + C_top vcm
  real vcm;
  real held_p, held_n;
  real total_p, total_n;
  real charge_p, charge_n;

  assign vcm = vref / 2.0;

  always @(negedge top) begin
    held_p = vinp;
    held_n = vinn;
    total_p = 0.0;
    total_n = 0.0;
    for (int index = 0; index < BITS; index++) begin
      total_p += cap_p[index];
      total_n += cap_n[index];
    end
    charge_p = total_p * (vcm - held_p) + ctop_p * vcm;
    charge_n = total_n * (vcm - held_n) + ctop_n * vcm;
  end

  // SETTLING OF THE MSB TRIAL
  // The MSB trial moves every bottom plate from the held input to a rail, and
  // the comparator decides half a clock later (38.5 ns at 13 MHz), so each
  // plate still lacks residue = exp(-t_decision / msb_tau) of its step there.
  // msb_tau is the MSB plate's time constant from the dac_settling bench.
  // Later trials move few plates by little and are taken as settled.
  realtime switched_at = 0.0;
  bit first_trial = 1'b0;

  always @(p_hi or p_lo or n_hi or n_lo)
    switched_at = $realtime;

  always @(negedge top)
    first_trial = 1'b1;

  // TOP PLATES
  // Charge balance of one side, Q = sum C_i (V_top - V_i) + C_top V_top, so
  //   V_top = (Q + sum C_i V_i) / (sum C_i + C_top)
  // with V_i at vref (hi), vss (lo) or still at the held input (drivers off).
  // The functions are static and inline the plate because Icarus runs them
  // several times faster so.
  function real top_p_voltage(input real residue);
    real pull, target;
    pull = 0.0;
    for (int index = 0; index < BITS; index++) begin
      target = p_hi[index] ? vref : (p_lo[index] ? 0.0 : held_p);
      pull += cap_p[index] * (target + residue * (held_p - target));
    end
    return (charge_p + pull) / (total_p + ctop_p);
  endfunction

  function real top_n_voltage(input real residue);
    real pull, target;
    pull = 0.0;
    for (int index = 0; index < BITS; index++) begin
      target = n_hi[index] ? vref : (n_lo[index] ? 0.0 : held_n);
      pull += cap_n[index] * (target + residue * (held_n - target));
    end
    return (charge_n + pull) / (total_n + ctop_n);
  endfunction

  // COMPARATOR
  // Box-Muller on the model's own seed, one draw a decision.
  function real gaussian();
    real first, second;
    first = ($unsigned($random(noise_seed)) + 1.0) / 4294967297.0;
    second = ($unsigned($random(noise_seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
  endfunction

  // KICKBACK
  // The comparator's kickback lands on the floating top plates, and each side's
  // drivers pull their plates back, the pfets of the plates on vref at another
  // rate than the nfets of those on vss. The threshold therefore moves with the
  // difference of the two sides' shares of capacitance on vref:
  //   threshold = offset + kickback (share_n - share_p)
  // which is zero at every midscale trial and a gain error elsewhere.
  function real vref_share_difference();
    real share;
    share = 0.0;
    for (int index = 0; index < BITS; index++)
      share += (n_hi[index] ? cap_n[index] / total_n : 0.0) - (p_hi[index] ? cap_p[index] / total_p : 0.0);
    return share;
  endfunction

  real top_p_volts, top_n_volts, residue, noise, threshold;

  // A tie keeps the bit, so an input exactly on an ideal edge converts to the
  // code above it, as floor(512 + vd / LSB) does.
  always @(posedge cmp or posedge cmp_rst) begin
    if (cmp_rst) begin
      comp <= 1'b0;
    end else begin
      residue = first_trial && msb_tau > 0.0 ? $exp(-($realtime - switched_at) / msb_tau) : 0.0;
      first_trial = 1'b0;
      top_p_volts = top_p_voltage(residue);
      top_n_volts = top_n_voltage(residue);
      threshold = offset + (kickback != 0.0 ? kickback * vref_share_difference() : 0.0);
      noise = noise_sigma > 0.0 ? noise_sigma * gaussian() : 0.0;
      comp <= top_n_volts - top_p_volts - threshold + noise >= 0.0;
    end
  end

endmodule
