// -----------------------------------------------------------------------------
// bohvane_lna_tb.sv  Self-checking testbench of the LNA model
// -----------------------------------------------------------------------------

`timescale 1ps / 1fs

module bohvane_lna_tb #(
  parameter real    GAIN_DB            = 15.279,
  parameter real    NF_DB              = 2.42,
  parameter real    A3                 = -25.0,
  parameter real    A5                 = -300.0,
  parameter real    KNEE_V             = 0.045,
  parameter real    SPAN_V             = 0.04,
  parameter real    WAKE_NS            = 70.6,
  parameter real    ISOLATION_DB       = -45.0,
  parameter integer SEED               = 1,
  parameter real    STEP_PS            = 1.0e12 / (32 * 5.5e9),
  parameter real    RAMP_START_DBM     = -40.0,
  parameter real    RAMP_STOP_DBM      = -8.0,
  parameter real    TWO_TONE_START_DBM = -40.0,
  parameter real    TWO_TONE_STOP_DBM  = -30.0,
  parameter real    TWO_TONE_STEP_DB   = 5.0,
  parameter integer NOISE_SAMPLES      = 65536
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam real PI        = 3.14159265358979323846;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0        = 290.0;
  localparam real Z0        = 50.0;
  localparam real STEP      = STEP_PS * 1.0e-12;

  localparam real F0        = 5.5e9;
  localparam real F_LOW     = 5.495e9;
  localparam real F_HIGH    = 5.505e9;
  localparam real HOLD      = 200.0e-9;

  localparam real GAIN_LEVEL_DBM = -40.0;
  localparam real TONE_PEAK      = $sqrt(2.0 * Z0 * 1.0e-3 * 10.0 ** (GAIN_LEVEL_DBM / 10.0));
  localparam real GAIN_TOL_DB    = 0.01;
  localparam real ISOLATION_TOL  = 0.1;
  localparam real ISOLATION_MAX  = -20.0;
  localparam real WAKE_TOL       = 0.02;
  localparam real WAKE_BAND_DB   = 1.0;
  localparam real NF_TOL_DB      = 0.1;

  localparam integer MEASURE_PERIODS = 64;
  localparam integer SETTLED_PERIODS = 16;
  localparam integer RESET_SAMPLES   = 64;

  // ramp of the transistor compression bench
  localparam real    RAMP_SETTLE        = 10.0e-9;
  localparam integer RAMP_CYCLES        = 6;
  localparam real    RAMP_DB_PER_WINDOW = 0.25;

  localparam real G     = 10.0 ** (GAIN_DB / 20.0);
  localparam real G_OFF = 10.0 ** (ISOLATION_DB / 20.0);
  localparam real TAU   = 1.0e-9 * WAKE_NS / $ln(1.0 / (1.0 - 10.0 ** (-1.0 / 20.0)));

  localparam integer PER_PERIOD   = $rtoi(1.0 / (F0 * STEP) + 0.5);
  localparam integer HOLD_SAMPLES = $rtoi(HOLD / STEP + 0.5);

  // ten time constants leave the gain 0.0004 dB short of its final value
  localparam integer WAKE_PERIODS = $rtoi(10.0 * TAU * F0) + 1 + SETTLED_PERIODS;

  // ---------------------------------------------------------------------------
  // Models
  // ---------------------------------------------------------------------------
  real  rf_in   = 0.0;
  real  silence = 0.0;
  real  rf_out_quiet, rf_out_noisy;
  logic vcc = 1'b0, iref = 1'b0, pd = 1'bx;
  logic pd_noisy = 1'bx;

  lna #(
    .GAIN_DB(GAIN_DB), .NF_DB(NF_DB), .A3(A3), .A5(A5), .KNEE_V(KNEE_V), .SPAN_V(SPAN_V),
    .WAKE_NS(WAKE_NS), .ISOLATION_DB(ISOLATION_DB), .NOISE(0), .SEED(SEED), .STEP_PS(STEP_PS)
  ) quiet (
    .rf_in(rf_in), .rf_out(rf_out_quiet), .pd(pd), .vcc(vcc), .iref(iref)
  );

  lna #(
    .GAIN_DB(GAIN_DB), .NF_DB(NF_DB), .A3(A3), .A5(A5), .KNEE_V(KNEE_V), .SPAN_V(SPAN_V),
    .WAKE_NS(WAKE_NS), .ISOLATION_DB(ISOLATION_DB), .NOISE(1), .SEED(SEED), .STEP_PS(STEP_PS)
  ) noisy (
    .rf_in(silence), .rf_out(rf_out_noisy), .pd(pd_noisy), .vcc(vcc), .iref(iref)
  );

  // ---------------------------------------------------------------------------
  // Sample grid
  // ---------------------------------------------------------------------------
  // Inputs change on grid instants and outputs are read half a step later,
  // after every model process of the instant has run.
  integer sample = 0;
  integer failures = 0;
  integer nonfinite = 0;
  real    out_quiet, out_noisy;

  function logic finite(input real value);
    return value - value == 0.0;
  endfunction

  task advance;
    #((sample + 0.5) * STEP_PS - $realtime);
    out_quiet = rf_out_quiet;
    out_noisy = rf_out_noisy;
    if (out_quiet - out_quiet != 0.0 || out_noisy - out_noisy != 0.0)
      nonfinite = nonfinite + 1;
    sample = sample + 1;
    #(sample * STEP_PS - $realtime);
  endtask

  task fail(input string message);
    $display("FAIL %s", message);
    failures = failures + 1;
  endtask

  function real amplitude(input real dbm);
    return $sqrt(2.0 * Z0 * 1.0e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // ---------------------------------------------------------------------------
  // Single-bin DFT over whole periods
  // ---------------------------------------------------------------------------
  // Every tone at F0 is taken from one period of tabulated phases, indexed by
  // the grid sample, to keep trigonometry out of the long loops.
  real cosine[0:PER_PERIOD - 1];
  real sine[0:PER_PERIOD - 1];
  real in_re, in_im, out_re, out_im;

  task tabulate;
    integer k;
    for (k = 0; k < PER_PERIOD; k = k + 1) begin
      cosine[k] = $cos(2.0 * PI * k / PER_PERIOD);
      sine[k]   = $sin(2.0 * PI * k / PER_PERIOD);
    end
  endtask

  function real magnitude(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  // tone of the gain, isolation and wake tests
  task tone_periods(input integer periods, input real peak);
    integer k, phase;
    in_re  = 0.0;
    in_im  = 0.0;
    out_re = 0.0;
    out_im = 0.0;
    for (k = 0; k < periods * PER_PERIOD; k = k + 1) begin
      phase = sample % PER_PERIOD;
      rf_in = peak * cosine[phase];
      advance();
      in_re  = in_re + rf_in * cosine[phase];
      in_im  = in_im - rf_in * sine[phase];
      out_re = out_re + out_quiet * cosine[phase];
      out_im = out_im - out_quiet * sine[phase];
    end
  endtask

  function real bin_gain_db;
    return db(magnitude(out_re, out_im) / magnitude(in_re, in_im));
  endfunction

  // ---------------------------------------------------------------------------
  // 1. Reset
  // ---------------------------------------------------------------------------
  integer off_nonzero = 0;
  integer off_leak    = 0;

  task controls(input logic vcc_next, input logic iref_next, input logic pd_next);
    vcc      = vcc_next;
    iref     = iref_next;
    pd       = pd_next;
    pd_noisy = pd_next;
  endtask

  // off with no input: both outputs exactly zero
  task hold_off(input integer count);
    integer k;
    rf_in = 0.0;
    for (k = 0; k < count; k = k + 1) begin
      advance();
      if (out_quiet != 0.0 || out_noisy != 0.0)
        off_nonzero = off_nonzero + 1;
    end
  endtask

  // off with a tone: only the isolation path
  task hold_off_tone(input integer count);
    integer k;
    for (k = 0; k < count; k = k + 1) begin
      rf_in = TONE_PEAK * cosine[sample % PER_PERIOD];
      advance();
      if (out_noisy != 0.0 || $abs(out_quiet - G_OFF * rf_in) > 1.0e-12 * $abs(G_OFF * rf_in))
        off_leak = off_leak + 1;
    end
    rf_in = 0.0;
  endtask

  task hold_on(input integer count);
    integer k;
    for (k = 0; k < count; k = k + 1) begin
      rf_in = TONE_PEAK * cosine[sample % PER_PERIOD];
      advance();
    end
    rf_in = 0.0;
  endtask

  task unknown(input logic vcc_next, input logic iref_next, input logic pd_next);
    controls(vcc_next, iref_next, pd_next);
    hold_off_tone(RESET_SAMPLES);
    hold_off(RESET_SAMPLES);
  endtask

  task reset_test;
    hold_off(RESET_SAMPLES);
    hold_off_tone(RESET_SAMPLES);

    controls(1'b1, 1'b1, 1'bx);
    hold_off(RESET_SAMPLES);
    hold_off_tone(RESET_SAMPLES);

    controls(1'b1, 1'b1, 1'b1);
    hold_off(RESET_SAMPLES);

    controls(1'b1, 1'b1, 1'b0);
    hold_on(RESET_SAMPLES);

    // unknown controls while on
    unknown(1'b1, 1'bx, 1'b0);
    unknown(1'bz, 1'b1, 1'b0);
    unknown(1'b1, 1'b1, 1'bz);
    controls(1'b1, 1'b1, 1'b0);
    hold_on(RESET_SAMPLES);

    controls(1'b1, 1'b1, 1'b1);
    hold_off(RESET_SAMPLES);
    controls(1'b1, 1'b1, 1'b0);

    if (off_nonzero > 0)
      fail($sformatf("reset: %0d samples off with no input gave a non-zero output", off_nonzero));
    if (off_leak > 0)
      fail($sformatf("reset: %0d samples with an unknown or off control left the off behaviour",
                     off_leak));
  endtask

  // ---------------------------------------------------------------------------
  // 2. Gain
  // ---------------------------------------------------------------------------
  // The expected gain holds the compression of the -40 dBm tone itself,
  // (1 + 3/4 A3 A^2 + 5/8 A5 A^4), which reaches 0.01 dB once A3 passes
  // about -150 / V^2.
  real gain_db;

  task gain_test;
    real expected;
    expected = GAIN_DB + db(1.0 + 0.75 * A3 * TONE_PEAK ** 2 + 0.625 * A5 * TONE_PEAK ** 4);

    tone_periods(WAKE_PERIODS, TONE_PEAK);
    tone_periods(MEASURE_PERIODS, TONE_PEAK);
    gain_db = bin_gain_db();
    $display("model_gain_db = %.4f", gain_db);

    if (TONE_PEAK > KNEE_V)
      fail($sformatf("gain: the %.0f dBm tone lies beyond the knee", GAIN_LEVEL_DBM));
    else if ($abs(gain_db - expected) > GAIN_TOL_DB)
      fail($sformatf("gain: %.4f dB, expected %.4f dB", gain_db, expected));
  endtask

  // ---------------------------------------------------------------------------
  // 3. Power-down isolation
  // ---------------------------------------------------------------------------
  task isolation_test;
    real isolation_db;
    pd = 1'b1;
    tone_periods(MEASURE_PERIODS, TONE_PEAK);
    isolation_db = bin_gain_db();

    if (isolation_db > ISOLATION_MAX)
      fail($sformatf("isolation: gain with pd high %.2f dB, above %.0f dB",
                     isolation_db, ISOLATION_MAX));
    if ($abs(isolation_db - ISOLATION_DB) > ISOLATION_TOL)
      fail($sformatf("isolation: gain with pd high %.3f dB, expected %.3f dB",
                     isolation_db, ISOLATION_DB));
  endtask

  // ---------------------------------------------------------------------------
  // 4. Wake
  // ---------------------------------------------------------------------------
  real wake_ns;

  task wake_test;
    real    envelope[$];
    real    settled, last_db, next_db, fraction, tolerance;
    integer start, period, last;

    pd    = 1'b0;
    start = sample;
    for (period = 0; period < WAKE_PERIODS; period = period + 1) begin
      tone_periods(1, TONE_PEAK);
      envelope.push_back(magnitude(out_re, out_im));
    end

    settled = 0.0;
    for (period = WAKE_PERIODS - SETTLED_PERIODS; period < WAKE_PERIODS; period = period + 1)
      settled = settled + envelope[period] / SETTLED_PERIODS;

    // last period outside the band, then the entry between period centres
    last = -1;
    for (period = 0; period < WAKE_PERIODS; period = period + 1)
      if ($abs(db(envelope[period] / settled)) > WAKE_BAND_DB)
        last = period;

    if (last < 0 || last >= WAKE_PERIODS - SETTLED_PERIODS) begin
      fail($sformatf("wake: no entry into the %.0f dB band found in %0d periods",
                     WAKE_BAND_DB, WAKE_PERIODS));
      return;
    end
    last_db  = $abs(db(envelope[last] / settled));
    next_db  = $abs(db(envelope[last + 1] / settled));
    fraction = finite(last_db) ? (last_db - WAKE_BAND_DB) / (last_db - next_db) : 1.0;
    wake_ns  = ((last + fraction) * PER_PERIOD + (PER_PERIOD - 1) / 2.0) * STEP * 1.0e9;
    $display("model_wake_ns = %.3f", wake_ns);

    tolerance = WAKE_TOL * WAKE_NS;
    if (tolerance < 1.0e9 / F0)
      tolerance = 1.0e9 / F0;
    if ($abs(wake_ns - WAKE_NS) > tolerance)
      fail($sformatf("wake: %.3f ns, expected %.3f ns within %.3f ns", wake_ns, WAKE_NS, tolerance));
  endtask

  // ---------------------------------------------------------------------------
  // 5. Noise
  // ---------------------------------------------------------------------------
  task noise_test;
    integer k, loud;
    real    sum, squares, mean, variance, density, nf_db;
    rf_in   = 0.0;
    sum     = 0.0;
    squares = 0.0;
    loud    = 0;
    for (k = 0; k < NOISE_SAMPLES; k = k + 1) begin
      advance();
      sum     = sum + out_noisy;
      squares = squares + out_noisy * out_noisy;
      if (out_quiet != 0.0)
        loud = loud + 1;
    end
    mean     = sum / NOISE_SAMPLES;
    variance = squares / NOISE_SAMPLES - mean ** 2;

    // added noise on the incident wave over the grid's bandwidth, 1 / (2 STEP)
    density = BOLTZMANN * T0 * Z0 / (2.0 * STEP);
    nf_db   = 10.0 * $log10(1.0 + variance / (G ** 2 * density));
    $display("model_nf_db = %.4f", nf_db);

    if ($abs(nf_db - NF_DB) > NF_TOL_DB)
      fail($sformatf("noise: NF %.4f dB, expected %.4f dB", nf_db, NF_DB));
    if (loud > 0)
      fail($sformatf("noise: %0d samples of the noiseless model are not zero with no input", loud));
  endtask

  // ---------------------------------------------------------------------------
  // 6. Compression ramp
  // ---------------------------------------------------------------------------
  // The transistor bench's ramp, so measure/p1db.py reads both alike:
  // 10 ns at the start level, then 0.25 dB a window of six periods.
  task ramp_test;
    integer file, k, count;
    real    rate, time_s, level_dbm;
    rate  = RAMP_DB_PER_WINDOW * F0 / RAMP_CYCLES;
    count = $rtoi((RAMP_SETTLE + (RAMP_STOP_DBM - RAMP_START_DBM) / rate) / STEP + 0.5) + 1;

    file = $fopen("ramp.dat", "w");
    if (file == 0) begin
      fail("ramp: cannot write ramp.dat");
      return;
    end
    $fdisplay(file, "time v(vs) v(rfout)");
    for (k = 0; k < count; k = k + 1) begin
      time_s    = k * STEP;
      level_dbm = RAMP_START_DBM + rate * ((time_s > RAMP_SETTLE) ? time_s - RAMP_SETTLE : 0.0);
      rf_in     = amplitude(level_dbm) * sine[k % PER_PERIOD];
      advance();
      $fdisplay(file, "%.12e %.12e %.12e", time_s, 2.0 * rf_in, out_quiet);
    end
    $fclose(file);
    rf_in = 0.0;
  endtask

  // ---------------------------------------------------------------------------
  // 7. Two tones
  // ---------------------------------------------------------------------------
  task two_tone_test;
    integer file, k, level, levels;
    real    time_s, level_dbm, peak;
    levels = $rtoi((TWO_TONE_STOP_DBM - TWO_TONE_START_DBM) / TWO_TONE_STEP_DB + 1.0e-9) + 1;

    file = $fopen("twotone.dat", "w");
    if (file == 0) begin
      fail("two-tone: cannot write twotone.dat");
      return;
    end
    $fdisplay(file, "time level rf_in rf_out");
    for (level = 0; level < levels; level = level + 1) begin
      level_dbm = TWO_TONE_START_DBM + level * TWO_TONE_STEP_DB;
      peak      = amplitude(level_dbm);
      for (k = 0; k < HOLD_SAMPLES; k = k + 1) begin
        time_s = (level * HOLD_SAMPLES + k) * STEP;
        rf_in  = peak * ($cos(2.0 * PI * F_LOW * time_s) + $cos(2.0 * PI * F_HIGH * time_s));
        advance();
        $fdisplay(file, "%.12e %.4f %.12e %.12e", time_s, level_dbm, rf_in, out_quiet);
      end
    end
    $fclose(file);
    rf_in = 0.0;
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // The step must divide the 5.5 GHz period and the 200 ns hold exactly, or
  // the whole-period windows leak the fundamentals into the third-order bins.
  function logic whole(input real count);
    return $abs(count - $rtoi(count + 0.5)) < 1.0e-6;
  endfunction

  initial begin
    if (!whole(1.0 / (F0 * STEP)) || !whole(HOLD / STEP) || !(TWO_TONE_STEP_DB > 0.0)
        || !(TWO_TONE_STOP_DBM >= TWO_TONE_START_DBM) || !(RAMP_STOP_DBM > RAMP_START_DBM))
      $fatal(1, {"bohvane_lna_tb: STEP_PS must divide the 5.5 GHz period and 200 ns, ",
                 "and the ramp and two-tone levels must rise"});

    tabulate();
    reset_test();
    gain_test();
    isolation_test();
    wake_test();
    noise_test();
    ramp_test();
    two_tone_test();

    if (nonfinite > 0)
      fail($sformatf("%0d samples gave a NaN or infinite output", nonfinite));
    $display("failures = %0d", failures);
    if (failures == 0)
      $display("BENCH PASS");
    else
      $display("BENCH FAIL");
    $finish(0);
  end

endmodule
