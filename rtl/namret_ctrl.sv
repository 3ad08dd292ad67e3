// Calibration sequencer of the reference trim. Once ON is synchronised we latch the level from
// SEL, enable the reference and the comparators at code 100000 and wait for READY, switching both
// off for four cycles and trying again whenever READY has not come within 16 cycles. The trim is
// then found by successive approximation from the MSB, two cycles a bit, and a code at either end
// of the range gets one more comparison against the tap moved 3 % outwards, which passes it or
// fails the calibration until ON falls. Any loss of READY or SUPPLY_OK from the first good supply
// sample until ENC falls sends the sequencer back to the wait for READY.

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
  output logic       chk_hi,
  output logic       chk_lo,
  output logic       done,
  output logic       fail
);

  typedef enum logic [3:0] {
    IDLE,
    WAIT_READY,
    POWER_OFF,
    SEARCH,
    CHECK,
    END_CHECK,
    END_PASS,
    END_FAIL,
    CLAMP,
    RELEASE,
    FINISHED,
    FAILED
  } state_t;

  localparam logic [5:0] START_CODE = 6'b100000;
  localparam logic [3:0] READY_WAIT = 4'd15;
  localparam logic [3:0] OFF_TIME   = 4'd3;

  state_t     state;
  logic [1:0] on_sync;
  logic [1:0] ready_sync;
  logic       cmp_sample;
  logic       supply_sample;
  logic       lost_sample;
  logic [1:0] wait_count;
  logic [3:0] timer;
  logic [5:0] trial;
  logic [4:0] level;
  logic       armed;
  logic       loss;
  logic       lost;
  logic       restart;

  // ON synchroniser
  always_ff @(posedge clk or negedge on) begin
    if (!on)
      on_sync <= 2'b00;
    else
      on_sync <= {on_sync[0], 1'b1};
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
      lost_sample   <= 1'b0;
    end else begin
      cmp_sample    <= cmp;
      supply_sample <= supply_ok;
      lost_sample   <= lost;
    end
  end

  // Loss flag. While armed, a low READY or SUPPLY_OK sets it at once, however short, and it stays
  // set until the sequencer restarts. The sequencer reads it only through lost_sample, because the
  // flag can rise at any instant and, read directly, could restart some state registers and not
  // others. A loss is thus acted on before any decision on a later sample, and one after the last
  // sample before ENC falls is left alone, as the code is already decided and held.
  assign loss = armed && !(ready && supply_ok);

  always_ff @(posedge clk or posedge loss) begin
    if (loss)
      lost <= 1'b1;
    else
      lost <= lost && armed && !lost_sample;
  end

  assign restart = armed && (lost_sample || !supply_sample);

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
      chk_hi     <= 1'b0;
      chk_lo     <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      ready_sync <= 2'b00;
      wait_count <= 2'd0;
      timer      <= 4'd0;
      trial      <= 6'b000000;
      armed      <= 1'b0;
    end else begin
      ready_sync <= {ready_sync[0], ready};

      // Back to the wait for READY with its synchroniser cleared, so that READY must be seen
      // high again after the loss
      if (restart) begin
        trim       <= START_CODE;
        trial      <= START_CODE;
        chk_hi     <= 1'b0;
        chk_lo     <= 1'b0;
        ready_sync <= 2'b00;
        timer      <= 4'd0;
        armed      <= 1'b0;
        state      <= WAIT_READY;
      end else begin
        case (state)
          IDLE: begin
            if (on_sync[1]) begin
              lvl   <= level;
              en    <= 1'b1;
              enc   <= 1'b1;
              trim  <= START_CODE;
              trial <= START_CODE;
              timer <= 4'd0;
              state <= WAIT_READY;
            end
          end

          // The MSB code has been out since EN rose, and its sample falls 14 to 18 us after READY.
          // We arm at once if the supply was already good, else the search waits for it. A READY
          // already in the synchroniser holds the time-out off, so a core that has just started
          // is kept.
          WAIT_READY: begin
            if (ready_sync[1]) begin
              wait_count <= 2'd1;
              armed      <= supply_sample;
              state      <= SEARCH;
            end else if (timer != READY_WAIT) begin
              timer <= timer + 4'd1;
            end else if (!ready_sync[0]) begin
              en    <= 1'b0;
              enc   <= 1'b0;
              timer <= 4'd0;
              state <= POWER_OFF;
            end
          end

          // core and comparators off for four cycles before the next try
          POWER_OFF: begin
            if (timer == OFF_TIME) begin
              en    <= 1'b1;
              enc   <= 1'b1;
              timer <= 4'd0;
              state <= WAIT_READY;
            end else begin
              timer <= timer + 4'd1;
            end
          end

          // Until the first good SUPPLY_OK sample no decision is taken. The MSB sample then comes
          // 8 us after that one, so that the reference has recovered with the supply.
          SEARCH: begin
            if (!armed) begin
              if (supply_sample) begin
                armed      <= 1'b1;
                wait_count <= 2'd1;
              end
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

          // One more supply sample, taken 4 us after the last CMP sample, so that a dip which
          // SUPPLY_OK reports late still restarts the search. A code at an end of the range
          // then gets its end check with the tap moved 3 % outwards.
          CHECK: begin
            if (trim == 6'd63) begin
              chk_hi     <= 1'b1;
              wait_count <= 2'd1;
              state      <= END_CHECK;
            end else if (trim == 6'd0) begin
              chk_lo     <= 1'b1;
              wait_count <= 2'd1;
              state      <= END_CHECK;
            end else begin
              enc   <= 1'b0;
              armed <= 1'b0;
              state <= RELEASE;
            end
          end

          // At 63 a high CMP puts VREF 3 % or more above the tap, at 0 a low one puts it more
          // than 3 % below
          END_CHECK: begin
            if (wait_count != 2'd0)
              wait_count <= wait_count - 2'd1;
            else if (cmp_sample == chk_hi)
              state <= END_FAIL;
            else
              state <= END_PASS;
          end

          // The verdict waits for one more supply sample, as the LSB does
          END_PASS: begin
            enc    <= 1'b0;
            chk_hi <= 1'b0;
            chk_lo <= 1'b0;
            armed  <= 1'b0;
            state  <= RELEASE;
          end

          // The core goes off a cycle before the pin switch closes, because the core's VREF node
          // still holds the end code's value until its clamp has pulled it down, and closing both
          // at once put 1.75 V on the pin for a moment
          END_FAIL: begin
            en     <= 1'b0;
            chk_hi <= 1'b0;
            chk_lo <= 1'b0;
            armed  <= 1'b0;
            state  <= CLAMP;
          end

          CLAMP: begin
            enc   <= 1'b0;
            fail  <= 1'b1;
            state <= FAILED;
          end

          RELEASE: begin
            done  <= 1'b1;
            state <= FINISHED;
          end

          FINISHED, FAILED: ;

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
