// Single-vector ports of namret_ctrl for d_cosim, MSB first on the instance line

module namret_ctrl_cosim (
  input  logic [7:0]  digital_in,
  output logic [16:0] digital_out
);

  namret_ctrl ctrl (
    .clk       (digital_in[7]),
    .on        (digital_in[6]),
    .sel       (digital_in[5:3]),
    .ready     (digital_in[2]),
    .cmp       (digital_in[1]),
    .supply_ok (digital_in[0]),
    .en        (digital_out[16]),
    .enc       (digital_out[15]),
    .trim      (digital_out[14:9]),
    .lvl       (digital_out[8:4]),
    .chk_hi    (digital_out[3]),
    .chk_lo    (digital_out[2]),
    .done      (digital_out[1]),
    .fail      (digital_out[0])
  );

endmodule
