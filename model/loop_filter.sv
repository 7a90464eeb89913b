// Passive second-order loop filter with the preset pair, solved exactly over a step.
`timescale 1ps/1fs

module loop_filter;
  import model_params::*;

  real r;          // ohm, series with c1
  real c1;         // F
  real c2;         // F, shunt on vctrl, wire load included
  real preset_r;   // ohm, Thevenin resistance of the preset pair
  real tau;        // s, R in series with C1 and C2
  real nz_next;    // V, C1 at the end of the last advance

  function automatic void setup();
    r = scalar("r_filter");
    c1 = scalar("c1");
    c2 = scalar("c2");
    preset_r = scalar("preset_r");
    tau = r * c1 * c2 / (c1 + c2);
  endfunction

  // C2 dvctrl/dt = i + (nz - vctrl)/R + preset (level - vctrl)/Rp,  C1 dnz/dt = (vctrl - nz)/R
  // Returns vctrl at the end of the step and leaves C1 in nz_next.
  function automatic real advance(real vctrl, real nz, real h, real i, bit preset, real level);
    real mean, diff, diff_end, a11, a12, a21, a22, b1, det, x1, x2, trace, disc, l1, l2, e1, e2;
    real d1, d2, m11, m12, m21, m22;

    if (!preset) begin
      // charge on C1 + C2 rises with the pump, the difference relaxes
      mean = (c1 * nz + c2 * vctrl) / (c1 + c2) + i * h / (c1 + c2);
      diff_end = i * r * c1 / (c1 + c2);
      diff = diff_end + (vctrl - nz - diff_end) * $exp(-h / tau);
      nz_next = mean - diff * c2 / (c1 + c2);
      return mean + diff * c1 / (c1 + c2);
    end

    // state (vctrl, nz), x' = A x + b, solved around its fixed point
    a11 = -(1.0 / r + 1.0 / preset_r) / c2;
    a12 = 1.0 / (r * c2);
    a21 = 1.0 / (r * c1);
    a22 = -1.0 / (r * c1);
    b1 = (i + level / preset_r) / c2;
    det = a11 * a22 - a12 * a21;
    x1 = -(a22 * b1) / det;
    x2 = (a21 * b1) / det;
    trace = a11 + a22;
    disc = $sqrt(trace * trace / 4.0 - det);
    l1 = trace / 2.0 + disc;
    l2 = trace / 2.0 - disc;
    e1 = $exp(l1 * h);
    e2 = $exp(l2 * h);

    // exp(A h) = (e1 (A - l2) - e2 (A - l1)) / (l1 - l2)
    m11 = (e1 * (a11 - l2) - e2 * (a11 - l1)) / (l1 - l2);
    m12 = (e1 - e2) * a12 / (l1 - l2);
    m21 = (e1 - e2) * a21 / (l1 - l2);
    m22 = (e1 * (a22 - l2) - e2 * (a22 - l1)) / (l1 - l2);
    d1 = vctrl - x1;
    d2 = nz - x2;
    nz_next = x2 + m21 * d1 + m22 * d2;
    return x1 + m11 * d1 + m12 * d2;
  endfunction

  // Slowest settling of the preset, used to pace the steps
  function automatic real preset_tau();
    return preset_r * (c1 + c2) + r * c1;
  endfunction

endmodule
