// Calibration sequencer of the reference trim. Once ON has passed its two-flop synchroniser
// we latch the level from SEL and enable the reference at code 100000 together with the
// comparators, whose enable also holds the VREF pin low, then wait for READY and SUPPLY_OK.
// The trim is found by successive approximation, one bit a cycle from the MSB, keeping each bit
// while CMP is high, and a low SUPPLY_OK at any decision restarts the search. After the LSB the
// comparators go off and release the pin, and DONE rises a cycle later, once VREF has settled,
// with the code and level held until ON falls.

module namret_ctrl (
  input  logic       clk,
  input  logic       on,
  input  logic [2:0] sel,
  input  logic       ready,
  input  logic       cmp,
  input  logic       supply_ok,
  output logic       en,
  output logic       enc,
  output logic [5:0] trim,
  output logic [4:0] lvl,
  output logic       done
);

  typedef enum logic [2:0] {
    IDLE,
    WAIT_READY,
    SETTLE,
    SEARCH,
    RELEASE,
    FINISHED
  } state_t;

  localparam logic [5:0] START_CODE = 6'b100000;

  state_t     state;
  logic [1:0] on_sync;
  logic [1:0] ready_sync;
  logic [1:0] supply_sync;
  logic       settle_count;
  logic [5:0] trial;
  logic [4:0] level;

  // synchronisers
  always_ff @(posedge clk or negedge on) begin
    if (!on) begin
      on_sync     <= 2'b00;
      ready_sync  <= 2'b00;
      supply_sync <= 2'b00;
    end else begin
      on_sync     <= {on_sync[0], 1'b1};
      ready_sync  <= {ready_sync[0], ready};
      supply_sync <= {supply_sync[0], supply_ok};
    end
  end

  // level decode
  always_comb begin
    case (sel)
      3'd1:    level = 5'b00010;
      3'd2:    level = 5'b00100;
      3'd3:    level = 5'b01000;
      3'd4:    level = 5'b10000;
      default: level = 5'b00001;
    endcase
  end

  // sequencer
  always_ff @(posedge clk or negedge on) begin
    if (!on) begin
      state        <= IDLE;
      en           <= 1'b0;
      enc          <= 1'b0;
      trim         <= 6'b000000;
      lvl          <= 5'b00000;
      done         <= 1'b0;
      settle_count <= 1'b0;
      trial        <= 6'b000000;
    end else begin
      case (state)
        IDLE: begin
          if (on_sync[1]) begin
            lvl   <= level;
            en    <= 1'b1;
            enc   <= 1'b1;
            trim  <= START_CODE;
            trial <= START_CODE;
            state <= WAIT_READY;
          end
        end

        WAIT_READY: begin
          if (ready_sync[1]) begin
            settle_count <= 1'b0;
            state        <= SETTLE;
          end
        end

        SETTLE: begin
          if (!settle_count) begin
            settle_count <= 1'b1;
          end else if (supply_sync[1]) begin
            state <= SEARCH;
          end
        end

        SEARCH: begin
          if (!supply_sync[1]) begin
            trim         <= START_CODE;
            trial        <= START_CODE;
            settle_count <= 1'b0;
            state        <= SETTLE;
          end else begin
            trim  <= (cmp ? trim : (trim & ~trial)) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) begin
              enc   <= 1'b0;
              state <= RELEASE;
            end
          end
        end

        RELEASE: begin
          done  <= 1'b1;
          state <= FINISHED;
        end

        FINISHED: ;

        default: state <= IDLE;
      endcase
    end
  end

endmodule
