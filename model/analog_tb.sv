// Analog model alone with fixed codes, started in a given state for the step response.
`timescale 1ps/1fs

module analog_tb;
  import model_params::*;

  logic        refclk = 0;
  logic        en = 0;
  logic        hold = 1;
  logic        preset = 0;
  logic [2:0]  icp;
  logic [4:0]  band;
  logic [30:0] therm;
  logic [3:0]  p;
  logic        ext;
  logic        inject_en = 0;
  logic        fb;
  real         temperature;
  real         freq_limit = 0.0;
  real         vctrl_kick = 0.0;

  pesclk_analog analog (.*);

  int    band_code, icp_code, trim_code, ndiv, cycles, trace;
  real   lead, period, first_fb, first_ref, now;
  string trace_file;

  // ratio 16 + p with ext low, 8 + p[2:0] with ext high
  task automatic program_divider(int n);
    if (n >= 16 && n <= 31) begin
      ext = 0;
      p = 4'(n - 16);
    end else if (n >= 8 && n <= 15) begin
      ext = 1;
      p = 4'(n - 8);
    end else $fatal(1, "analog_tb: ratio %0d is outside 8..31", n);
  endtask

  // EDGE RECORD
  always @(posedge fb) if (trace != 0) $fwrite(trace, "fb %.6f\n", $realtime);

  initial begin
    if (!$value$plusargs("band=%d", band_code)) $fatal(1, "analog_tb: +band missing");
    if (!$value$plusargs("icp=%d", icp_code)) $fatal(1, "analog_tb: +icp missing");
    if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "analog_tb: +trim missing");
    if (!$value$plusargs("ndiv=%d", ndiv)) $fatal(1, "analog_tb: +ndiv missing");
    if (!$value$plusargs("lead=%f", lead)) $fatal(1, "analog_tb: +lead missing");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "analog_tb: +cycles missing");
    if (!$value$plusargs("trace=%s", trace_file)) $fatal(1, "analog_tb: +trace missing");
    if (!$value$plusargs("temp=%f", temperature)) temperature = scalar("temp");
    if (band_code < 0 || band_code > 31 || icp_code < 0 || icp_code > 7 || trim_code < 0 || trim_code > 31)
      $fatal(1, "analog_tb: code out of range");
    trace = $fopen(trace_file, "w");
    if (trace == 0) $fatal(1, "analog_tb: cannot write %s", trace_file);
    period = 1e12 / scalar("fref");

    band = 5'(band_code);
    icp = 3'(icp_code);
    for (int k = 0; k < 31; k++) therm[k] = (trim_code > k);
    program_divider(ndiv);
    en = 1;

    // the reference follows the first divider edge by lead, the pump held over its first edge
    @(posedge fb);
    first_fb = $realtime;
    #(lead * 1e12);
    first_ref = $realtime;
    $fwrite(trace, "start %.6f %.6f\n", first_fb, first_ref);
    for (int k = 0; k < cycles; k++) begin
      refclk = 1;
      $fwrite(trace, "ref %.6f %.9f\n", $realtime, analog.vctrl_out);
      if (k == 0) fork begin #(0.5 * period); hold = 0; $fwrite(trace, "release %.6f\n", $realtime); end join_none
      #(0.5 * period);
      refclk = 0;
      now = $realtime;
      #(first_ref + (k + 1) * period - now);
    end
    $fclose(trace);
    trace = 0;
    $display("cycles = %0d", cycles);
    $display("vctrl_end = %.6f", analog.vctrl_out);
    $display("steps = %0d", analog.steps);
    $display("wakes = %0d", analog.wakes);
    $finish;
  end

endmodule
