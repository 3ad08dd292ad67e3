// Single-vector ports of namret_ctrl for d_cosim, MSB first on the instance line

module namret_ctrl_cosim (
  input  logic [7:0]  digital_in,
  output logic [13:0] digital_out
);

  namret_ctrl ctrl (
    .clk       (digital_in[7]),
    .on        (digital_in[6]),
    .sel       (digital_in[5:3]),
    .ready     (digital_in[2]),
    .cmp       (digital_in[1]),
    .supply_ok (digital_in[0]),
    .en        (digital_out[13]),
    .enc       (digital_out[12]),
    .trim      (digital_out[11:6]),
    .lvl       (digital_out[5:1]),
    .done      (digital_out[0])
  );

endmodule
