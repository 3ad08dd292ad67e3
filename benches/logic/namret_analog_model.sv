// Behavioural analog side of Namret for the logic bench
`timescale 1ns / 1ps

module namret_analog_model (
  input  logic       en,
  input  logic       enc,
  input  logic [5:0] trim,
  input  logic [4:0] lvl,
  input  logic       chk_hi,
  input  logic       chk_lo,
  output logic       ready,
  output logic       cmp,
  output logic       supply_ok
);

  localparam real CORE_MIN_VDD       = 2.0;
  localparam real COMPARATOR_MIN_VDD = 2.90;
  localparam real HEADROOM           = 0.35;
  localparam real NOISE_NS           = 100.0;
  localparam real END_WINDOW         = 0.03;

  // set by the bench between runs
  real    vdd             = 3.3;
  real    vref25          = 2.5;
  real    settle_ns       = 1000.0;
  real    supply_delay_ns = 500.0;
  real    ready_delay_ns  = 3000.0;
  integer ready_start     = 1;
  real    vref_table [0:319];
  integer seed            = 1;

  // counted and forced by the bench
  integer starts          = 0;
  logic   ready_dropped   = 1'b0;
  logic   supply_dropped  = 1'b0;

  logic [18:0] compared;
  real         changed_at;
  real         core_started_at;
  real         settle_wake;
  real         ready_wake;
  real         noise_wake;
  logic        core_running;
  logic        core_ready;
  logic        supply_raw;
  logic        supply_delayed;

  function automatic real level_volts(input integer index);
    case (index)
      0:       return 1.0;
      1:       return 1.5;
      2:       return 1.8;
      3:       return 2.0;
      default: return 2.5;
    endcase
  endfunction

  function automatic integer level_index(input logic [4:0] onehot);
    case (onehot)
      5'b00001: return 0;
      5'b00010: return 1;
      5'b00100: return 2;
      5'b01000: return 3;
      5'b10000: return 4;
      default:  return -1;
    endcase
  endfunction

  function automatic real tap_volts(input integer index);
    return level_volts(index) * vref25 / 2.5;
  endfunction

  // the divider moves every tap 3 % up under CHK_HI and 3 % down under CHK_LO
  function automatic real moved_tap(input integer index, input logic up, input logic down);
    if (up)
      return tap_volts(index) * (1.0 + END_WINDOW);
    if (down)
      return tap_volts(index) * (1.0 - END_WINDOW);
    return tap_volts(index);
  endfunction

  // VREF of the core side, which sags with the supply once the branch runs out of headroom and
  // never goes below VSS
  function automatic real vref_volts(input integer index, input integer code, input real supply);
    real volts;
    volts = vref_table[index * 64 + code];
    if (volts > supply - HEADROOM)
      volts = supply - HEADROOM;
    if (volts < 0.0)
      volts = 0.0;
    return volts;
  endfunction

  // what the search should end at: the largest code whose VREF is at or above the tap
  function automatic integer expected_code(input integer index, input real supply);
    integer code;
    expected_code = 0;
    for (code = 0; code < 64; code++)
      if (vref_volts(index, code, supply) >= tap_volts(index))
        expected_code = code;
  endfunction

  // whether VREF at this code is within the 3 % window of the tap
  function automatic logic within_window(input integer index, input integer code, input real supply);
    real volts;
    volts = vref_volts(index, code, supply);
    return tap_volts(index) > 0.0 && volts >= moved_tap(index, 1'b0, 1'b1)
           && volts < moved_tap(index, 1'b1, 1'b0);
  endfunction

  // whether the calibration should end with DONE: inside the range the search brackets the tap,
  // and an end code passes only its own check
  function automatic logic should_pass(input integer index, input real supply);
    integer code;
    code = expected_code(index, supply);
    if (code == 63)
      return vref_volts(index, 63, supply) < moved_tap(index, 1'b1, 1'b0);
    if (code == 0)
      return vref_volts(index, 0, supply) >= moved_tap(index, 1'b0, 1'b1);
    return 1'b1;
  endfunction

  // Copy whose search ends at code 63 with VREF there the given percentage above the tap, or at
  // code 0 with VREF there that far below it
  task automatic end_copy(input integer index, input logic top, input real percent, input real step);
    integer code;
    for (code = 0; code < 64; code++)
      if (top)
        vref_table[index * 64 + code] = tap_volts(index) * (1.0 + percent / 100.0) + step * (63 - code);
      else
        vref_table[index * 64 + code] = tap_volts(index) * (1.0 - percent / 100.0) - step * code;
  endtask

  // Bias core and READY. READY comes only from the core's start number ready_start on.
  always @(en or vdd) begin
    if (en && vdd >= CORE_MIN_VDD) begin
      if (!core_running) begin
        core_running    = 1'b1;
        core_started_at = $realtime;
        starts++;
        ready_wake     <= #(ready_delay_ns) $realtime + ready_delay_ns;
      end
    end else begin
      core_running = 1'b0;
      core_ready   = 1'b0;
    end
  end

  always @(ready_wake)
    if (core_running && starts >= ready_start && $realtime - core_started_at >= ready_delay_ns - 1e-3)
      core_ready = 1'b1;

  always @(core_ready or ready_dropped)
    ready = core_ready && !ready_dropped;

  // A short loss of READY or SUPPLY_OK, which disturbs the comparator for as long as a change
  task automatic drop(input logic supply, input real length_ns);
    if (supply)
      supply_dropped = 1'b1;
    else
      ready_dropped = 1'b1;
    #(length_ns);
    supply_dropped = 1'b0;
    ready_dropped  = 1'b0;
  endtask

  // Comparator on VREF against the tap. After any change of the trim, the level, the enables, the
  // supply range or the result, CMP is random for settle_ns, and it stays random while VDD is below
  // the 2.90 V that SUPPLY_OK checks. The logic only passes if it samples outside those windows.
  function automatic logic compare_ideal();
    integer index;
    index = level_index(lvl);
    if (enc !== 1'b1 || en !== 1'b1 || ready !== 1'b1 || index < 0 || (^trim) === 1'bx)
      return 1'b0;
    return vref_volts(index, trim, vdd) >= moved_tap(index, chk_hi === 1'b1, chk_lo === 1'b1);
  endfunction

  task automatic update_cmp();
    logic [18:0] inputs;
    logic        supply_short;
    logic        disturbed;
    supply_short = vdd <= COMPARATOR_MIN_VDD;
    disturbed    = ready_dropped || supply_dropped;
    inputs = {enc, en, ready, lvl, trim, chk_hi, chk_lo, disturbed, supply_short, compare_ideal()};
    if (inputs !== compared) begin
      compared    = inputs;
      changed_at  = $realtime;
      settle_wake <= #(settle_ns) $realtime + settle_ns;
    end

    if (enc !== 1'b1)
      cmp = 1'b0;
    else if (!supply_short && !disturbed && $realtime - changed_at >= settle_ns - 1e-3)
      cmp = compare_ideal();
    else
      cmp = $random(seed) & 1;
  endtask

  initial begin
    compared       = 19'bx;
    changed_at     = 0.0;
    core_running   = 1'b0;
    core_ready     = 1'b0;
    ready          = 1'b0;
    cmp            = 1'b0;
    supply_ok      = 1'b0;
    supply_raw     = 1'b0;
    supply_delayed = 1'b0;
    noise_wake     = 0.0;
  end

  always @(trim or lvl or chk_hi or chk_lo or en or enc or ready or ready_dropped or supply_dropped
           or vdd or vref25 or settle_wake or noise_wake)
    update_cmp();

  // noise draws fall between the clock edges, so that none races a sampling edge
  initial begin
    #37.0;
    forever #(NOISE_NS) noise_wake = $realtime;
  end

  // Supply sense: VDD x 25/29 against VREF25 (2.90 V), through the comparator's delay. It reads
  // low at once when ENC falls, as the comparator is then unpowered.
  always @(vdd or vref25 or enc) begin
    supply_raw      = enc && vdd * 25.0 / 29.0 > vref25;
    supply_delayed <= #(supply_delay_ns) supply_raw;
  end

  always @(supply_delayed or enc or supply_dropped)
    supply_ok = enc && supply_delayed && !supply_dropped;

endmodule
