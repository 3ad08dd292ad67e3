// Reset of the sequencer from an unknown state, four-state
`timescale 1ns / 1ps

module namret_ctrl_reset_tb;

  localparam real PERIOD = 4000.0;

  // every input unknown, and every register of the sequencer unknown from time 0
  logic       clk;
  logic       on;
  logic [2:0] sel;
  logic       ready;
  logic       cmp;
  logic       supply_ok;
  wire        en;
  wire        enc;
  wire  [5:0] trim;
  wire  [4:0] lvl;
  wire        chk_hi;
  wire        chk_lo;
  wire        done;
  wire        fail;

  namret_ctrl dut (
    .clk, .on, .sel, .ready, .cmp, .supply_ok, .en, .enc, .trim, .lvl, .chk_hi, .chk_lo, .done, .fail
  );

  logic [16:0] unknown = 17'b0;
  integer      bit_index;
  integer      count;

  task automatic collect();
    logic [16:0] outputs;
    outputs = {en, enc, trim, lvl, chk_hi, chk_lo, done, fail};
    for (bit_index = 0; bit_index < 17; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
        unknown[bit_index] = 1'b1;
  endtask

  initial begin
    #(PERIOD);
    if (^{en, enc, trim, lvl, chk_hi, chk_lo, done, fail} !== 1'bx)
      $fatal(1, "the outputs are known before the reset, so the test starts from no unknown state");

    // ON low with the clock and every other input unknown: the reset must need no edge
    on = 1'b0;
    #1.0;
    collect();

    // then the clock runs, the other inputs still unknown
    clk = 1'b0;
    repeat (6) begin
      #(PERIOD / 2.0) clk = ~clk;
      collect();
    end
    clk = 1'bx;
    #(PERIOD);
    collect();

    count = 0;
    for (bit_index = 0; bit_index < 17; bit_index++)
      count += unknown[bit_index];
    $display("reset test finished: outputs en, enc, trim[5:0], lvl[4:0], chk_hi, chk_lo, done, fail; unknown %b",
             unknown);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
