// -----------------------------------------------------------------------------
// bohvane_lna.sv  Real-number model of the Bohvane LNA
// -----------------------------------------------------------------------------
// rf_in is the incident wave at the 50 ohm input, half the source EMF, so a
// tone of amplitude A carries A^2 / 100 W of available power. rf_out is the
// voltage across the 50 ohm load, so rf_out / rf_in is S21 in small signal.

`timescale 1ps / 1fs

module lna #(
  parameter real    GAIN_DB      = 15.279,
  parameter real    NF_DB        = 2.42,
  parameter real    A3           = -25.0,
  parameter real    A5           = -300.0,
  parameter real    KNEE_V       = 0.045,
  parameter real    SPAN_V       = 0.04,
  parameter real    WAKE_NS      = 70.6,
  parameter real    ISOLATION_DB = -45.0,
  parameter integer NOISE        = 0,
  parameter integer SEED         = 1,
  parameter real    STEP_PS      = 1.0e12 / (32 * 5.5e9)
) (
  input  var real rf_in,
  output var real rf_out,
  input  logic    pd,
  input  logic    vcc,
  input  logic    iref
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0        = 290.0;
  localparam real Z0        = 50.0;

  localparam real G         = 10.0 ** (GAIN_DB / 20.0);
  localparam real G_OFF     = 10.0 ** (ISOLATION_DB / 20.0);
  localparam real F         = 10.0 ** (NF_DB / 10.0);

  // (F - 1) k T0 Z0 one-sided on the incident wave, over a band of 1 / (2 STEP)
  localparam real NOISE_RMS = $sqrt((F - 1.0) * BOLTZMANN * T0 * Z0 / (2.0 * STEP_PS * 1.0e-12));

  // 1 dB short of the final level after WAKE_NS
  localparam real TAU_PS    = 1.0e3 * WAKE_NS / $ln(1.0 / (1.0 - 10.0 ** (-1.0 / 20.0)));

  localparam real KNEE_OUT   = KNEE_V + A3 * KNEE_V ** 3 + A5 * KNEE_V ** 5;
  localparam real KNEE_SLOPE = 1.0 + 3.0 * A3 * KNEE_V ** 2 + 5.0 * A5 * KNEE_V ** 4;

  // $dist_normal returns integers, so it draws in millionths of a sigma
  localparam integer NORMAL_SCALE = 1000000;

  initial
    if (!(KNEE_V > 0.0 && SPAN_V > 0.0 && WAKE_NS > 0.0 && STEP_PS > 0.0 && NF_DB >= 0.0))
      $fatal(1, "lna: KNEE_V, SPAN_V, WAKE_NS and STEP_PS must be positive and NF_DB not negative");

  // ---------------------------------------------------------------------------
  // Transfer
  // ---------------------------------------------------------------------------
  function automatic real shape(input real u);
    real magnitude;
    magnitude = (u < 0.0) ? -u : u;
    if (magnitude <= KNEE_V)
      return u + A3 * u ** 3 + A5 * u ** 5;
    return (u < 0.0 ? -1.0 : 1.0)
           * (KNEE_OUT + KNEE_SLOPE * SPAN_V * $tanh((magnitude - KNEE_V) / SPAN_V));
  endfunction

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  real    noise    = 0.0;
  real    released = 0.0;
  real    env      = 0.0;
  logic   on       = 1'b0;
  integer state    = SEED;
  integer steps    = 0;

  task automatic update;
    logic enabled;
    enabled = (vcc === 1'b1) && (iref === 1'b1) && (pd === 1'b0);
    if (enabled && !on)
      released = $realtime;
    on  = enabled;
    env = on ? 1.0 - $exp(-($realtime - released) / TAU_PS) : 0.0;

    // A NaN or infinite input gives 0 V out, so nothing downstream sees a non-finite value.
    if (rf_in - rf_in != 0.0)
      rf_out = 0.0;
    else
      rf_out = env * G * shape(rf_in + noise) + (1.0 - env) * G_OFF * rf_in;
  endtask

  always @(rf_in, pd, vcc, iref)
    update();

  // ---------------------------------------------------------------------------
  // Noise steps
  // ---------------------------------------------------------------------------
  // Each step is scheduled from its index, not from the last delay, so the
  // femtosecond rounding of a 5.681818 ps step does not add up over a run.
  initial forever begin
    noise = (NOISE != 0) ? NOISE_RMS * $dist_normal(state, 0, NORMAL_SCALE) / NORMAL_SCALE : 0.0;
    update();
    steps = steps + 1;
    #(steps * STEP_PS - $realtime);
  end

endmodule
