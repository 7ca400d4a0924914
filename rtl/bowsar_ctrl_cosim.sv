// Bowsar sequencer with its ports packed into vectors for d_cosim.
module bowsar_ctrl_cosim (
    input  logic [8:0]  in,
    output logic [12:0] out_high,   // out[44:32]
    output logic [31:0] out_low     // out[31:0]
);

  // OUTPUT VECTOR
  // The d_cosim shim for Verilator reads an output bit with an int shift, so
  // a port wider than 32 bits returns wrong bits above bit 31. The vector is
  // therefore passed as two ports, high part first.
  logic [44:0] out;

  assign out_high = out[44:32];
  assign out_low  = out[31:0];

  // SEQUENCER
  bowsar_ctrl ctrl (
      .clk         (in[0]),
      .rst_n       (in[1]),
      .cmp         (in[2]),
      .trim_bypass (in[3]),
      .trim_in     (in[8:4]),
      .dac_bit     (out[8:0]),
      .dac_trk     (out[9]),
      .dac_rst     (out[10]),
      .cmp_en      (out[11]),
      .amp_en      (out[12]),
      .sel1        (out[13]),
      .sel2        (out[14]),
      .dump1       (out[15]),
      .dump2       (out[16]),
      .cal_open    (out[17]),
      .vg_rst      (out[18]),
      .hold_con    (out[19]),
      .hold_trk    (out[20]),
      .cal_tie     (out[21]),
      .tgt_step    (out[22]),
      .tgt_neg     (out[23]),
      .trim        (out[28:24]),
      .dout        (out[37:29]),
      .dout_valid  (out[38]),
      .cal_done    (out[39]),
      .trim_out    (out[44:40])
  );

endmodule
