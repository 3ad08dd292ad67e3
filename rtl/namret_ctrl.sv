// Calibration sequencer of the reference trim. Once ON has passed its two-flop synchroniser we
// latch the level from SEL and enable the reference at code 100000 together with the comparators,
// whose enable also holds the VREF pin low, then wait for READY. The trim is found by successive
// approximation from the MSB, two cycles a bit, keeping each bit while CMP is high, and a low
// SUPPLY_OK anywhere in the search or in the supply check after the LSB restarts it. The comparators
// then go off and release the pin, and DONE rises a cycle later with the code and level held until
// ON falls.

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
    SEARCH,
    CHECK,
    RELEASE,
    FINISHED
  } state_t;

  localparam logic [5:0] START_CODE = 6'b100000;

  state_t     state;
  logic [1:0] on_sync;
  logic [1:0] ready_sync;
  logic       cmp_sample;
  logic       supply_sample;
  logic [1:0] wait_count;
  logic [5:0] trial;
  logic [4:0] level;

  // synchronisers
  always_ff @(posedge clk or negedge on) begin
    if (!on) begin
      on_sync    <= 2'b00;
      ready_sync <= 2'b00;
    end else begin
      on_sync    <= {on_sync[0], 1'b1};
      ready_sync <= {ready_sync[0], ready};
    end
  end

  // Decision timing. A trial code goes out on a rising edge and both comparators are sampled on
  // the falling edge one and a half cycles later, so CMP gets 6 us against the 3.98 us that a
  // one-code step at SEL 4 takes at the slow corner (2.02 us spare). Each sample then has half a
  // cycle (2 us) to resolve before the rising edge that decides on it. SUPPLY_OK is sampled with
  // CMP so that every decision is checked against the supply at its own instant.
  always_ff @(negedge clk or negedge on) begin
    if (!on) begin
      cmp_sample    <= 1'b0;
      supply_sample <= 1'b0;
    end else begin
      cmp_sample    <= cmp;
      supply_sample <= supply_ok;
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
      state      <= IDLE;
      en         <= 1'b0;
      enc        <= 1'b0;
      trim       <= 6'b000000;
      lvl        <= 5'b00000;
      done       <= 1'b0;
      wait_count <= 2'd0;
      trial      <= 6'b000000;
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

        // The MSB code has been out since EN rose, and its sample falls 14 to 18 us after READY
        WAIT_READY: begin
          if (ready_sync[1]) begin
            wait_count <= 2'd1;
            state      <= SEARCH;
          end
        end

        // After a restart the MSB waits a cycle longer than the other trials, so that its sample
        // comes at least 8 us after SUPPLY_OK was seen high again and the reference has recovered.
        SEARCH: begin
          if (!supply_sample) begin
            trim       <= START_CODE;
            trial      <= START_CODE;
            wait_count <= 2'd2;
          end else if (wait_count != 2'd0) begin
            wait_count <= wait_count - 2'd1;
          end else begin
            trim       <= (cmp_sample ? trim : (trim & ~trial)) | (trial >> 1);
            trial      <= trial >> 1;
            wait_count <= 2'd1;
            if (trial[0])
              state <= CHECK;
          end
        end

        // Hold the comparators on for one more supply sample, taken 4 us after the last CMP sample,
        // so that a dip which SUPPLY_OK reports late still restarts the search before DONE.
        CHECK: begin
          if (!supply_sample) begin
            trim       <= START_CODE;
            trial      <= START_CODE;
            wait_count <= 2'd2;
            state      <= SEARCH;
          end else begin
            enc   <= 1'b0;
            state <= RELEASE;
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
