// Ring oscillator frequency from band, vctrl, trim code, rail and temperature.
`timescale 1ps/1fs

module ring;
  import model_params::*;

  // Tables are fixed arrays with a count, because Verilator reads a dynamic array through a
  // bounds-checked call that costs a tenth of a ramp's run time.
  localparam int POINTS = 64;     // most points on one grid
  localparam int PERIODS = 4096;  // most points in the period table

  real temps[POINTS];       // degC, rising
  real bands[POINTS];       // band codes, rising
  real volts[POINTS];       // V, rising
  real period[PERIODS];     // s at trim 16, temp-major, then band, then vctrl
  int  temp_count, band_count, volt_count, trim_count;
  real ring_vddo;           // V, mean vddo of the ring runs
  real trim_codes[POINTS];
  real trim_ratio[POINTS];
  real push_fall[POINTS];   // Hz/V
  real push_rise[POINTS];   // Hz/V
  real vr_tau;              // s
  real vb0_tau;             // s

  // kept rows: ring runs at the bands and trim codes that the loop keeps, each over its
  // own vctrl points at every table temperature
  localparam int KEPT_POINTS = 7;
  localparam int KEPT_ROWS = 32;
  int  kept_count = 0;
  int  kept_band[KEPT_ROWS];
  int  kept_trim[KEPT_ROWS];
  real kept_v[KEPT_ROWS * KEPT_POINTS];
  real kept_period[PERIODS];  // s, row-major, then temperature, then vctrl

  // curve at the present temperature, band and trim code over its vctrl axis, and
  // figures at the present trim code
  real temp_now;
  real axis[POINTS];          // V, rising
  int  axis_count;
  real curve[POINTS];
  real slope[POINTS];
  real delta[POINTS];       // s/V, secant slopes of the curve
  real ratio_now;
  real fall_now;
  real rise_now;
  int  band_now = -1;
  int  trim_now = -1;
  bit  kept_now = 0;      // the curve is a kept row, which the trim ratio does not scale

  function automatic void setup();
    int nt, nb, nv, nq, nl;
    nt = size("ring_temps");
    nb = size("ring_bands");
    nv = size("ring_v");
    nq = size("trim_codes");
    if (size("ring_period") != nt * nb * nv)
      $fatal(1, "model: ring_period needs %0d values", nt * nb * nv);
    if (nv < 2) $fatal(1, "model: ring_v needs at least two points");
    if (size("trim_ratio") != nq || size("push_fall") != nq || size("push_rise") != nq)
      $fatal(1, "model: trim tables need %0d values each", nq);
    if (nt > POINTS || nb > POINTS || nv > POINTS || nq > POINTS || nt * nb * nv > PERIODS)
      $fatal(1, "model: ring tables hold at most %0d points a grid and %0d periods", POINTS, PERIODS);
    temp_count = nt;
    band_count = nb;
    volt_count = nv;
    trim_count = nq;
    for (int k = 0; k < nt; k++) temps[k] = value("ring_temps", k);
    for (int k = 0; k < nb; k++) bands[k] = value("ring_bands", k);
    for (int k = 0; k < nv; k++) volts[k] = value("ring_v", k);
    for (int k = 0; k < nt * nb * nv; k++) period[k] = value("ring_period", k);
    for (int k = 0; k < nq; k++) begin
      trim_codes[k] = value("trim_codes", k);
      trim_ratio[k] = value("trim_ratio", k);
      push_fall[k] = value("push_fall", k);
      push_rise[k] = value("push_rise", k);
    end
    for (int k = 1; k < nt; k++) if (temps[k] <= temps[k - 1]) $fatal(1, "model: ring_temps must rise");
    for (int k = 1; k < nb; k++) if (bands[k] <= bands[k - 1]) $fatal(1, "model: ring_bands must rise");
    for (int k = 1; k < nv; k++) if (volts[k] <= volts[k - 1]) $fatal(1, "model: ring_v must rise");
    for (int k = 1; k < nq; k++) if (trim_codes[k] <= trim_codes[k - 1]) $fatal(1, "model: trim_codes must rise");
    if (has("kept_band")) begin
      nl = size("kept_band");
      if (nl > KEPT_ROWS) $fatal(1, "model: at most %0d kept rows", KEPT_ROWS);
      if (size("kept_trim") != nl || size("kept_v") != nl * KEPT_POINTS || size("kept_period") != nl * nt * KEPT_POINTS)
        $fatal(1, "model: kept rows need %0d codes, %0d points and %0d periods", nl, nl * KEPT_POINTS, nl * nt * KEPT_POINTS);
      if (nl * nt * KEPT_POINTS > PERIODS) $fatal(1, "model: kept rows hold at most %0d periods", PERIODS);
      kept_count = nl;
      for (int k = 0; k < nl; k++) begin
        kept_band[k] = int'(value("kept_band", k));
        kept_trim[k] = int'(value("kept_trim", k));
      end
      for (int k = 0; k < nl * KEPT_POINTS; k++) begin
        kept_v[k] = value("kept_v", k);
        if (k % KEPT_POINTS != 0 && kept_v[k] <= kept_v[k - 1]) $fatal(1, "model: kept_v must rise in each row");
      end
      for (int k = 0; k < nl * nt * KEPT_POINTS; k++) begin
        kept_period[k] = value("kept_period", k);
        if (kept_period[k] <= 0.0) $fatal(1, "model: kept_period must be positive");
      end
    end
    ring_vddo = scalar("ring_vddo");
    vr_tau = 1.0 / (2.0 * 3.14159265358979 * scalar("vr_pole"));
    vb0_tau = 1.0 / (2.0 * 3.14159265358979 * scalar("vb0_pole"));
    trim_now = 16;
    prepare_trim(16);
    prepare(temps[0], 16);
  endfunction

  // INTERPOLATION WEIGHTS
  // Linear inside a grid and along its end segment outside, so drift carries on past the table.
  localparam int TEMPS = 0, BANDS = 1, VOLTS = 2, TRIMS = 3;

  function automatic int grid_size(int grid);
    case (grid)
      TEMPS: return temp_count;
      BANDS: return band_count;
      VOLTS: return volt_count;
      default: return trim_count;
    endcase
  endfunction

  function automatic real grid_point(int grid, int k);
    case (grid)
      TEMPS: return temps[k];
      BANDS: return bands[k];
      VOLTS: return volts[k];
      default: return trim_codes[k];
    endcase
  endfunction

  function automatic int segment(int grid, real x);
    int k;
    if (grid_size(grid) < 2) return 0;
    k = 0;
    while (k < grid_size(grid) - 2 && x > grid_point(grid, k + 1)) k++;
    return k;
  endfunction

  function automatic real weight(int grid, int k, real x);
    if (grid_size(grid) < 2) return 0.0;
    return (x - grid_point(grid, k)) / (grid_point(grid, k + 1) - grid_point(grid, k));
  endfunction

  function automatic real stored(int t, int b, int v);
    return period[(t * band_count + b) * volt_count + v];
  endfunction

  function automatic int kept_row(int band, int code);
    for (int k = 0; k < kept_count; k++) if (kept_band[k] == band && kept_trim[k] == code) return k;
    return -1;
  endfunction

  // Period curve over vctrl at one temperature and band at the present trim code, with
  // monotone cubic slopes: the kept row of the band and code where there is one, else
  // the table at trim 16, which the trim code's ratio then scales.
  function automatic void prepare(real temperature, int band);
    int kt, kb, nv, t1, b1, row;
    real wt, wb, a, d0, d1;
    band_now = band;
    temp_now = temperature;
    kt = segment(TEMPS, temperature);
    wt = weight(TEMPS, kt, temperature);
    t1 = temp_count > 1 ? kt + 1 : kt;
    row = kept_row(band, trim_now);
    if (row >= 0) begin
      nv = KEPT_POINTS;
      for (int v = 0; v < nv; v++) begin
        axis[v] = kept_v[row * KEPT_POINTS + v];
        curve[v] = (1.0 - wt) * kept_period[(row * temp_count + kt) * KEPT_POINTS + v]
                 + wt * kept_period[(row * temp_count + t1) * KEPT_POINTS + v];
      end
    end else begin
      nv = volt_count;
      kb = segment(BANDS, band);
      wb = weight(BANDS, kb, band);
      b1 = band_count > 1 ? kb + 1 : kb;
      for (int v = 0; v < nv; v++) begin
        axis[v] = volts[v];
        a = (1.0 - wb) * stored(kt, kb, v) + wb * stored(kt, b1, v);
        curve[v] = (1.0 - wt) * a + wt * ((1.0 - wb) * stored(t1, kb, v) + wb * stored(t1, b1, v));
      end
    end
    axis_count = nv;
    kept_now = row >= 0;

    for (int v = 0; v < nv - 1; v++) delta[v] = (curve[v + 1] - curve[v]) / (axis[v + 1] - axis[v]);
    slope[0] = delta[0];
    slope[nv - 1] = delta[nv - 2];
    for (int v = 1; v < nv - 1; v++) begin
      d0 = delta[v - 1];
      d1 = delta[v];
      slope[v] = (d0 * d1 <= 0.0) ? 0.0 : 2.0 * d0 * d1 / (d0 + d1);
    end
  endfunction

  function automatic void prepare_trim(int code);
    int k;
    real w;
    trim_now = code;
    // the curve follows the code where the band has a kept row at the old code or the new
    if (band_now >= 0 && (kept_now || kept_row(band_now, code) >= 0)) prepare(temp_now, band_now);
    k = segment(TRIMS, code);
    w = weight(TRIMS, k, code);
    if (trim_count < 2) begin
      ratio_now = trim_ratio[0];
      fall_now = push_fall[0];
      rise_now = push_rise[0];
      return;
    end
    ratio_now = trim_ratio[k] + w * (trim_ratio[k + 1] - trim_ratio[k]);
    fall_now = push_fall[k] + w * (push_fall[k + 1] - push_fall[k]);
    rise_now = push_rise[k] + w * (push_rise[k + 1] - push_rise[k]);
  endfunction

  // Period at vctrl x on the prepared curve, its slope left in period_slope
  real period_slope;

  function automatic real period_at(real x);
    int k, last;
    real h, s, h00, h10, h01, h11, p, dp;
    last = axis_count - 1;
    if (x <= axis[0]) begin
      dp = slope[0];
      p = curve[0] + dp * (x - axis[0]);
    end else if (x >= axis[last]) begin
      dp = slope[last];
      p = curve[last] + dp * (x - axis[last]);
    end else begin
      k = 0;
      while (k < last - 1 && x > axis[k + 1]) k++;
      h = axis[k + 1] - axis[k];
      s = (x - axis[k]) / h;
      h00 = (1.0 + 2.0 * s) * (1.0 - s) * (1.0 - s);
      h10 = s * (1.0 - s) * (1.0 - s);
      h01 = s * s * (3.0 - 2.0 * s);
      h11 = s * s * (s - 1.0);
      p = h00 * curve[k] + h10 * h * slope[k] + h01 * curve[k + 1] + h11 * h * slope[k + 1];
      dp = (6.0 * s * s - 6.0 * s) / h * curve[k] + (3.0 * s * s - 4.0 * s + 1.0) * slope[k]
         + (6.0 * s - 6.0 * s * s) / h * curve[k + 1] + (3.0 * s * s - 2.0 * s) * slope[k + 1];
    end
    // a period below a picosecond means the table was left far behind
    if (p < 1e-12) p = 1e-12;
    period_slope = dp;
    return p;
  endfunction

  // f = ratio(trim) / period(T, band, x) + push(trim, sign of dv) dv, dv = rail behind its poles - ring_vddo,
  // with the ratio 1 on a kept row
  real gain_now;    // Hz/V, slope of the last frequency() call

  function automatic real frequency(real x, real rail);
    real p, ratio, dv;
    p = period_at(x);
    ratio = kept_now ? 1.0 : ratio_now;
    gain_now = -ratio * period_slope / (p * p);
    dv = rail - ring_vddo;
    return ratio / p + (dv < 0.0 ? fall_now : rise_now) * dv;
  endfunction

  function automatic real pushing(real rail);
    return (rail - ring_vddo) < 0.0 ? fall_now : rise_now;
  endfunction

  // First-order pole driven by an input that moves linearly from u0 to u1 over h.
  // A settled pole skips the exponential, and its zero offset is added as it stands, so
  // that the sum keeps the bits it had with the exponential.
  function automatic real lag(real y, real u0, real u1, real h, real tau);
    real s, offset;
    s = (u1 - u0) / h;
    offset = y - u0 + s * tau;
    if (offset == 0.0) return u1 - s * tau + offset;
    return u1 - s * tau + offset * $exp(-h / tau);
  endfunction

endmodule
