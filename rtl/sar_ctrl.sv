// Successive-approximation controller of brasar, with power-down as a state of its own.
module sar_ctrl (
  input  logic        clk,        // gated clock from the clock buffer
  input  logic        rst_n,
  input  logic        pd,
  input  logic        comp,       // 1: input above the DAC, keep the bit
  output logic        idle,       // halted with the pull-downs closed, to the clock gate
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
  logic       halted;     // reset or power-down
  logic       grounded;   // bottom plates at vss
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
  logic       halted_next;
  logic       grounded_next;
  logic       bit_decided;
  logic [3:0] bit_index;

  assign bit_index     = 4'(LAST - 1) - count;
  assign bit_decided   = !halted && count >= 2 && count <= LAST - 1;
  assign grounded_next = pd && halted;

  always_comb begin
    halted_next = pd;
    count_next = 4'd0;
    trial_next = '0;
    if (!pd && !halted) begin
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
  // Reset lands in tracking, as every frame starts: samplers on, drivers off,
  // top plates held at vcm by the short, the top switches and the divider.
  // Like the end of a frame it is safe from any state, it needs no clock edge,
  // and no node floats however long rst_n stays low.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      halted     <= 1'b1;
      grounded   <= 1'b0;
      count      <= '0;
      trial      <= '0;
      converting <= 1'b0;
      trk        <= 1'b1;
      p_hi       <= '0;
      p_lo       <= '0;
      n_hi       <= '0;
      n_lo       <= '0;
      data       <= '0;
      valid      <= 1'b0;
      edge_rise  <= 4'b0110;
    end else begin
      halted     <= halted_next;
      grounded   <= grounded_next;
      count      <= count_next;
      trial      <= trial_next;
      converting <= !halted_next && count_next >= 2;
      trk        <= halted_next ? !halted : count_next <= 1;
      edge_rise  <= edge_fall ^ after_rise;

      if (!halted_next && count_next >= 2) begin
        p_hi <= {1'b0, trial_next};
        p_lo <= {1'b1, ~trial_next};
        n_hi <= {1'b1, ~trial_next};
        n_lo <= {1'b0, trial_next};
      end else begin
        p_hi <= '0;
        p_lo <= {11{grounded_next}};
        n_hi <= '0;
        n_lo <= {11{grounded_next}};
      end

      valid <= !halted_next && count_next == LAST;
      if (!halted_next && count_next == LAST)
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
  // Entry by power-down goes through tracking first. The samplers
  // take the bottom plates back to the input while the short brings both top
  // plates to the common mode, at the samplers' pace. The next rising edge
  // that sees pd grounds the bottom plates, and the pull-downs close on the
  // falling edge after it. Grounding the bottom plates straight from a DAC
  // code would drop one top plate by up to 1.4 V within a nanosecond and
  // kick the plates held at vss below vss. Reset leaves the bottom plates
  // at the input, so if pd is high at its release, the first edge grounds
  // them and opens the top switches together. A rising edge can only open
  // the pull-downs.
  assign after_rise = {halted_next && pdn,
                       halted_next || count_next <= 1,
                       !halted_next && count_next <= 1,
                       1'b0};
  assign after_fall = {grounded,
                       halted || (trk && count == 0),
                       !halted && trk && count == 0,
                       converting && count <= LAST - 1};

  assign {pdn, shrt, top, cmp} = edge_rise ^ edge_fall;
  assign vcm     = top;
  assign cmp_rst = halted;

  // CLOCK GATE
  // The gate stops the clock only once the pull-downs are closed, so the
  // edges that finish an entry by reset still arrive while pd is high.
  // halted rises on a rising edge and pdn on a falling one, and both fall on
  // the same edge at release, so the output cannot glitch.
  assign idle = halted && pdn;

endmodule
