// Testbench of bowsar_ctrl with a behavioural comparator and loop amplifier.
`timescale 1ns / 1ps

module ctrl_tb;

  localparam real PERIOD = 769.2;         // 1.3 MHz
  localparam real LSB_PER_GAIN = 40.0;    // second-pair input per V/V of gain error
  localparam int  CONVERSIONS = 8;
  localparam int  CLEAR_CYCLES = 3;

  logic       clk = 1'b0, rst_n = 1'b0, cmp = 1'b0, trim_bypass = 1'b0;
  logic [4:0] trim_in = '0;
  logic [8:0] dac_bit, dout;
  logic       dac_trk, dac_rst, cmp_en, amp_en, sel1, sel2, dump1, dump2, cal_open, vg_rst;
  logic       hold_con, hold_trk, cal_tie, tgt_step, tgt_neg, dout_valid, cal_done;
  logic [4:0] trim, trim_out;

  bowsar_ctrl dut (.*);

  // PARAMETERS
  int  bypass = 0, bypass_code = 0;
  real ideal = 12.0;      // trim code, possibly fractional, that gives the target gain
  real offset = 0.0;      // comparator and amplifier offset in LSB, cancelled by the search
  real inputs[CONVERSIONS] = '{300.5, 17.25, 511.5, 0.5, 255.9, 256.1, 400.75, 128.5};
  int  errors = 0;

  initial begin
    void'($value$plusargs("bypass=%d", bypass));
    void'($value$plusargs("trim_in=%d", bypass_code));
    void'($value$plusargs("ideal=%f", ideal));
    void'($value$plusargs("offset=%f", offset));
    trim_bypass = (bypass != 0);
    trim_in = bypass_code[4:0];
  end

  always #(PERIOD / 2) clk = ~clk;

  // BEHAVIOURAL ANALOG
  // The top plates hold q - D in LSB, q being the input code after tracking
  // or the DAC code at which they were last reset.
  real x_now = 0.0, q = 0.0, f;
  int  conversion = 0;

  function automatic real gain(input real code);
    return 8.0 * ((24.0 + code) / (24.0 + ideal)) ** 0.6;
  endfunction

  always @(posedge clk or negedge clk)
    if (dac_rst) q = dac_trk ? x_now : real'(dac_bit);

  always @(posedge clk)
    if (cmp_en) begin
      f = 0.0;
      if (tgt_step) begin
        f = offset + (tgt_neg ? -1.0 : 1.0) * (gain(real'(trim)) - gain(ideal + 0.5)) * LSB_PER_GAIN;
        if (q != 256.0) error($sformatf("calibration compare after a reset at code %0.1f", q));
      end
      cmp <= #20 (q - real'(dac_bit) + f > 0.0);
    end

  // CONVERSION RESULTS
  always @(posedge clk)
    if (dout_valid && cal_done && conversion <= CONVERSIONS) begin
      if (conversion > 0) $display("convert input=%0.2f code=%0d", inputs[conversion - 1], $signed(dout));
      if (conversion < CONVERSIONS) x_now = inputs[conversion];
      conversion++;
    end

  // LINE TABLES
  // One bit a half cycle, first half then second half, read from the left.
  logic [0:25] minus_lines [12] = '{
    26'b11111111111111111111111111,   // amp_en
    26'b11111111111111111111111111,   // sel1
    26'b11111111111111111111111111,   // cal_open
    26'b11000000000000000000000000,   // vg_rst
    26'b11111111111111111111111111,   // hold_con
    26'b11000000000000000000000000,   // hold_trk
    26'b11000100000000000000000000,   // dac_rst
    26'b00001111111111111111111111,   // dump1
    26'b00001111111111111111111111,   // tgt_step
    26'b11111111111111111111111111,   // tgt_neg
    26'b00000001111111111111111110,   // cmp_en
    26'b11110000000000000000000000};  // cal_tie
  logic [0:9] plus_lines [12] = '{
    10'b1111111111, 10'b1111111111, 10'b1111111111, 10'b1100000000, 10'b1111111111, 10'b1100000000,
    10'b1100010000, 10'b0000111111, 10'b0000111111, 10'b0000000000, 10'b0000000110, 10'b1111000000};
  logic [0:25] convert_lines [11] = '{
    26'b00000000000000000000111100,   // amp_en
    26'b00000000000000000000110000,   // sel1
    26'b00000000000000000000001100,   // sel2
    26'b00000000000000000000110000,   // dump1
    26'b00000000000000000000001100,   // dump2
    26'b00000000000000000000001000,   // hold_con
    26'b00000000000000000000001000,   // hold_trk
    26'b10000000000000000000000000,   // dac_rst
    26'b10000000000000000000000000,   // dac_trk
    26'b01111111111111111110000000,   // cmp_en
    26'b00000000000000000000000011};  // dout_valid

  task automatic error(input string message);
    errors++;
    $display("error at %0t ns: %s", $time, message);
  endtask

  task automatic compare(input string name, input logic value, input logic expected, input int index);
    if (value !== expected)
      error($sformatf("%s is %b in half cycle %0d", name, value, index));
  endtask

  // CHECKS EACH HALF CYCLE
  int  edges = 0, done_edge = 0;
  logic [8:0] minus_code;
  logic [11:0] cal_now;
  logic [10:0] convert_now;

  always @(posedge clk)
    if (rst_n) edges++;

  task automatic check_half(input int half);
    int clear_edge, last_clear, start, index;
    clear_edge = trim_bypass ? 3 : 93;
    last_clear = clear_edge + CLEAR_CYCLES - 1;
    cal_now = {amp_en, sel1, cal_open, vg_rst, hold_con, hold_trk, dac_rst, dump1, tgt_step, tgt_neg, cmp_en, cal_tie};
    convert_now = {amp_en, sel1, sel2, dump1, dump2, hold_con, hold_trk, dac_rst, dac_trk, cmp_en, dout_valid};

    if ((^{dac_bit, cal_now, convert_now, sel2, dump2, trim, dout, cal_done, trim_out}) === 1'bx)
      error("unknown output");

    // first trim bit, -Delta then +Delta
    if (!trim_bypass && edges >= 3 && edges < 21) begin
      start = edges < 16 ? 3 : 16;
      index = 2 * (edges - start) + half;
      for (int line = 0; line < 12; line++)
        compare($sformatf("calibration line %0d", line), cal_now[11 - line],
                edges < 16 ? minus_lines[line][index] : plus_lines[line][index], index);
      if (dac_trk || sel2 || dump2) error("conversion line high in calibration");
      if (edges == 3 && dac_bit !== 9'd260) error("-Delta rest code");
      if (edges == 4 && dac_bit !== (half ? 9'd256 : 9'd260)) error("-Delta step code");
      if (edges == 5 && dac_bit !== 9'd256) error("-Delta reset code");
      if (edges == 16 && dac_bit !== 9'd256) error("+Delta rest code");
      if (edges == 17 && dac_bit !== (half ? 9'd260 : 9'd256)) error("+Delta step code");
      if (edges == 18 && dac_bit !== (half ? 9'd256 : 9'd260)) error("+Delta reset code");
      if (edges == 15 && half) minus_code = dac_bit;
      if (edges == 19 && dac_bit !== (half ? minus_code : 9'd256)) error("+Delta compare code");
      if (edges == 20 && dac_bit !== minus_code) error("+Delta compare code held");
    end

    // clear cycles
    if (edges >= clear_edge && edges <= last_clear) begin
      if ({amp_en, sel1, sel2, vg_rst} !== 4'b1111) error("clear cycle lines low");
      if ((!half || edges < last_clear) && {hold_con, hold_trk} !== 2'b11) error("clear cycle hold lines low");
      if ({dac_trk, dac_rst, cmp_en, dump1, dump2, cal_open, tgt_step, tgt_neg, cal_tie, cal_done} !== '0)
        error("clear cycle lines high");
      if (half && edges == last_clear && {hold_con, hold_trk} !== '0)
        error("hold not released on the falling edge of the last clear cycle");
    end

    // conversions
    if (edges > last_clear && cal_done) begin
      index = 2 * ((edges - last_clear - 1) % 13) + half;
      for (int line = 0; line < 11; line++)
        compare($sformatf("conversion line %0d", line), convert_now[10 - line], convert_lines[line][index], index);
      if ({cal_open, cal_tie, vg_rst, tgt_step, tgt_neg} !== '0) error("calibration line high in conversion");
    end
    if (cal_done !== (edges > last_clear)) error("cal_done");
  endtask

  always @(posedge clk) begin
    #(PERIOD / 4);
    if (rst_n) check_half(0);
  end

  always @(negedge clk) begin
    #(PERIOD / 4);
    if (rst_n) check_half(1);
  end

  always @(posedge cal_done) begin
    done_edge = edges;
    $display("done_cycles = %0d", edges);
    $display("trim = %0d", trim_out);
  end

  // RUN
  initial begin
    #(3.3 * PERIOD);
    if ({dac_bit, dac_trk, dac_rst, cmp_en, amp_en, hold_con, hold_trk, trim, dout, cal_done} !== '0)
      error("outputs not cleared in reset");
    rst_n = 1'b1;
    wait (conversion > CONVERSIONS);
    #(PERIOD / 3);
    rst_n = 1'b0;
    #1;
    if ({dac_bit, dac_trk, dac_rst, cmp_en, amp_en, sel1, sel2, hold_con, hold_trk, cal_tie, dout_valid,
         cal_done, trim} !== '0)
      error("outputs not cleared by an asynchronous reset");
    if (done_edge == 0) error("no cal_done");
    $display("errors = %0d", errors);
    $finish;
  end

  initial begin
    #(300 * PERIOD);
    $display("error: time-out");
    $display("errors = %0d", errors + 1);
    $finish;
  end

endmodule
