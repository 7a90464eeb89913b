// Whole PLL: analog model, the controller RTL and the reference, with invariant checks.
`timescale 1ps/1fs

module pesclk_model (
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,
  output logic        refclk,
  output logic        fb,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic        cfg_err
);
  import model_params::*;

  // TESTBENCH KNOBS
  // Set by hierarchical reference. The analog side reads them at its next wake, which
  // is never more than one reference period away.
  real temperature;        // degC, die temperature
  real ref_offset = 0.0;   // s, added to every later reference edge
  real freq_limit = 0.0;   // Hz, ring held below it when positive
  real vctrl_kick = 0.0;   // V, a change moves the control voltage by the same amount

  int  assert_failures = 0;

  logic        en, hold, preset, ext, inject_en;
  logic [2:0]  icp;
  logic [4:0]  band;
  logic [30:0] therm;
  logic [3:0]  p;

  pesclk_ctrl ctrl (
    .clk       (refclk),
    .rst_n     (rst_n),
    .fb        (fb),
    .addr      (addr),
    .wdata     (wdata),
    .we        (we),
    .rdata     (rdata),
    .en        (en),
    .hold      (hold),
    .preset    (preset),
    .icp       (icp),
    .band      (band),
    .therm     (therm),
    .p         (p),
    .ext       (ext),
    .inject_en (inject_en),
    .lock      (lock),
    .lol       (lol),
    .cal_fail  (cal_fail),
    .cfg_err   (cfg_err)
  );

  pesclk_analog analog (
    .refclk      (refclk),
    .en          (en),
    .hold        (hold),
    .preset      (preset),
    .icp         (icp),
    .band        (band),
    .therm       (therm),
    .p           (p),
    .ext         (ext),
    .inject_en   (inject_en),
    .temperature (temperature),
    .freq_limit  (freq_limit),
    .vctrl_kick  (vctrl_kick),
    .fb          (fb)
  );

  // REFERENCE
  real period;             // ps
  real edge_at;            // ps
  real clock_now;          // ps
  longint ref_cycles = 0;

  initial begin
    temperature = scalar("temp");
    period = 1e12 / scalar("fref");
    refclk = 1'b0;
    forever begin
      edge_at = (ref_cycles + 1) * period + ref_offset * 1e12;
      clock_now = $realtime;
      #(edge_at - clock_now);
      refclk = 1'b1;
      ref_cycles++;
      #(0.5 * period);
      refclk = 1'b0;
    end
  end

  // INVARIANTS
  // Sampled on the falling reference edge, half a cycle from every controller update.
  logic lock_before = 0;
  logic lol_before = 0;
  bit   started = 0;
  int   ratio;

  task automatic fail(string what);
    assert_failures++;
    $display("assertion failed at %.3f ns: %s", $realtime / 1000.0, what);
  endtask

  always @(negedge refclk) begin
    if (rst_n !== 1'b1) begin
      started = 0;
    end else if (!started) begin
      started = 1;
      lock_before = lock;
      lol_before = lol;
    end else begin
      // Icarus 13 gives $isunknown a wrong answer on this concatenation, so the
      // reduction XOR, which is X exactly when a bit is X or Z, stands in.
      if ((^{en, hold, preset, icp, band, therm, p, ext, inject_en, lock, lol, cal_fail, cfg_err}) === 1'bx)
        fail("a controller output is unknown");
      if (analog.vctrl_out < 0.0 || analog.vctrl_out > analog.vddo_out)
        fail($sformatf("vctrl %.4f V outside the rails", analog.vctrl_out));
      if (therm != (31'h7fffffff >> (31 - analog.thermometer(therm))))
        fail($sformatf("therm %h is no thermometer code", therm));
      ratio = ext ? 8 + int'(p[2:0]) : 16 + int'(p);
      if ((ext && p[3]) || !(ratio == 8 || (ratio >= 14 && ratio <= 18)))
        fail($sformatf("divider program p %b ext %b outside 8 and 14 to 18", p, ext));
      if (preset && inject_en) fail("preset and inject_en together");
      if (preset && !hold) fail("preset without hold");
      if (lol && !lol_before && !lock_before) fail("lol raised outside the locked state");
      lock_before = lock;
      lol_before = lol;
    end
  end

endmodule
