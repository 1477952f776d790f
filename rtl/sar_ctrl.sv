// Successive-approximation controller of brasar, with power-down as a state of its own.
module sar_ctrl (
  input  logic        clk,        // gated clock from the clock buffer
  input  logic        rst_n,
  input  logic        pd,
  input  logic        comp,       // 1: input above the DAC, keep the bit
  output logic        idle,
  output logic        trk,        // sampler gates
  output logic        top,        // top plates to vcm
  output logic        shrt,       // top-plate short
  output logic        vcm,        // common-mode divider
  output logic        pdn,        // top-plate and vcm pull-downs
  output logic        cmp,        // comparator clock, high to evaluate
  output logic        cmp_rst,
  output logic [10:0] p_hi,       // index 10 is the dummy unit
  output logic [10:0] p_lo,
  output logic [10:0] n_hi,
  output logic [10:0] n_lo,
  output logic [9:0]  data,
  output logic        valid
);

  localparam int LAST = 12;

  logic [3:0] count;
  logic [9:0] trial;
  logic       converting;

  // Each switch control that moves on both edges is the XOR of a rising-edge
  // and a falling-edge flop, and only one of the two changes on an edge, so
  // none of them can glitch. Bits: pdn, shrt, top, cmp.
  logic [3:0] edge_rise;
  logic [3:0] edge_fall;
  logic [3:0] after_rise;
  logic [3:0] after_fall;

  // NEXT STATE
  logic [3:0] count_next;
  logic [9:0] trial_next;
  logic       idle_next;
  logic       bit_decided;
  logic [3:0] bit_index;

  assign bit_index   = 4'(LAST - 1) - count;
  assign bit_decided = !idle && count >= 2 && count <= LAST - 1;

  always_comb begin
    idle_next  = pd;
    count_next = 4'd0;
    trial_next = '0;
    if (!pd && !idle) begin
      count_next = (count == LAST) ? 4'd0 : count + 4'd1;
      trial_next = trial;
      if (count == 1)
        trial_next = 10'b10_0000_0000;
      if (bit_decided) begin
        if (!comp)
          trial_next[bit_index] = 1'b0;
        if (bit_index != 0)
          trial_next[bit_index - 1] = 1'b1;
      end
      if (count == LAST)
        trial_next = '0;
    end
  end

  // RISING EDGE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      idle       <= 1'b1;
      count      <= '0;
      trial      <= '0;
      converting <= 1'b0;
      trk        <= 1'b0;
      p_hi       <= '0;
      p_lo       <= '1;
      n_hi       <= '0;
      n_lo       <= '1;
      data       <= '0;
      valid      <= 1'b0;
      edge_rise  <= 4'b1100;
    end else begin
      idle       <= idle_next;
      count      <= count_next;
      trial      <= trial_next;
      converting <= !idle_next && count_next >= 2;
      trk        <= !idle_next && count_next <= 1;
      edge_rise  <= edge_fall ^ after_rise;

      if (!idle_next && count_next >= 2) begin
        p_hi <= {1'b0, trial_next};
        p_lo <= {1'b1, ~trial_next};
        n_hi <= {1'b1, ~trial_next};
        n_lo <= {1'b0, trial_next};
      end else begin
        p_hi <= '0;
        p_lo <= {11{idle_next}};
        n_hi <= '0;
        n_lo <= {11{idle_next}};
      end

      valid <= !idle_next && count_next == LAST;
      if (!idle_next && count_next == LAST)
        data <= trial_next;
    end
  end

  // FALLING EDGE
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      edge_fall <= 4'b0000;
    else
      edge_fall <= edge_rise ^ after_fall;
  end

  // SWITCH CONTROLS
  // On entry the short closes on the same edge as the bottom plates go to
  // vss, and the pull-downs follow half a clock later, so both top plates
  // fall together and neither is kicked below vss.
  assign after_rise = {idle_next && idle,
                       idle_next || count_next <= 1,
                       !idle_next && count_next <= 1,
                       1'b0};
  assign after_fall = {idle,
                       idle || (trk && count == 0),
                       trk && count == 0,
                       converting && count <= LAST - 1};

  assign {pdn, shrt, top, cmp} = edge_rise ^ edge_fall;
  assign vcm     = top;
  assign cmp_rst = idle;

endmodule
