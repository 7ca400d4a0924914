// Reset test of bowsar_ctrl: no output may be unknown once reset has been applied.
`timescale 1ns / 1ps

module reset_x;

  localparam real PERIOD = 769.2;   // 1.3 MHz
  localparam int  RUN_CYCLES = 162; // search, three clear cycles and five conversions

  logic       clk = 1'b0, rst_n, cmp = 1'b0, trim_bypass = 1'b0;
  logic [4:0] trim_in = 5'd22;
  logic [8:0] dac_bit, dout;
  logic       dac_trk, dac_rst, cmp_en, amp_en, sel1, sel2, dump1, dump2, cal_open, vg_rst;
  logic       hold_con, hold_trk, cal_tie, tgt_step, tgt_neg, dout_valid, cal_done;
  logic [4:0] trim, trim_out;

  bowsar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR
  // A known pseudo-random decision on every rising edge.
  logic [15:0] lfsr = 16'hace1;

  always @(posedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    cmp  <= #20 lfsr[0];
  end

  // OUTPUT BITS
  localparam int WIDTH = 45;
  wire [WIDTH-1:0] outputs = {dac_bit, dac_trk, dac_rst, cmp_en, amp_en, sel1, sel2, dump1, dump2, cal_open,
                              vg_rst, hold_con, hold_trk, cal_tie, tgt_step, tgt_neg, trim, dout, dout_valid,
                              cal_done, trim_out};

  function automatic string bit_name(input int index);
    if (index >= 36) return $sformatf("dac_bit[%0d]", index - 36);
    case (index)
      35: return "dac_trk";
      34: return "dac_rst";
      33: return "cmp_en";
      32: return "amp_en";
      31: return "sel1";
      30: return "sel2";
      29: return "dump1";
      28: return "dump2";
      27: return "cal_open";
      26: return "vg_rst";
      25: return "hold_con";
      24: return "hold_trk";
      23: return "cal_tie";
      22: return "tgt_step";
      21: return "tgt_neg";
      default: ;
    endcase
    if (index >= 16) return $sformatf("trim[%0d]", index - 16);
    if (index >= 7) return $sformatf("dout[%0d]", index - 7);
    if (index == 6) return "dout_valid";
    if (index == 5) return "cal_done";
    return $sformatf("trim_out[%0d]", index);
  endfunction

  // SAMPLING
  // Each half cycle, a quarter period after the edge. An output bit counts once, however often
  // it is unknown.
  logic [WIDTH-1:0] unknown = '0;
  logic             armed = 1'b0;
  int               samples = 0;

  task automatic sample(input string when);
    for (int index = 0; index < WIDTH; index++)
      if ((outputs[index] === 1'bx || outputs[index] === 1'bz) && !unknown[index]) begin
        unknown[index] = 1'b1;
        $display("%s is unknown %s at %0t ns", bit_name(index), when, $time);
      end
    samples++;
  endtask

  always @(clk) begin
    #(PERIOD / 4);
    if (armed) sample(rst_n ? "after release" : "in reset");
  end

  // RUN
  // rst_n starts unknown, as at power-up, and falls. The search runs first, then the bypass path
  // from a second reset.
  initial begin
    #(PERIOD / 8);
    rst_n = 1'b0;
    #1;
    armed = 1'b1;
    sample("at reset");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (RUN_CYCLES) @(negedge clk);

    #(PERIOD / 8);
    rst_n = 1'b0;
    trim_bypass = 1'b1;
    #1;
    sample("at the second reset");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (80) @(negedge clk);

    if (samples < 2 * (RUN_CYCLES + 80)) $fatal(1, "only %0d samples", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
