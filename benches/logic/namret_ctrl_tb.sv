// Self-checking bench of the calibration sequencer around the behavioural analog side
`timescale 1ns / 1ps

module namret_ctrl_tb;

  localparam real        PERIOD     = 4000.0;
  localparam logic [5:0] START_CODE = 6'b100000;
  localparam real        WORST_STEP = 3980.0;
  localparam real        SPARE      = 2000.0;
  localparam real        NO_DIP     = -1.0;

  logic       clk = 1'b0;
  logic       on;
  logic [2:0] sel = 3'd0;
  wire        ready;
  wire        cmp;
  wire        supply_ok;
  wire        en;
  wire        enc;
  wire        done;
  wire  [5:0] trim;
  wire  [4:0] lvl;

  namret_ctrl dut (
    .clk, .on, .sel, .ready, .cmp, .supply_ok, .en, .enc, .trim, .lvl, .done
  );

  namret_analog_model analog (
    .en, .enc, .trim, .lvl, .ready, .cmp, .supply_ok
  );

  // rising edges at 2 us and every 4 us after, as in the decks
  initial forever #(PERIOD / 2) clk = ~clk;

  integer seed     = 1729;
  integer failures = 0;
  integer checks   = 0;
  integer runs     = 0;
  integer shown    = 0;
  string  scenario = "start";

  // run settings
  integer run_id        = 0;
  real    run_vdd       = 3.3;
  real    ramp_ns       = 0.0;
  real    stall_ns      = 0.0;
  real    dip_at_ns     = NO_DIP;
  real    dip_length_ns = 0.0;
  real    dip_volts     = 2.5;
  real    on_phase_ns   = 700.0;

  // records of the current ON cycle
  integer     captured_sel      = 0;
  integer     done_rises        = 0;
  integer     msb_decisions     = 0;
  real        on_rose_at        = 0.0;
  real        en_rose_at        = -1.0;
  real        first_msb_at      = -1.0;
  real        last_msb_at       = -1.0;
  real        enc_fell_at       = -1.0;
  real        done_rose_at      = -1.0;
  real        supply_fell_at    = 0.0;
  real        latest_long_low   = -2.0;
  logic       reset_seen        = 1'b0;
  logic [7:0] states_reset      = 8'b0;
  logic [5:0] previous_trim     = 6'b000000;

  task automatic check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      if (shown < 40) begin
        $display("FAIL %s, run %0d at %0.3f us: %s (trim %b, lvl %b, en %b, enc %b, done %b)",
                 scenario, run_id, $realtime / 1000.0, what, trim, lvl, en, enc, done);
        shown++;
      end
    end
  endtask

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($random(seed) & 32'h7fffffff) / 2147483647.0;
  endfunction

  function automatic integer pick(input integer low, input integer high);
    return low + ($random(seed) & 32'h7fffffff) % (high - low + 1);
  endfunction

  function automatic integer level_of(input integer sel_code);
    return sel_code > 4 ? 0 : sel_code;
  endfunction

  function automatic logic [4:0] onehot(input integer sel_code);
    return 5'b00001 << level_of(sel_code);
  endfunction

  // Monitors

  // Code 100000 is left towards 110000 or 010000 only by the first decision of a search
  always @(trim) begin
    if (on === 1'b1 && previous_trim == START_CODE && (trim == 6'b110000 || trim == 6'b010000)) begin
      msb_decisions++;
      last_msb_at = $realtime;
      if (first_msb_at < 0.0)
        first_msb_at = $realtime;
    end
    previous_trim = trim;
  end

  always @(posedge on) begin
    done_rises      = 0;
    msb_decisions   = 0;
    on_rose_at      = $realtime;
    first_msb_at    = -1.0;
    en_rose_at      = -1.0;
    last_msb_at     = -1.0;
    enc_fell_at     = -1.0;
    done_rose_at    = -1.0;
    latest_long_low = -2.0;
  end

  always @(negedge on) begin
    states_reset[dut.state] = 1'b1;
    #0.001;
    check({en, enc, trim, lvl, done} === 14'b0, "ON low resets every output at once");
    reset_seen = 1'b1;
  end

  always @(en or enc or trim or lvl or done)
    if (reset_seen && on === 1'b0 && {en, enc, trim, lvl, done} !== 14'b0)
      check(1'b0, "outputs stay reset while ON is low");

  always @(clk)
    if (reset_seen && (^{en, enc, trim, lvl, done}) === 1'bx)
      check(1'b0, "no unknown output after the first reset");

  always @(posedge en) begin
    en_rose_at = $realtime;
    #0.001;
    check(enc === 1'b1, "ENC rises with EN");
    check(lvl === onehot(captured_sel), "level captured from SEL as EN rises");
    check(trim === START_CODE, "search starts from 100000");
  end

  always @(posedge enc) begin
    #0.001;
    if (enc_fell_at >= 0.0)
      check(1'b0, "ENC rises only once in an ON cycle");
  end

  always @(negedge enc)
    if (on === 1'b1)
      enc_fell_at = $realtime;

  // A SUPPLY_OK low of a whole cycle or more, with the comparators on, must restart the search
  always @(negedge supply_ok)
    if (on === 1'b1 && enc === 1'b1)
      supply_fell_at = $realtime;

  always @(posedge supply_ok or negedge enc)
    if (on === 1'b1 && supply_fell_at >= on_rose_at && $realtime - supply_fell_at >= PERIOD)
      latest_long_low = supply_fell_at;

  always @(posedge done) begin
    if (on === 1'b1) begin
      done_rises++;
      done_rose_at = $realtime;
      check(done_rises == 1, "DONE rises once");
      check(enc === 1'b0 && en === 1'b1, "EN high and ENC low at DONE");
      check(enc_fell_at > 0.0 && $realtime - enc_fell_at > PERIOD - 1.0
            && $realtime - enc_fell_at < PERIOD + 1.0, "ENC falls one cycle before DONE");
      check(lvl === onehot(captured_sel), "level at DONE is the captured one");
      check(trim == analog.expected_code(level_of(captured_sel), run_vdd),
            $sformatf("code %0d at DONE, expected %0d", trim, analog.expected_code(level_of(captured_sel), run_vdd)));
      check(last_msb_at > latest_long_low, "search restarted after each SUPPLY_OK low");
    end
  end

  always @(negedge done)
    if (on === 1'b1)
      check(1'b0, "DONE falls only with ON");

  always @(trim or lvl or en or enc)
    if (on === 1'b1 && done === 1'b1)
      check(1'b0, "outputs held after DONE");

  // Stimulus processes of a run

  // SEL moves freely once it has been captured
  always @(posedge en) begin : sel_scrambler
    integer id;
    id = run_id;
    while (on === 1'b1 && id == run_id) begin
      #(uniform(500.0, 6000.0));
      if (on === 1'b1 && id == run_id)
        sel = $random(seed);
    end
  end

  event supply_start;

  always @(supply_start) begin : supply_profile
    integer id;
    real    elapsed;
    real    started;
    logic   stalled;
    id      = run_id;
    started = $realtime;
    stalled = 1'b0;
    if (ramp_ns > 0.0) begin
      analog.vdd = 0.0;
      elapsed = 0.0;
      while (elapsed < ramp_ns && id == run_id) begin
        analog.vdd = run_vdd * elapsed / ramp_ns;
        if (stall_ns > 0.0 && !stalled && analog.vdd >= 2.4) begin
          analog.vdd = 2.4;
          stalled = 1'b1;
          #(stall_ns);
        end
        #100.0;
        elapsed = elapsed + 100.0;
      end
    end
    if (id == run_id)
      analog.vdd = run_vdd;
    if (dip_at_ns >= 0.0) begin
      if (dip_at_ns > $realtime - started)
        #(dip_at_ns - ($realtime - started));
      if (id == run_id)
        analog.vdd = dip_volts;
      #(dip_length_ns);
      if (id == run_id)
        analog.vdd = run_vdd;
    end
  end

  // Run steps

  // Fresh analog side: a falling VREF table for each level, crossing its tap after a random code,
  // with uneven steps of 0.3 to 2 % of the level, and random comparator and READY delays
  task automatic new_analog(input real settle_ns, input logic low_bits_set);
    integer level;
    integer code;
    integer crossing;
    real    step;
    for (level = 0; level < 5; level++) begin
      case (pick(0, 9))
        0:       crossing = pick(-3, -1);
        1:       crossing = pick(64, 66);
        default: crossing = pick(0, 63);
      endcase
      if (low_bits_set)
        crossing = 4 * pick(0, 15) + 3;
      step = analog.level_volts(level) * uniform(0.003, 0.02);
      for (code = 0; code < 64; code++)
        analog.vref_table[level * 64 + code] = analog.level_volts(level)
                                               + step * (crossing - code + uniform(0.05, 0.95));
    end
    analog.settle_ns       = settle_ns;
    analog.supply_delay_ns = uniform(100.0, 3900.0);
    analog.ready_delay_ns  = uniform(500.0, 12000.0);
    analog.vref25          = 2.5;
  endtask

  task automatic raise_on(input integer sel_code);
    @(posedge clk);
    #(on_phase_ns / 2.0);
    run_id++;
    runs++;
    captured_sel = sel_code;
    sel          = sel_code;
    #(on_phase_ns / 2.0);
    on = 1'b1;
    -> supply_start;
  endtask

  task automatic wait_done(input real limit_ns);
    real start;
    start = $realtime;
    while (done !== 1'b1 && $realtime - start < limit_ns)
      @(posedge clk);
    check(done === 1'b1, "DONE within the time limit");
  endtask

  task automatic drop_on(input real low_ns);
    #(uniform(0.0, PERIOD));
    on = 1'b0;
    #(low_ns);
  endtask

  // A whole calibration with the current analog side and settings, then ON cycled off
  task automatic calibrate(input integer sel_code);
    raise_on(sel_code);
    wait_done(ramp_ns + stall_ns + 400_000.0);
    repeat (pick(2, 6)) @(posedge clk);
    drop_on(uniform(2.0, 3.0) * PERIOD);
  endtask

  // An undisturbed run that leaves ON high after DONE, whose times place the disturbances of the
  // runs that repeat it
  task automatic measure_timeline(input integer sel_code);
    dip_at_ns = NO_DIP;
    raise_on(sel_code);
    wait_done(400_000.0);
  endtask

  integer s;
  integer r;
  integer k;
  real    enc_fall_ns;
  real    first_msb_ns;

  initial begin
    // ON comes out of power-up unknown and is then held low
    analog.vdd = 0.0;
    new_analog(WORST_STEP, 1'b0);
    #(0.3 * PERIOD);
    on = 1'b0;
    #(2.0 * PERIOD);
    run_vdd = 3.3;
    analog.vdd = run_vdd;

    // every SEL code, supply up, CMP settling in up to the worst step plus the spare
    scenario = "every level";
    for (s = 0; s < 8; s++)
      for (r = 0; r < 6; r++) begin
        new_analog(r < 2 ? WORST_STEP + SPARE : uniform(200.0, WORST_STEP + SPARE), 1'b0);
        run_vdd = uniform(3.0, 3.6);
        on_phase_ns = uniform(0.0, PERIOD);
        calibrate(s);
      end

    // start with the supply ramp: 10 us, 1 ms, and 10 us stalled at 2.4 V for 100 us
    scenario = "supply ramps";
    for (s = 0; s < 5; s++)
      for (r = 0; r < 3; r++) begin
        new_analog(WORST_STEP + SPARE, 1'b0);
        run_vdd  = uniform(3.0, 3.6);
        ramp_ns  = r == 1 ? 1_000_000.0 : 10_000.0;
        stall_ns = r == 2 ? 100_000.0 : 0.0;
        calibrate(s);
        ramp_ns  = 0.0;
        stall_ns = 0.0;
        analog.vdd = run_vdd;
      end

    // no VREF25: the tap sits at 0 V, so every trial reads high and the search ends at code 63
    scenario = "no VREF25";
    for (s = 0; s < 8; s++) begin
      new_analog(WORST_STEP + SPARE, 1'b0);
      analog.vref25 = 0.0;
      raise_on(s);
      wait_done(400_000.0);
      check(trim == 6'd63 || trim == 6'd0, "without VREF25 the code ends at an end of the range");
      repeat (3) @(posedge clk);
      drop_on(2.0 * PERIOD);
    end
    analog.vref25 = 2.5;

    // supply dips anywhere in the search, every level
    scenario = "dip in the search";
    for (s = 0; s < 5; s++) begin
      new_analog(WORST_STEP + SPARE, 1'b0);
      run_vdd = 3.3;
      analog.vdd = run_vdd;
      on_phase_ns = 700.0;
      measure_timeline(s);
      first_msb_ns = first_msb_at - on_rose_at;
      enc_fall_ns  = enc_fell_at - on_rose_at;
      repeat (2) @(posedge clk);
      drop_on(2.0 * PERIOD);
      for (r = 0; r < 6; r++) begin
        dip_at_ns     = uniform(first_msb_ns + 500.0, enc_fall_ns - 3.0 * PERIOD);
        dip_length_ns = uniform(1.0 * PERIOD, 4.0 * PERIOD);
        dip_volts     = uniform(2.3, 2.85);
        calibrate(s);
        check(msb_decisions >= 2, "a dip in the search restarts it");
      end
      dip_at_ns = NO_DIP;
    end

    // Dips over the last two decisions and the supply check after them, in 1 us steps. Codes end
    // in 11, so that a dip that clears either of the last two bits shows.
    scenario = "dip at the end";
    for (s = 0; s < 5; s++) begin
      new_analog(WORST_STEP + SPARE, 1'b1);
      run_vdd = 3.3;
      analog.vdd = run_vdd;
      on_phase_ns = 700.0;
      measure_timeline(s);
      enc_fall_ns = enc_fell_at - on_rose_at;
      repeat (2) @(posedge clk);
      drop_on(2.0 * PERIOD);
      for (k = -18; k <= 1; k++) begin
        dip_at_ns     = enc_fall_ns + k * 1000.0;
        dip_length_ns = uniform(1.5 * PERIOD, 3.0 * PERIOD);
        dip_volts     = uniform(2.3, 2.85);
        calibrate(s);
      end
      dip_at_ns = NO_DIP;
    end

    // a dip after DONE changes nothing, the comparators being off
    scenario = "dip after DONE";
    for (s = 0; s < 5; s++) begin
      new_analog(WORST_STEP + SPARE, 1'b0);
      on_phase_ns = 700.0;
      measure_timeline(s);
      dip_volts = 2.0;
      analog.vdd = dip_volts;
      repeat (4) @(posedge clk);
      analog.vdd = run_vdd;
      repeat (4) @(posedge clk);
      drop_on(2.0 * PERIOD);
    end

    // ON falls at every half cycle from its rise to past DONE, then rises again on another level
    scenario = "ON low at every cycle";
    new_analog(WORST_STEP + SPARE, 1'b0);
    on_phase_ns = 700.0;
    measure_timeline(4);
    enc_fall_ns = enc_fell_at - on_rose_at;
    repeat (2) @(posedge clk);
    drop_on(2.0 * PERIOD);
    for (k = 0; k * PERIOD / 2.0 < enc_fall_ns + 3.0 * PERIOD; k++) begin
      raise_on(4);
      #(k * PERIOD / 2.0 + uniform(0.0, PERIOD / 2.0));
      on = 1'b0;
      #(k % 3 == 0 ? uniform(50.0, PERIOD / 2.0) : uniform(PERIOD, 3.0 * PERIOD));
      calibrate(k % 4);
    end

    // READY never comes: the sequencer waits with DONE low
    scenario = "no READY";
    new_analog(WORST_STEP + SPARE, 1'b0);
    analog.ready_delay_ns = 1.0e9;
    raise_on(2);
    #(300_000.0);
    check(done === 1'b0 && en === 1'b1 && trim === START_CODE, "without READY no search and no DONE");
    drop_on(2.0 * PERIOD);

    // the supply stays below the SUPPLY_OK threshold, then comes up
    scenario = "supply low";
    new_analog(WORST_STEP + SPARE, 1'b0);
    run_vdd = 2.7;
    analog.vdd = run_vdd;
    raise_on(4);
    #(300_000.0);
    check(done === 1'b0, "no DONE while SUPPLY_OK stays low");
    run_vdd = 3.3;
    analog.vdd = run_vdd;
    wait_done(200_000.0);
    drop_on(2.0 * PERIOD);

    // the timeline with the supply up and READY 3 us after EN
    scenario = "timeline";
    new_analog(WORST_STEP + SPARE, 1'b0);
    analog.ready_delay_ns = 3000.0;
    on_phase_ns = 100.0;
    measure_timeline(4);
    $display("timeline from ON rising, READY 3 us after EN: EN %0.1f us, first decision %0.1f us, ENC falling %0.1f us, DONE %0.1f us",
             (en_rose_at - on_rose_at) / 1000.0, (first_msb_at - on_rose_at) / 1000.0,
             (enc_fell_at - on_rose_at) / 1000.0, (done_rose_at - on_rose_at) / 1000.0);
    drop_on(2.0 * PERIOD);

    check(states_reset[5:0] === 6'b111111, "ON fell in every state of the sequencer");

    $display("logic bench finished: %0d runs, %0d checks", runs, checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
