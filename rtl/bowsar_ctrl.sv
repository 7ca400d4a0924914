// Sequencer, SAR register and gain-trim search of the Bowsar converter.
module bowsar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,          // latched comparator decision
    input  logic       trim_bypass,
    input  logic [4:0] trim_in,

    output logic [8:0] dac_bit,
    output logic       dac_trk,
    output logic       dac_rst,
    output logic       cmp_en,
    output logic       amp_en,
    output logic       sel1,
    output logic       sel2,
    output logic       dump1,
    output logic       dump2,
    output logic       cal_open,
    output logic       vg_rst,
    output logic       hold_con,
    output logic       hold_trk,
    output logic       cal_tie,
    output logic       tgt_step,
    output logic       tgt_neg,
    output logic [4:0] trim,
    output logic [8:0] dout,         // D - 256, two's complement
    output logic       dout_valid,
    output logic       cal_done,
    output logic [4:0] trim_out
);

  typedef enum logic [2:0] {
    IDLE,
    CAL_MINUS,   // -Delta measurement, 4 set-up cycles and 9 decisions
    CAL_PLUS,    // +Delta measurement, 4 set-up cycles and 1 decision
    CLEAR,       // 3 cycles, hold released on the falling edge of the last
    CONVERT
  } phase_t;

  localparam logic [8:0] MIDCODE = 9'd256;
  localparam logic [8:0] STEPCODE = 9'd260;  // midcode + Delta of 4 LSB

  // At slow_cold the virtual grounds leave the search's last state with a time constant of about
  // 300 ns, because the reset switches have little gate drive and see Ci through the amplifier's
  // gain. One clear cycle left f 11 mV off at the first decision, so the clear lasts three.
  localparam logic [3:0] CLEAR_LAST = 4'd2;

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // STATE
  phase_t     phase, phase_next;
  logic [3:0] count, count_next;
  logic [2:0] trim_index, trim_index_next;   // trim bit under search

  always_comb begin
    phase_next      = phase;
    count_next      = count + 4'd1;
    trim_index_next = trim_index;
    case (phase)
      IDLE: begin
        if (trim_bypass) phase_next = CLEAR;
        else             phase_next = CAL_MINUS;
        count_next      = 4'd0;
        trim_index_next = 3'd4;
      end
      CAL_MINUS:
        if (count == 4'd12) begin
          phase_next = CAL_PLUS;
          count_next = 4'd0;
        end
      CAL_PLUS:
        if (count == 4'd4) begin
          count_next = 4'd0;
          if (trim_index == 3'd0) begin
            phase_next = CLEAR;
          end else begin
            phase_next      = CAL_MINUS;
            trim_index_next = trim_index - 3'd1;
          end
        end
      CLEAR:
        if (count == CLEAR_LAST) begin
          phase_next = CONVERT;
          count_next = 4'd0;
        end
      CONVERT:
        if (count == 4'd12) count_next = 4'd0;
      default: begin
        phase_next = IDLE;
        count_next = 4'd0;
      end
    endcase
  end

  // DECODE
  // First-half values come from the next state and are loaded on the rising
  // edge; second-half values come from the present state on the falling edge.
  logic next_cal, next_minus, next_clear, next_convert;
  logic now_cal, now_minus, now_plus, now_clear, now_convert;

  assign next_cal     = (phase_next == CAL_MINUS) || (phase_next == CAL_PLUS);
  assign next_minus   = (phase_next == CAL_MINUS);
  assign next_clear   = (phase_next == CLEAR);
  assign next_convert = (phase_next == CONVERT);

  assign now_cal     = (phase == CAL_MINUS) || (phase == CAL_PLUS);
  assign now_minus   = (phase == CAL_MINUS);
  assign now_plus    = (phase == CAL_PLUS);
  assign now_clear   = (phase == CLEAR);
  assign now_convert = (phase == CONVERT);

  // SAR DECISIONS
  // Decision j (1 to 9) tests bit 9 - j. It fires on the rising edge of its
  // cycle and is applied on the falling edge.
  logic       sar_cycle, trim_cycle;
  logic [3:0] decision_number;
  logic [8:0] test_mask, sar_code;
  logic [8:0] minus_code;   // D- of the last -Delta conversion

  assign sar_cycle = (now_convert && count >= 4'd1 && count <= 4'd9)
                  || (now_minus && count >= 4'd4 && count <= 4'd12);
  assign trim_cycle = now_plus && count == 4'd4;
  assign decision_number = now_convert ? count : count - 4'd3;
  assign test_mask = 9'h100 >> (decision_number - 4'd1);
  assign sar_code = (cmp ? dac_bit : dac_bit & ~test_mask) | (test_mask >> 1);

  // TWO-EDGE LINES
  // These lines change on both clock edges. Each is the XOR of a rising-edge
  // and a falling-edge register, which never change in the same half cycle,
  // so the output makes one clean transition per change.
  logic [8:0] bit_first, bit_second, bit_rise_q, bit_fall_q;
  logic       trk_first, rst_first, con_first, trk_hold_first;
  logic       rst_second, con_second, trk_hold_second;
  logic [3:0] edge_rise_q, edge_fall_q;   // hold_trk, hold_con, dac_rst, dac_trk

  always_comb begin
    bit_first = dac_bit;
    if (next_cal && count_next == 4'd0) bit_first = next_minus ? STEPCODE : MIDCODE;
  end

  always_comb begin
    bit_second = dac_bit;
    if (now_convert && count == 4'd0)    bit_second = MIDCODE;
    else if (now_cal && count == 4'd1)   bit_second = now_minus ? MIDCODE : STEPCODE;
    else if (now_cal && count == 4'd2)   bit_second = MIDCODE;
    else if (now_plus && count == 4'd3)  bit_second = minus_code;
    else if (sar_cycle)                  bit_second = sar_code;
  end

  assign trk_first      = next_convert && count_next == 4'd0;
  assign rst_first      = (next_convert || next_cal) && count_next == 4'd0;
  assign con_first      = next_cal || next_clear || (next_convert && count_next == 4'd11);
  assign trk_hold_first = (next_cal && count_next == 4'd0) || next_clear
                       || (next_convert && count_next == 4'd11);

  // The hold is released on the falling edge of cycle 11 and of the last
  // clear cycle, half a cycle before the amplifier goes off. In calibration
  // it stays on the powered amplifier through the decisions.
  logic clear_held;

  assign clear_held      = now_clear && count != CLEAR_LAST;
  assign rst_second      = now_cal && (count == 4'd0 || count == 4'd2);
  assign con_second      = now_cal || clear_held;
  assign trk_hold_second = (now_cal && count == 4'd0) || clear_held;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      bit_rise_q  <= '0;
      edge_rise_q <= '0;
    end else begin
      bit_rise_q  <= bit_first ^ bit_fall_q;
      edge_rise_q <= {trk_hold_first, con_first, rst_first, trk_first} ^ edge_fall_q;
    end

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      bit_fall_q  <= '0;
      edge_fall_q <= '0;
    end else begin
      bit_fall_q  <= bit_second ^ bit_rise_q;
      edge_fall_q <= {trk_hold_second, con_second, rst_second, 1'b0} ^ edge_rise_q;
    end

  assign dac_bit  = bit_rise_q ^ bit_fall_q;
  assign dac_trk  = edge_rise_q[0] ^ edge_fall_q[0];
  assign dac_rst  = edge_rise_q[1] ^ edge_fall_q[1];
  assign hold_con = edge_rise_q[2] ^ edge_fall_q[2];
  assign hold_trk = edge_rise_q[3] ^ edge_fall_q[3];

  // FALLING-EDGE LINES
  logic decision;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      cmp_en   <= 1'b0;
      decision <= 1'b0;
    end else begin
      cmp_en <= (now_convert && count <= 4'd8) || (now_cal && count == 4'd3)
             || (now_minus && count >= 4'd4 && count <= 4'd11);
      if (trim_cycle) decision <= cmp;
    end

  // RISING-EDGE LINES
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase      <= IDLE;
      count      <= '0;
      trim_index <= '0;
      amp_en     <= 1'b0;
      sel1       <= 1'b0;
      sel2       <= 1'b0;
      dump1      <= 1'b0;
      dump2      <= 1'b0;
      cal_open   <= 1'b0;
      vg_rst     <= 1'b0;
      cal_tie    <= 1'b0;
      tgt_step   <= 1'b0;
      tgt_neg    <= 1'b0;
      minus_code <= '0;
      trim       <= '0;
      dout       <= '0;
      dout_valid <= 1'b0;
      cal_done   <= 1'b0;
    end else begin
      phase      <= phase_next;
      count      <= count_next;
      trim_index <= trim_index_next;

      // The amplifier stays on through a measurement's decisions, with X1 held
      // on Cs1, so that the hold caps are driven while the comparator fires.
      amp_en   <= next_cal || next_clear
               || (next_convert && (count_next == 4'd10 || count_next == 4'd11));
      sel1     <= next_cal || next_clear || (next_convert && count_next == 4'd10);
      sel2     <= next_clear || (next_convert && count_next == 4'd11);
      dump1    <= (next_cal && count_next >= 4'd2) || (next_convert && count_next == 4'd10);
      dump2    <= next_convert && count_next == 4'd11;
      cal_open <= next_cal;
      cal_tie  <= next_cal && count_next <= 4'd1;
      vg_rst   <= (next_cal && count_next == 4'd0) || next_clear;
      tgt_step <= next_cal && count_next >= 4'd2;
      tgt_neg  <= next_minus;

      if (phase == CAL_MINUS && count == 4'd12) minus_code <= dac_bit;

      // trim search, MSB first: a 1 in the +Delta compare means gain high
      if (phase == IDLE)
        trim <= trim_bypass ? trim_in : 5'b10000;
      else if (trim_cycle)
        trim <= (decision ? trim & ~(5'b00001 << trim_index) : trim)
              | ((trim_index == 3'd0) ? 5'b00000 : 5'b00001 << (trim_index - 3'd1));

      if (next_convert && count_next == 4'd12) dout <= {~dac_bit[8], dac_bit[7:0]};
      dout_valid <= next_convert && count_next == 4'd12;

      if (now_clear && next_convert) cal_done <= 1'b1;
    end

  assign trim_out = trim;

endmodule
