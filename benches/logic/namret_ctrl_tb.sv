// Self-checking bench of the calibration sequencer around the behavioural analog side
`timescale 1ns / 1ps

module namret_ctrl_tb;

  localparam real        PERIOD     = 4000.0;
  localparam logic [5:0] START_CODE = 6'b100000;
  localparam real        WORST_STEP = 3980.0;
  localparam real        SPARE      = 2000.0;
  localparam real        NO_DIP     = -1.0;
  localparam real        LOSS_NS    = 500.0;

  logic       clk = 1'b0;
  logic       on;
  logic [2:0] sel = 3'd0;
  wire        ready;
  wire        cmp;
  wire        supply_ok;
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

  namret_analog_model analog (
    .en, .enc, .trim, .lvl, .chk_hi, .chk_lo, .ready, .cmp, .supply_ok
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
  real    loss_at_ns    = NO_DIP;
  logic   loss_of_supply = 1'b0;
  real    on_phase_ns   = 700.0;

  // records of the current ON cycle
  integer     captured_sel      = 0;
  integer     done_rises        = 0;
  integer     fail_rises        = 0;
  integer     en_rises          = 0;
  integer     msb_decisions     = 0;
  real        on_rose_at        = 0.0;
  real        en_rose_at        = -1.0;
  real        en_fell_at        = -1.0;
  real        armed_at          = -1.0;
  real        first_msb_at      = -1.0;
  real        last_msb_at       = -1.0;
  real        enc_fell_at       = -1.0;
  real        done_rose_at      = -1.0;
  real        fail_rose_at      = -1.0;
  real        wait_entered_at   = -1.0;
  real        ready_rose_at     = -1.0;
  real        supply_fell_at    = 0.0;
  real        latest_long_low   = -2.0;
  real        supply_rose_at    = -1.0;
  real        loss_started_at   = -1.0;
  logic       reset_seen        = 1'b0;
  logic [15:0] states_reset     = 16'b0;
  logic [5:0] previous_trim     = 6'b000000;

  task automatic check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      if (shown < 40) begin
        $display("FAIL %s, run %0d at %0.3f us: %s (trim %b, lvl %b, en %b, enc %b, chk %b%b, done %b, fail %b)",
                 scenario, run_id, $realtime / 1000.0, what, trim, lvl, en, enc, chk_hi, chk_lo, done, fail);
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

  function automatic logic [16:0] outputs();
    return {en, enc, trim, lvl, chk_hi, chk_lo, done, fail};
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
    fail_rises      = 0;
    en_rises        = 0;
    msb_decisions   = 0;
    on_rose_at      = $realtime;
    first_msb_at    = -1.0;
    en_rose_at      = -1.0;
    en_fell_at      = -1.0;
    armed_at        = -1.0;
    last_msb_at     = -1.0;
    enc_fell_at     = -1.0;
    done_rose_at    = -1.0;
    fail_rose_at    = -1.0;
    wait_entered_at = -1.0;
    latest_long_low = -2.0;
    loss_started_at = -1.0;
  end

  always @(negedge on) begin
    states_reset[dut.state] = 1'b1;
    #0.001;
    check(outputs() === 17'b0, "ON low resets every output at once");
    reset_seen = 1'b1;
  end

  always @(en or enc or trim or lvl or chk_hi or chk_lo or done or fail)
    if (reset_seen && on === 1'b0 && outputs() !== 17'b0)
      check(1'b0, "outputs stay reset while ON is low");

  always @(clk)
    if (reset_seen && (^outputs()) === 1'bx)
      check(1'b0, "no unknown output after the first reset");

  // EN rises once at the start and again after each four-cycle pause of the bounded wait
  always @(posedge en) begin
    en_rises++;
    if (en_fell_at >= 0.0)
      check($realtime - en_fell_at > 4.0 * PERIOD - 1.0 && $realtime - en_fell_at < 4.0 * PERIOD + 1.0,
            "EN low for four cycles between tries");
    en_rose_at = $realtime;
    #0.001;
    check(enc === 1'b1, "ENC rises with EN");
    check(lvl === onehot(captured_sel), "level captured from SEL as EN rises");
    check(trim === START_CODE, "search starts from 100000");
    check(chk_hi === 1'b0 && chk_lo === 1'b0 && done === 1'b0 && fail === 1'b0, "a try starts with no check or result");
  end

  always @(negedge en) begin
    if (on === 1'b1) begin
      en_fell_at = $realtime;
      #0.001;
      if (enc === 1'b1) begin
        // a failed end check: the core goes off first, and the pin switch closes a cycle later
        check(fail !== 1'b1, "EN falls before FAIL rises");
        #(PERIOD);
        if (on === 1'b1)
          check(enc === 1'b0 && fail === 1'b1, "ENC falls and FAIL rises one cycle after EN on a failure");
      end else if (fail !== 1'b1) begin
        check(enc === 1'b0, "ENC falls with EN");
        check($realtime - en_rose_at > 16.0 * PERIOD - 1.0, "a try waits 16 cycles for READY");
        check(!(ready === 1'b1 && $realtime - ready_rose_at > PERIOD + 1.0), "no new try once READY has been up for a cycle");
      end
    end
  end

  always @(posedge ready)
    ready_rose_at = $realtime;

  always @(posedge dut.armed)
    if (armed_at < 0.0)
      armed_at = $realtime;

  // the READY synchroniser is clear on every entry into the wait
  always @(dut.state) begin
    if (on === 1'b1 && dut.state == dut.WAIT_READY) begin
      wait_entered_at = $realtime;
      #0.001;
      check(dut.ready_sync === 2'b00, "READY synchroniser clear on entering the wait");
    end
  end

  // ENC rises again only with EN, after a pause of the bounded wait
  always @(posedge enc) begin
    #0.001;
    if (enc_fell_at >= 0.0)
      check(en_fell_at >= 0.0 && en_fell_at > enc_fell_at - 1.0 && en_fell_at < enc_fell_at + 1.0,
            "ENC rises again only after a pause of EN");
  end

  always @(negedge enc)
    if (on === 1'b1)
      enc_fell_at = $realtime;

  always @(en or enc)
    if (on === 1'b1 && enc === 1'b1 && en !== 1'b1) begin
      #(PERIOD + 1.0);
      if (on === 1'b1)
        check(enc === 1'b0 && fail === 1'b1, "ENC high without EN only in the cycle before FAIL");
    end

  // end checks: one side at a time, at its own end of the range, with the comparators on
  always @(chk_hi or chk_lo or enc or trim) begin
    #0.001;
    if (on === 1'b1) begin
      check(!(chk_hi === 1'b1 && chk_lo === 1'b1), "CHK_HI and CHK_LO never both high");
      if (chk_hi === 1'b1)
        check(trim === 6'd63 && enc === 1'b1, "CHK_HI only at code 63 with ENC high");
      if (chk_lo === 1'b1)
        check(trim === 6'd0 && enc === 1'b1, "CHK_LO only at code 0 with ENC high");
    end
  end

  always @(negedge chk_hi or negedge chk_lo) begin
    #0.001;
    if (on === 1'b1)
      check((enc === 1'b0 && en === 1'b1) || (en === 1'b0 && enc === 1'b1) || trim === START_CODE,
            "an end check ends in a pass with ENC, a failure with EN or a restart");
  end

  // A SUPPLY_OK low of a whole cycle or more, with the comparators on, must restart the search
  always @(negedge supply_ok)
    if (on === 1'b1 && enc === 1'b1)
      supply_fell_at = $realtime;

  // A low still under way when ENC falls counts too, one that has ended does not
  always @(posedge supply_ok) begin
    if (on === 1'b1 && supply_fell_at >= on_rose_at && $realtime - supply_fell_at >= PERIOD)
      latest_long_low = supply_fell_at;
    supply_rose_at = $realtime;
  end

  always @(negedge enc)
    if (on === 1'b1 && supply_fell_at >= on_rose_at && supply_rose_at < supply_fell_at
        && $realtime - supply_fell_at >= PERIOD)
      latest_long_low = supply_fell_at;

  // What DONE or FAIL must agree with: the model's VREF at the final code. The last sample that
  // the result rests on falls 1.5 cycles before DONE and before FAIL.
  task automatic check_result(input logic passed);
    real    last_sample_at;
    integer index;
    index = level_of(captured_sel);
    last_sample_at = $realtime - 1.5 * PERIOD;
    check(analog.should_pass(index, run_vdd) === passed,
          $sformatf("%s at code %0d, VREF %0.4f V against the tap %0.4f V", passed ? "DONE" : "FAIL", trim,
                    analog.vref_volts(index, trim, run_vdd), analog.tap_volts(index)));
    check(trim == analog.expected_code(index, run_vdd),
          $sformatf("code %0d at the end, expected %0d", trim, analog.expected_code(index, run_vdd)));
    check(analog.within_window(index, trim, run_vdd) === passed, "DONE exactly when VREF is within 3 % of the tap");
    check(lvl === onehot(captured_sel), "level at the end is the captured one");
    check(last_msb_at > latest_long_low, "search restarted after each SUPPLY_OK low");
    if (loss_started_at >= 0.0 && loss_started_at < last_sample_at) begin
      check(wait_entered_at > loss_started_at, "a loss before the last sample goes back to the wait for READY");
      check(last_msb_at > loss_started_at, "a loss before the last sample restarts the search");
    end
  endtask

  always @(posedge done) begin
    if (on === 1'b1) begin
      done_rises++;
      done_rose_at = $realtime;
      check(done_rises == 1 && fail_rises == 0, "DONE rises once, and never with FAIL");
      check(enc === 1'b0 && en === 1'b1 && chk_hi === 1'b0 && chk_lo === 1'b0,
            "EN high, ENC and the checks low at DONE");
      check(enc_fell_at > 0.0 && $realtime - enc_fell_at > PERIOD - 1.0
            && $realtime - enc_fell_at < PERIOD + 1.0, "ENC falls one cycle before DONE");
      check_result(1'b1);
    end
  end

  always @(posedge fail) begin
    if (on === 1'b1) begin
      fail_rises++;
      #0.001;
      fail_rose_at = $realtime - 0.001;
      check(fail_rises == 1 && done_rises == 0, "FAIL rises once, and never with DONE");
      check({en, enc, chk_hi, chk_lo, done} === 5'b0, "EN, ENC, the checks and DONE low at FAIL");
      check(trim === 6'd63 || trim === 6'd0, "FAIL only at an end of the range");
      check_result(1'b0);
    end
  end

  always @(negedge done or negedge fail)
    if (on === 1'b1)
      check(1'b0, "DONE and FAIL fall only with ON");

  always @(trim or lvl or en or enc or chk_hi or chk_lo or fail)
    if (on === 1'b1 && done === 1'b1)
      check(1'b0, "outputs held after DONE");

  // from just after FAIL rose, which takes EN and ENC down with it
  always @(trim or lvl or en or enc or chk_hi or chk_lo or done)
    if (on === 1'b1 && fail === 1'b1 && fail_rose_at >= 0.0 && $realtime > fail_rose_at)
      check(1'b0, "outputs held after FAIL");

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

  // a short loss of READY or SUPPLY_OK at loss_at_ns after ON rose
  always @(supply_start) begin : loss_profile
    integer id;
    id = run_id;
    if (loss_at_ns >= 0.0) begin
      #(loss_at_ns);
      if (id == run_id && on === 1'b1) begin
        loss_started_at = $realtime;
        analog.drop(loss_of_supply, LOSS_NS);
      end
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
    analog.ready_start     = 1;
    analog.vref25          = 2.5;
  endtask

  task automatic raise_on(input integer sel_code);
    @(posedge clk);
    #(on_phase_ns / 2.0);
    run_id++;
    runs++;
    captured_sel = sel_code;
    sel          = sel_code;
    analog.starts = 0;
    #(on_phase_ns / 2.0);
    on = 1'b1;
    -> supply_start;
  endtask

  // until DONE or FAIL
  task automatic wait_result(input real limit_ns);
    real start;
    start = $realtime;
    while (done !== 1'b1 && fail !== 1'b1 && $realtime - start < limit_ns)
      @(posedge clk);
    check(done === 1'b1 || fail === 1'b1, "DONE or FAIL within the time limit");
  endtask

  task automatic drop_on(input real low_ns);
    #(uniform(0.0, PERIOD));
    on = 1'b0;
    #(low_ns);
  endtask

  // A whole calibration with the current analog side and settings, then ON cycled off
  task automatic calibrate(input integer sel_code);
    raise_on(sel_code);
    wait_result(ramp_ns + stall_ns + 400_000.0);
    repeat (pick(2, 6)) @(posedge clk);
    drop_on(uniform(2.0, 3.0) * PERIOD);
  endtask

  // An undisturbed run that leaves ON high after DONE or FAIL, whose times place the disturbances
  // of the runs that repeat it
  task automatic measure_timeline(input integer sel_code);
    dip_at_ns  = NO_DIP;
    loss_at_ns = NO_DIP;
    raise_on(sel_code);
    wait_result(400_000.0);
  endtask

  // the end of the armed span of the last run: ENC falling after a pass, or FAIL
  function automatic real finished_ns();
    return (fail === 1'b1 ? fail_rose_at : enc_fell_at) - on_rose_at;
  endfunction

  // A start between two clock edges of the run, at least 100 ns clear of both once the loss is over
  function automatic real between_edges(input real after_on_ns);
    real at;
    real edge_at;
    at      = on_rose_at + after_on_ns;
    edge_at = $floor(at / (PERIOD / 2.0)) * (PERIOD / 2.0);
    return edge_at + uniform(100.0, PERIOD / 2.0 - LOSS_NS - 100.0) - on_rose_at;
  endfunction

  integer s;
  integer r;
  integer k;
  integer side;
  real    enc_fall_ns;
  real    first_msb_ns;
  real    armed_ns;
  real    end_ns;
  real    percents [0:5] = '{0.2, 1.5, 2.9, 3.1, 4.5, 8.0};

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

    // Copies whose search ends at code 63 or 0 with VREF there a set distance from the tap: within
    // 3 % they must pass, beyond it fail
    scenario = "end of the range";
    run_vdd = 3.3;
    analog.vdd = run_vdd;
    for (s = 0; s < 5; s++)
      for (side = 0; side < 2; side++)
        for (r = 0; r < 6; r++) begin
          new_analog(uniform(200.0, WORST_STEP + SPARE), 1'b0);
          analog.end_copy(s, side == 0, percents[r], analog.level_volts(s) * uniform(0.003, 0.02));
          on_phase_ns = uniform(0.0, PERIOD);
          raise_on(s);
          wait_result(400_000.0);
          check((done === 1'b1) === (percents[r] < 3.0),
                $sformatf("code %0d with VREF %0.1f %% %s the tap ends in %s", trim, percents[r],
                          side == 0 ? "above" : "below", done === 1'b1 ? "DONE" : "FAIL"));
          repeat (pick(2, 6)) @(posedge clk);
          check(fail === (percents[r] >= 3.0) && done === (percents[r] < 3.0), "result held until ON falls");
          drop_on(uniform(2.0, 3.0) * PERIOD);
        end

    // no VREF25: the tap sits at 0 V, so the search ends at code 63 and its end check fails
    scenario = "no VREF25";
    for (s = 0; s < 8; s++) begin
      new_analog(WORST_STEP + SPARE, 1'b0);
      analog.vref25 = 0.0;
      raise_on(s);
      wait_result(400_000.0);
      check(fail === 1'b1 && done === 1'b0, "without VREF25 every level fails");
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
      enc_fall_ns  = finished_ns();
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
      enc_fall_ns = finished_ns();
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

    // Losses of READY or SUPPLY_OK of 0.5 us that fall between two clock edges, so that no sample
    // sees them, anywhere from the first good supply sample to the end of the checks. Copies in
    // the range, at 63 and at 0, passing and failing.
    scenario = "short losses";
    for (s = 0; s < 5; s++)
      for (side = 0; side < 5; side++) begin
        new_analog(WORST_STEP + SPARE, 1'b0);
        case (side)
          1: analog.end_copy(s, 1'b1, 2.0, analog.level_volts(s) * 0.01);
          2: analog.end_copy(s, 1'b1, 4.0, analog.level_volts(s) * 0.01);
          3: analog.end_copy(s, 1'b0, 2.0, analog.level_volts(s) * 0.01);
          4: analog.end_copy(s, 1'b0, 4.0, analog.level_volts(s) * 0.01);
          default: ;
        endcase
        run_vdd = 3.3;
        analog.vdd = run_vdd;
        on_phase_ns = 700.0;
        measure_timeline(s);
        armed_ns = armed_at - on_rose_at;
        end_ns   = finished_ns();
        repeat (2) @(posedge clk);
        drop_on(2.0 * PERIOD);
        for (r = 0; r < 8; r++) begin
          loss_at_ns     = between_edges(uniform(armed_ns, end_ns));
          loss_of_supply = r % 2;
          calibrate(s);
        end
        // and one in each half cycle of the last 3 cycles
        for (k = 6; k >= 1; k--) begin
          loss_at_ns     = between_edges(end_ns - k * PERIOD / 2.0 + 1.0);
          loss_of_supply = k % 2;
          calibrate(s);
        end
        loss_at_ns = NO_DIP;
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

    // ON falls at every half cycle from its rise to past the result, then rises again on another
    // level: a copy in the range, one failing at 63, one passing at 0, and one without READY
    scenario = "ON low at every cycle";
    for (side = 0; side < 4; side++) begin
      new_analog(WORST_STEP + SPARE, 1'b0);
      case (side)
        1: analog.end_copy(4, 1'b1, 5.0, analog.level_volts(4) * 0.01);
        2: analog.end_copy(4, 1'b0, 1.0, analog.level_volts(4) * 0.01);
        default: ;
      endcase
      on_phase_ns = 700.0;
      if (side == 3) begin
        analog.ready_start = 1000;
        raise_on(4);
        #(3.0 * 20.0 * PERIOD);
        end_ns = $realtime - on_rose_at;
      end else begin
        measure_timeline(4);
        end_ns = finished_ns() + 3.0 * PERIOD;
      end
      repeat (2) @(posedge clk);
      drop_on(2.0 * PERIOD);
      for (k = 0; k * PERIOD / 2.0 < end_ns; k++) begin
        raise_on(4);
        #(k * PERIOD / 2.0 + uniform(0.0, PERIOD / 2.0));
        on = 1'b0;
        #(k % 3 == 0 ? uniform(50.0, PERIOD / 2.0) : uniform(PERIOD, 3.0 * PERIOD));
        if (side == 3)
          analog.ready_start = 1;
        calibrate(k % 4);
        if (side == 3)
          analog.ready_start = 1000;
      end
    end

    // READY never comes: the sequencer tries again every 20 cycles, with DONE and FAIL low
    scenario = "no READY";
    for (s = 0; s < 3; s++) begin
      new_analog(WORST_STEP + SPARE, 1'b0);
      analog.ready_start = 1000;
      raise_on(2 * s);
      #(600_000.0);
      check(done === 1'b0 && fail === 1'b0, "without READY no DONE and no FAIL");
      check(en_rises >= 7 && en_rises <= 8, $sformatf("without READY a try every 20 cycles (%0d tries)", en_rises));
      drop_on(2.0 * PERIOD);
    end

    // READY only from the second, third or fourth try: a normal calibration then
    scenario = "READY on a later try";
    for (s = 0; s < 5; s++)
      for (r = 2; r <= 4; r++) begin
        new_analog(WORST_STEP + SPARE, 1'b0);
        analog.ready_start = r;
        raise_on(s);
        wait_result(r * 20.0 * PERIOD + 400_000.0);
        check(en_rises == r, $sformatf("READY on try %0d, result after %0d tries", r, en_rises));
        repeat (3) @(posedge clk);
        drop_on(2.0 * PERIOD);
      end

    // READY in the last cycles of the wait: once it has been sampled, the time-out must keep the core
    scenario = "READY late in the wait";
    for (s = 0; s < 4; s++) begin
      new_analog(WORST_STEP + SPARE, 1'b0);
      analog.ready_delay_ns = (14.0 + 0.3 * s) * PERIOD;
      raise_on(s);
      wait_result(400_000.0);
      check(en_rises == 1, $sformatf("READY %0.1f cycles after EN kept on the first try (%0d tries)",
                                     14.0 + 0.3 * s, en_rises));
      repeat (3) @(posedge clk);
      drop_on(2.0 * PERIOD);
    end

    // the supply stays below the SUPPLY_OK threshold, then comes up
    scenario = "supply low";
    new_analog(WORST_STEP + SPARE, 1'b0);
    run_vdd = 2.7;
    analog.vdd = run_vdd;
    raise_on(4);
    #(300_000.0);
    check(done === 1'b0 && fail === 1'b0, "no DONE or FAIL while SUPPLY_OK stays low");
    run_vdd = 3.3;
    analog.vdd = run_vdd;
    wait_result(200_000.0);
    drop_on(2.0 * PERIOD);

    // the timeline with the supply up and READY 3 us after EN, in the range and at code 63
    scenario = "timeline";
    for (side = 0; side < 2; side++) begin
      new_analog(WORST_STEP + SPARE, 1'b0);
      if (side == 1)
        analog.end_copy(4, 1'b1, 1.0, analog.level_volts(4) * 0.01);
      analog.ready_delay_ns = 3000.0;
      on_phase_ns = 100.0;
      measure_timeline(4);
      $display("timeline from ON rising, READY 3 us after EN, code %0d: EN %0.1f us, first decision %0.1f us, ENC falling %0.1f us, DONE %0.1f us",
               trim, (en_rose_at - on_rose_at) / 1000.0, (first_msb_at - on_rose_at) / 1000.0,
               (enc_fell_at - on_rose_at) / 1000.0, (done_rose_at - on_rose_at) / 1000.0);
      drop_on(2.0 * PERIOD);
    end

    check(states_reset[10:0] === 11'h7ff, $sformatf("ON fell in every state of the sequencer (%b)", states_reset[10:0]));

    $display("logic bench finished: %0d runs, %0d checks", runs, checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
