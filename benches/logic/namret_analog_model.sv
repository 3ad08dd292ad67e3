// Behavioural analog side of Namret for the logic bench
`timescale 1ns / 1ps

module namret_analog_model (
  input  logic       en,
  input  logic       enc,
  input  logic [5:0] trim,
  input  logic [4:0] lvl,
  output logic       ready,
  output logic       cmp,
  output logic       supply_ok
);

  localparam real CORE_MIN_VDD       = 2.0;
  localparam real COMPARATOR_MIN_VDD = 2.90;
  localparam real HEADROOM           = 0.35;
  localparam real NOISE_NS           = 100.0;

  // set by the bench between runs
  real    vdd             = 3.3;
  real    vref25          = 2.5;
  real    settle_ns       = 1000.0;
  real    supply_delay_ns = 500.0;
  real    ready_delay_ns  = 3000.0;
  real    vref_table [0:319];
  integer seed            = 1;

  logic [15:0] compared;
  real         changed_at;
  real         core_started_at;
  real         settle_wake;
  real         ready_wake;
  real         noise_wake;
  logic        core_running;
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

  // VREF of the core side, which sags with the supply once the branch runs out of headroom
  function automatic real vref_volts(input integer index, input integer code, input real supply);
    real volts;
    volts = vref_table[index * 64 + code];
    if (volts > supply - HEADROOM)
      volts = supply - HEADROOM;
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

  // bias core and READY
  always @(en or vdd) begin
    if (en && vdd >= CORE_MIN_VDD) begin
      if (!core_running) begin
        core_running    = 1'b1;
        core_started_at = $realtime;
        ready_wake     <= #(ready_delay_ns) $realtime + ready_delay_ns;
      end
    end else begin
      core_running = 1'b0;
      ready        = 1'b0;
    end
  end

  always @(ready_wake)
    if (core_running && $realtime - core_started_at >= ready_delay_ns - 1e-3)
      ready = 1'b1;

  // Comparator on VREF against the tap. After any change of the trim, the level, the enables, the
  // supply range or the result, CMP is random for settle_ns, and it stays random while VDD is below
  // the 2.90 V that SUPPLY_OK checks. The logic only passes if it samples outside those windows.
  function automatic logic compare_ideal();
    integer index;
    index = level_index(lvl);
    if (enc !== 1'b1 || en !== 1'b1 || ready !== 1'b1 || index < 0 || (^trim) === 1'bx)
      return 1'b0;
    return vref_volts(index, trim, vdd) >= tap_volts(index);
  endfunction

  task automatic update_cmp();
    logic [15:0] inputs;
    logic        supply_short;
    supply_short = vdd <= COMPARATOR_MIN_VDD;
    inputs = {enc, en, ready, lvl, trim, supply_short, compare_ideal()};
    if (inputs !== compared) begin
      compared    = inputs;
      changed_at  = $realtime;
      settle_wake <= #(settle_ns) $realtime + settle_ns;
    end

    if (enc !== 1'b1)
      cmp = 1'b0;
    else if (!supply_short && $realtime - changed_at >= settle_ns - 1e-3)
      cmp = compare_ideal();
    else
      cmp = $random(seed) & 1;
  endtask

  initial begin
    compared       = 16'bx;
    changed_at     = 0.0;
    core_running   = 1'b0;
    ready          = 1'b0;
    cmp            = 1'b0;
    supply_ok      = 1'b0;
    supply_raw     = 1'b0;
    supply_delayed = 1'b0;
    noise_wake     = 0.0;
  end

  always @(trim or lvl or en or enc or ready or vdd or vref25 or settle_wake or noise_wake)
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

  always @(supply_delayed or enc)
    supply_ok = enc && supply_delayed;

endmodule
