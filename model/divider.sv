// Divider: N ring cycles an output edge, with latency and a top count frequency.
`timescale 1ps/1fs

module divider;
  import model_params::*;

  real latency;   // s
  real fmax;      // Hz, highest input counted right

  function automatic void setup();
    latency = scalar("div_latency");
    fmax = scalar("div_fmax");
  endfunction

  // 16 + p with ext low, 8 + p[2:0] with ext high
  function automatic int ratio(logic [3:0] p, logic ext);
    return ext ? 8 + int'(p[2:0]) : 16 + int'(p);
  endfunction

  // Above fmax every other ring edge is lost, so the count runs at half rate.
  function automatic real count_rate(real f);
    return f > fmax ? 0.5 * f : f;
  endfunction

endmodule
