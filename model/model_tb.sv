// Scenarios of the whole PLL model for the model bench: cold start, phase step, ramp, standby.
`timescale 1ps/1fs

module model_tb;
  import model_params::*;

  localparam logic [3:0] CTRL = 4'd0, DIV = 4'd1, BAND = 4'd2, TRIM = 4'd3, ICP = 4'd4;

  logic       rst_n = 0;
  logic [3:0] addr = '0;
  logic [7:0] wdata = '0;
  logic       we = 0;
  logic [7:0] rdata;
  logic       refclk, fb, lock, lol, cal_fail, cfg_err;

  pesclk_model model (.*);

  string scenario, trace_file;
  int    ndiv, icp_code, trace;
  int    limit_cycles;     // reference cycles allowed for a lock
  real   period_us;
  real   released_at;      // ps

  // REGISTER PORT
  task automatic write_reg(logic [3:0] where, logic [7:0] data);
    @(negedge refclk);
    addr = where;
    wdata = data;
    we = 1;
    @(negedge refclk);
    we = 0;
  endtask

  // START AND LOCK
  task automatic cold_start();
    repeat (4) @(negedge refclk);
    rst_n = 1;
    released_at = $realtime;

    // the register block leaves reset two cycles after rst_n, inside the bias wait
    repeat (4) @(negedge refclk);
    write_reg(ICP, 8'(icp_code));
    if (ndiv != 16) write_reg(DIV, 8'(ndiv));
    @(negedge refclk);
    if (model.icp != 3'(icp_code)) $fatal(1, "model_tb: pump code %0d not taken", icp_code);
  endtask

  // Waits for lock, at most limit_cycles; returns the time from the mark in us, negative when none.
  task automatic wait_lock(input real mark, output real took);
    int cycles;
    real at;
    cycles = 0;
    while (lock !== 1'b1 && cycles < limit_cycles) begin
      @(posedge refclk);
      cycles++;
    end
    at = $realtime;
    took = lock === 1'b1 ? (at - mark) * 1e-6 : -1.0;
  endtask

  task automatic finish();
    if (trace != 0) $fclose(trace);
    $display("assert_failures = %0d", model.assert_failures);
    if (model.assert_failures != 0) $fatal(1, "model: %0d invariant checks failed", model.assert_failures);
    $finish;
  endtask

  // EDGE TRACE
  bit tracing = 0;

  always @(posedge refclk) if (tracing) $fwrite(trace, "ref %.6f %.9f\n", $realtime, model.analog.vctrl_out);
  always @(posedge fb) if (tracing) $fwrite(trace, "fb %.6f\n", $realtime);

  // SCENARIOS
  real took, phi0, temp_start, temp_stop, rate, step_at, temp_now, vmin, vmax, mark;
  int  settle_cycles, record_cycles, lol_count, lock_lost, standby_cycles, presets;
  int  band_before, trim_before, icp_before, band_after, trim_after, icp_after;
  logic lol_last, lock_last, preset_last;

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "model_tb: +scenario missing");
    if (!$value$plusargs("ndiv=%d", ndiv)) ndiv = 16;
    if (!$value$plusargs("icp=%d", icp_code)) icp_code = 4;
    if (!$value$plusargs("limit_cycles=%d", limit_cycles)) limit_cycles = 250000;
    if (ndiv < 14 || ndiv > 18) $fatal(1, "model_tb: ratio %0d is outside 14..18", ndiv);
    if (icp_code < 0 || icp_code > 7) $fatal(1, "model_tb: pump code %0d is outside 0..7", icp_code);
    trace = 0;
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace = $fopen(trace_file, "w");
      if (trace == 0) $fatal(1, "model_tb: cannot write %s", trace_file);
    end
    period_us = 1e6 / scalar("fref");

    // the model sets its own starting temperature at time zero
    #1;
    if ($value$plusargs("temp_start=%f", temp_start)) model.temperature = temp_start;

    case (scenario)

      "coldstart": begin
        cold_start();
        wait_lock(released_at, took);
        $display("locked = %0d", lock === 1'b1);
        $display("cold_start_us = %.3f", took);
        $display("band = %0d", model.band);
        $display("trim = %0d", model.analog.trim);
        $display("ndiv_lock = %0d", model.analog.ndiv);
        $display("icp_lock = %0d", model.icp);
        $display("cal_fail = %0d", cal_fail);
        $display("vctrl_lock = %.5f", model.analog.vctrl_out);
        $display("vddo_lock = %.5f", model.analog.vddo_out);
        $display("freq_lock_hz = %.1f", model.analog.freq_out);
        $display("kvco_hz_v = %.4e", model.analog.kvco_now);
        finish();
      end

      // fb against the reference around a small reference phase step in lock
      "step": begin
        if (!$value$plusargs("phi0=%f", phi0)) $fatal(1, "model_tb: +phi0 missing");
        if (!$value$plusargs("settle_cycles=%d", settle_cycles)) settle_cycles = 2000;
        if (!$value$plusargs("record_cycles=%d", record_cycles)) record_cycles = 600;
        if (trace == 0) $fatal(1, "model_tb: the step scenario needs +trace");
        cold_start();
        wait_lock(released_at, took);
        if (lock !== 1'b1) begin
          $display("locked = 0");
          finish();
        end
        repeat (settle_cycles) @(posedge refclk);
        tracing = 1;
        repeat (record_cycles / 4) @(posedge refclk);
        #1;
        step_at = $realtime;
        $fwrite(trace, "step %.6f %.9e\n", step_at, phi0);
        model.ref_offset = model.ref_offset + phi0;
        repeat (record_cycles) @(posedge refclk);
        tracing = 0;
        $display("locked = %0d", lock === 1'b1);
        $display("cold_start_us = %.3f", took);
        $display("band = %0d", model.band);
        $display("trim = %0d", model.analog.trim);
        $display("kvco_hz_v = %.4e", model.analog.kvco_now);
        $display("vctrl_lock = %.5f", model.analog.vctrl_out);
        $display("ndiv_lock = %0d", model.analog.ndiv);
        $display("icp_lock = %0d", model.icp);
        finish();
      end

      // temperature ramp in lock, band held from the start
      "ramp": begin
        if (!$value$plusargs("temp_stop=%f", temp_stop)) $fatal(1, "model_tb: +temp_stop missing");
        if (!$value$plusargs("rate=%f", rate)) rate = 10.0;   // degC/ms
        temp_start = model.temperature;
        cold_start();
        wait_lock(released_at, took);
        $display("cold_start_us = %.3f", took);
        if (lock !== 1'b1) begin
          $display("locked = 0");
          finish();
        end
        repeat (1000) @(posedge refclk);
        vmin = model.analog.vctrl_out;
        vmax = vmin;
        lol_count = 0;
        lock_lost = 0;
        lol_last = lol;
        lock_last = lock;
        band_before = model.band;
        temp_now = temp_start;
        while ((temp_stop - temp_now) * (temp_stop - temp_start) > 0.0) begin
          repeat (25) begin
            @(negedge refclk);
            if (model.analog.vctrl_out < vmin) vmin = model.analog.vctrl_out;
            if (model.analog.vctrl_out > vmax) vmax = model.analog.vctrl_out;
            if (lol && !lol_last) lol_count++;
            if (!lock && lock_last) lock_lost++;
            lol_last = lol;
            lock_last = lock;
          end
          temp_now += (temp_stop > temp_start ? 1.0 : -1.0) * rate * 1e3 * 25 * period_us * 1e-6;
          model.temperature = temp_now;
        end
        $display("locked = %0d", lock === 1'b1);
        $display("band = %0d", band_before);
        $display("trim = %0d", model.analog.trim);
        $display("band_end = %0d", model.band);
        $display("ramp_vctrl_min = %.5f", vmin);
        $display("ramp_vctrl_max = %.5f", vmax);
        $display("ramp_lol = %0d", lol_count);
        $display("ramp_lock_lost = %0d", lock_lost);
        $display("temp_end = %.3f", model.temperature);
        finish();
      end

      // standby with the codes kept, then standby across a temperature move
      "standby": begin
        if (!$value$plusargs("standby_cycles=%d", standby_cycles)) standby_cycles = 2500;
        if (!$value$plusargs("temp_stop=%f", temp_stop)) $fatal(1, "model_tb: +temp_stop missing");
        cold_start();
        wait_lock(released_at, took);
        $display("cold_start_us = %.3f", took);
        if (lock !== 1'b1) begin
          $display("locked = 0");
          finish();
        end
        repeat (1000) @(posedge refclk);

        band_before = model.band;
        trim_before = model.analog.trim;
        icp_before = model.icp;
        write_reg(CTRL, 8'h03);
        repeat (standby_cycles) @(posedge refclk);
        $display("standby_en = %0d", model.en);
        write_reg(CTRL, 8'h01);
        mark = $realtime;
        wait_lock(mark, took);
        band_after = model.band;
        trim_after = model.analog.trim;
        icp_after = model.icp;
        $display("standby_relock_us = %.3f", took);
        $display("standby_codes_kept = %0d",
                 band_after == band_before && trim_after == trim_before && icp_after == icp_before);
        $display("standby_lol = %0d", lol);
        repeat (1000) @(posedge refclk);

        band_before = model.band;
        write_reg(CTRL, 8'h03);
        repeat (standby_cycles) @(posedge refclk);
        model.temperature = temp_stop;
        repeat (standby_cycles) @(posedge refclk);
        write_reg(CTRL, 8'h01);
        mark = $realtime;
        presets = 0;
        preset_last = model.preset;
        while (lock !== 1'b1 && ($realtime - mark) * 1e-6 < limit_cycles * period_us) begin
          @(negedge refclk);
          if (model.preset && !preset_last) presets++;
          preset_last = model.preset;
        end
        took = lock === 1'b1 ? ($realtime - mark) * 1e-6 : -1.0;
        $display("standby_move_relock_us = %.3f", took);
        $display("standby_move_band_before = %0d", band_before);
        $display("standby_move_band_after = %0d", model.band);
        $display("standby_move_fallback = %0d", presets > 0);
        $display("standby_move_lol = %0d", lol);
        finish();
      end

      default: $fatal(1, "model_tb: no scenario %s", scenario);
    endcase
  end

endmodule
