// Self-checking testbench of the controller closed around the real-number model, one case a run.
`timescale 1ps/1fs

module logic_tb;
  import model_params::*;

  localparam logic [3:0] CTRL = 4'd0, DIV = 4'd1, BAND = 4'd2, TRIM = 4'd3, ICP = 4'd4,
                         STATUS = 4'd5, CALDELTA = 4'd6, BANDCNT = 4'd7;

  localparam int    LOCK_LIMIT   = 62500;   // reference cycles, 250 us from reset release
  localparam int    RELOCK_LIMIT = 20000;   // reference cycles after a DIV write or standby exit
  localparam int    HOLD_CYCLES  = 2500;    // reference cycles watched in lock
  localparam int    ACQ_TIMEOUT  = 5000;    // reference cycles, the controller's acquisition timeout
  localparam int    STANDBY_RELOCK = 5000;  // reference cycles, acquisition from the kept codes after standby
  localparam int    RELOCK_PRESET = 512;
  localparam int    BIAS_WAIT    = 500;
  localparam int    SEARCH_LEAST = 2816;    // reference cycles of the shortest band search
  localparam real   MARK_INSET   = 0.20;    // V, tuning marks from either rail
  localparam real   FREQ_TOLERANCE = 0.005;

  logic       rst_n = 1'b0;
  logic [3:0] addr = '0;
  logic [7:0] wdata = '0;
  logic       we = 1'b0;
  logic [7:0] rdata;
  logic       refclk, fb, lock, lol, cal_fail, cfg_err;

  pesclk_model model (.*);

  // CHECKS
  int    failures = 0;
  string case_name;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      $display("pass: %s", what);
    end else begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  task automatic finish_case();
    $display("assert_failures = %0d", model.assert_failures);
    check(model.assert_failures == 0, "the model's invariant assertions held over the whole run");
    $display("failures = %0d", failures);
    $finish;
  endtask

  // CYCLE LIMIT
  // A case that overruns prints no count, which the bench takes as a failure.
  int     cycle = 0;
  int     max_cycles;

  always @(posedge refclk) begin
    cycle++;
    if (cycle >= max_cycles) begin
      $display("case %s stopped at its limit of %0d reference cycles", case_name, max_cycles);
      $finish;
    end
  end

  // MONITORS
  // Controller outputs are sampled half a cycle after the edge that set them.
  int     fb_edges = 0;
  int     lol_cycles = 0;
  int     lock_rises, lock_falls, preset_rises, inject_rises, acquisitions;
  int     preset_run, preset_longest;
  logic   lock_last = 1'b0, preset_last = 1'b1, inject_last = 1'b0, acquiring_last = 1'b0;
  logic   acquiring;

  always @(posedge fb) fb_edges++;

  assign acquiring = !model.preset && !model.hold;

  always @(negedge refclk) begin
    if (lol === 1'b1) lol_cycles++;
    if (lock === 1'b1 && lock_last !== 1'b1) lock_rises++;
    if (lock !== 1'b1 && lock_last === 1'b1) lock_falls++;
    if (model.preset === 1'b1 && preset_last !== 1'b1) preset_rises++;
    if (model.inject_en === 1'b1 && inject_last !== 1'b1) inject_rises++;
    if (acquiring === 1'b1 && acquiring_last !== 1'b1) acquisitions++;
    preset_run = (model.preset === 1'b1) ? preset_run + 1 : 0;
    if (preset_run > preset_longest) preset_longest = preset_run;
    lock_last = lock;
    preset_last = model.preset;
    inject_last = model.inject_en;
    acquiring_last = acquiring;
  end

  task automatic clear_seen();
    lock_rises = 0;
    lock_falls = 0;
    preset_rises = 0;
    inject_rises = 0;
    acquisitions = 0;
    preset_run = 0;
    preset_longest = 0;
  endtask

  // REGISTER PORT
  task automatic write_reg(input logic [3:0] where, input logic [7:0] data);
    @(negedge refclk);
    addr = where;
    wdata = data;
    we = 1'b1;
    @(negedge refclk);
    we = 1'b0;
  endtask

  // rdata is registered, so it is taken one cycle after the address
  task automatic read_reg(input logic [3:0] where, output logic [7:0] data);
    @(negedge refclk);
    addr = where;
    @(negedge refclk);
    data = rdata;
  endtask

  task automatic wait_cycles(input int cycles_to_wait);
    repeat (cycles_to_wait) @(negedge refclk);
  endtask

  // EXPECTED VALUES FROM THE PARAMETER FILE
  real vdd, fref, mark_low, mark_high, vddo_run;
  real temps[], bands[], volts[], periods[], trim_codes[], trim_ratio[], push_fall[];

  function automatic void read_tables();
    vdd = scalar("vdd");
    fref = scalar("fref");
    mark_low = MARK_INSET;
    mark_high = vdd - MARK_INSET;
    // the rail with the ring, pump and divider running and the injector off
    vddo_run = scalar("ring_vddo") - scalar("r_rail") * scalar("i_core");
    temps = new[size("ring_temps")];
    bands = new[size("ring_bands")];
    volts = new[size("ring_v")];
    periods = new[size("ring_period")];
    trim_codes = new[size("trim_codes")];
    trim_ratio = new[size("trim_codes")];
    push_fall = new[size("trim_codes")];
    foreach (temps[k]) temps[k] = value("ring_temps", k);
    foreach (bands[k]) bands[k] = value("ring_bands", k);
    foreach (volts[k]) volts[k] = value("ring_v", k);
    foreach (periods[k]) periods[k] = value("ring_period", k);
    foreach (trim_codes[k]) begin
      trim_codes[k] = value("trim_codes", k);
      trim_ratio[k] = value("trim_ratio", k);
      push_fall[k] = value("push_fall", k);
    end
  endfunction

  // Segment of a rising grid holding x, the end segments carried on outside.
  function automatic int segment(input real grid[], input real x);
    int k;
    k = 0;
    while (k < grid.size() - 2 && x > grid[k + 1]) k++;
    return k;
  endfunction

  function automatic real weight(input real grid[], input int k, input real x);
    if (grid.size() < 2) return 0.0;
    return (x - grid[k]) / (grid[k + 1] - grid[k]);
  endfunction

  function automatic real linear(input real grid[], input real table_values[], input real x);
    int k;
    real w;
    if (grid.size() < 2) return table_values[0];
    k = segment(grid, x);
    w = weight(grid, k, x);
    return table_values[k] + w * (table_values[k + 1] - table_values[k]);
  endfunction

  function automatic real stored_period(input int t, input int b, input int v);
    return periods[(t * bands.size() + b) * volts.size() + v];
  endfunction

  // Period at trim 16, linear in temperature, band and vctrl
  function automatic real ring_period(input real temperature, input real band_code, input real vctrl);
    int kt, kb, kv, t1, b1, v1;
    real wt, wb, wv, result;
    kt = segment(temps, temperature);
    kb = segment(bands, band_code);
    kv = segment(volts, vctrl);
    wt = weight(temps, kt, temperature);
    wb = weight(bands, kb, band_code);
    wv = weight(volts, kv, vctrl);
    t1 = temps.size() > 1 ? kt + 1 : kt;
    b1 = bands.size() > 1 ? kb + 1 : kb;
    v1 = kv + 1;
    result = 0.0;
    for (int t = 0; t < 2; t++)
      for (int b = 0; b < 2; b++)
        for (int v = 0; v < 2; v++)
          result += (t != 0 ? wt : 1.0 - wt) * (b != 0 ? wb : 1.0 - wb) * (v != 0 ? wv : 1.0 - wv)
                    * stored_period(t != 0 ? t1 : kt, b != 0 ? b1 : kb, v != 0 ? v1 : kv);
    return result;
  endfunction

  function automatic real freq_at(input int band_code, input int trim_code, input real temperature,
                                   input real vctrl);
    real ratio, push;
    ratio = linear(trim_codes, trim_ratio, trim_code);
    push = linear(trim_codes, push_fall, trim_code);
    return ratio / ring_period(temperature, band_code, vctrl) + push * (vddo_run - scalar("ring_vddo"));
  endfunction

  function automatic real freq_at_vmid(input int band_code, input int trim_code, input real temperature);
    return freq_at(band_code, trim_code, temperature, vddo_run / 2.0);
  endfunction

  function automatic int best_band(input int ndiv, input int trim_code, input real temperature);
    int best;
    real error, best_error;
    best = 0;
    best_error = 1e30;
    for (int b = 0; b < 32; b++) begin
      error = freq_at_vmid(b, trim_code, temperature) - ndiv * fref;
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = b;
      end
    end
    return best;
  endfunction

  // Trim code where push_fall crosses zero, negative when it never does
  function automatic real trim_optimum();
    real a, b;
    for (int k = 0; k + 1 < trim_codes.size(); k++) begin
      a = push_fall[k];
      b = push_fall[k + 1];
      if (a == 0.0) return trim_codes[k];
      if ((a < 0.0) != (b < 0.0) || b == 0.0)
        return trim_codes[k] + a / (a - b) * (trim_codes[k + 1] - trim_codes[k]);
    end
    return -1.0;
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic int divider_ratio();
    return model.ext ? 8 + int'(model.p[2:0]) : 16 + int'(model.p);
  endfunction

  // START AND LOCK
  int released;

  task automatic start_up(input int ndiv);
    wait_cycles(4);
    rst_n = 1'b1;
    released = cycle;
    // the register block leaves reset two reference edges after rst_n
    wait_cycles(4);
    write_reg(ICP, 8'd4);
    if (ndiv != 16) write_reg(DIV, 8'(ndiv));
  endtask

  // Cycles from the mark to lock, negative when lock does not come within the limit
  task automatic wait_lock(input int mark, input int limit, output int took);
    while (lock !== 1'b1 && cycle - mark < limit) @(negedge refclk);
    took = (lock === 1'b1) ? cycle - mark : -1;
  endtask

  // Lock held, vctrl inside the marks, one divider edge a reference cycle and the ring at N fref
  task automatic hold_lock(input int cycles_held, input int ndiv, input string when);
    real vmin, vmax, freq;
    int edges_before;
    int falls_before, presets_before;
    falls_before = lock_falls;
    presets_before = preset_rises;
    vmin = 1e9;
    vmax = -1e9;
    @(posedge refclk);
    edges_before = fb_edges;
    repeat (cycles_held) begin
      @(negedge refclk);
      if (model.analog.vctrl_out < vmin) vmin = model.analog.vctrl_out;
      if (model.analog.vctrl_out > vmax) vmax = model.analog.vctrl_out;
    end
    @(posedge refclk);
    #1;
    freq = model.analog.freq_out;
    $display("%s: vctrl %.4f to %.4f V over %0d cycles in lock, ring at %.6f GHz (model)",
             when, vmin, vmax, cycles_held, freq / 1e9);
    check(lock_falls == falls_before && lock === 1'b1 && preset_rises == presets_before,
          $sformatf("%s: lock held for %0d cycles", when, cycles_held));
    check(vmin >= mark_low && vmax <= mark_high,
          $sformatf("%s: vctrl inside the marks %.3f to %.3f V", when, mark_low, mark_high));
    check(fb_edges - edges_before >= cycles_held - 1 && fb_edges - edges_before <= cycles_held + 1,
          $sformatf("%s: %0d divider edges in %0d reference cycles", when, fb_edges - edges_before, cycles_held));
    check(divider_ratio() == ndiv, $sformatf("%s: divider at %0d", when, ndiv));
    check(magnitude(freq / (ndiv * fref) - 1.0) < FREQ_TOLERANCE,
          $sformatf("%s: ring within %.1f%% of %0d x fref", when, 100.0 * FREQ_TOLERANCE, ndiv));
  endtask

  // Trim near the push tables' optimum, cal_fail clear and the band nearest N fref at vmid
  task automatic check_codes(input int ndiv, input string when);
    logic [7:0] trim_reg, band_reg, status;
    real optimum;
    int  best_code, expected;
    read_reg(TRIM, trim_reg);
    read_reg(BAND, band_reg);
    read_reg(STATUS, status);
    optimum = trim_optimum();
    best_code = int'(optimum);
    expected = best_band(ndiv, int'(trim_reg), model.temperature);
    $display("%s: trim %0d (push tables cross zero at %.2f, best code %0d), band %0d (nearest at vmid %0d)",
             when, trim_reg, optimum, best_code, band_reg, expected);
    check(status[2] == 1'b0 && cal_fail === 1'b0, $sformatf("%s: cal_fail clear", when));
    check(optimum >= 0.0 && int'(trim_reg) >= best_code - 1 && int'(trim_reg) <= best_code + 1,
          $sformatf("%s: trim within one code of the best code", when));
    check(model.analog.trim == int'(trim_reg), $sformatf("%s: therm lines carry the trim code", when));
    check(int'(band_reg) >= expected - 1 && int'(band_reg) <= expected + 1,
          $sformatf("%s: band within one of the nearest", when));
  endtask

  // A new search shows in BAND or BANDCNT. The band itself must move when the nearest
  // bands of the two ratios lie three or more codes apart.
  task automatic check_band_moved(input int ndiv_before, input int ndiv_after,
                                  input int band_before, input int count_before,
                                  input int band_after, input int count_after);
    int nearest_before, nearest_after;
    nearest_before = best_band(ndiv_before, model.analog.trim, model.temperature);
    nearest_after = best_band(ndiv_after, model.analog.trim, model.temperature);
    check(band_after != band_before || count_after != count_before,
          $sformatf("BAND or BANDCNT moved from %0d and %0d", band_before, count_before));
    if (nearest_after - nearest_before >= 3 || nearest_before - nearest_after >= 3)
      check(band_after != band_before,
            $sformatf("band moved, the nearest bands at vmid being %0d and %0d", nearest_before, nearest_after));
  endtask

  task automatic check_no_lol(input string when);
    check(lol_cycles == 0 && lol === 1'b0, $sformatf("%s: lol never raised", when));
  endtask

  // CASES
  int   ndiv, ndiv_to;
  int   took;
  logic [7:0] data, status;

  // cold start at the ratio of +ndiv
  task automatic case_cold();
    start_up(ndiv);
    wait_lock(released, LOCK_LIMIT, took);
    $display("cold start to lock %.2f us at N = %0d (model)", took * 1e6 / fref, ndiv);
    check(took >= 0, $sformatf("lock within 250 us of reset release at N = %0d", ndiv));
    if (took >= 0) begin
      check_codes(ndiv, "cold start");
      hold_lock(HOLD_CYCLES, ndiv, "cold start");
    end
    check_no_lol("cold start");
  endtask

  // pushing that no code nulls, G too small everywhere
  task automatic case_cal_fail();
    check(trim_optimum() < 0.0 && push_fall[push_fall.size() - 1] > 0.0,
          "the parameter set leaves G too small at every code");
    start_up(ndiv);
    wait_lock(released, LOCK_LIMIT, took);
    $display("start to lock %.2f us (model)", took * 1e6 / fref);
    read_reg(TRIM, data);
    read_reg(STATUS, status);
    $display("trim %0d, STATUS %02h", data, status);
    check(cal_fail === 1'b1 && status[2] == 1'b1, "cal_fail set");
    check(data == 8'd31, "trim at 31");
    check(took >= 0, "the loop still locks within 250 us and lock is shown");
    if (took >= 0) hold_lock(HOLD_CYCLES, ndiv, "after a failed calibration");
    check(cal_fail === 1'b1, "cal_fail still set in lock");
    check_no_lol("failed calibration");
  endtask

  // optimum at 0.4 of a code (R9)
  task automatic case_cal_zero();
    real optimum;
    optimum = trim_optimum();
    check(optimum > 0.3 && optimum < 0.5, $sformatf("the parameter set nulls at code %.2f", optimum));
    start_up(ndiv);
    wait_lock(released, LOCK_LIMIT, took);
    $display("start to lock %.2f us with code 0 counted again (model)", took * 1e6 / fref);
    read_reg(TRIM, data);
    read_reg(CALDELTA, status);
    $display("trim %0d, CALDELTA %0d", data, $signed(status));
    check(data == 8'd0, "trim at 0");
    check(cal_fail === 1'b0, "cal_fail clear");
    check(took >= 0, "lock within 250 us");
    if (took >= 0) hold_lock(HOLD_CYCLES, ndiv, "trim at 0");
    check_no_lol("code 0");
  endtask

  // DIV write from +ndiv to +ndiv_to in lock (S3)
  task automatic case_div_lock();
    int band_before, count_before, search_seen;
    start_up(ndiv);
    wait_lock(released, LOCK_LIMIT, took);
    check(took >= 0, $sformatf("first lock at N = %0d", ndiv));
    hold_lock(1000, ndiv, "before the write");
    read_reg(BAND, data);
    band_before = int'(data);
    read_reg(BANDCNT, status);
    count_before = int'($signed(status));
    $display("band %0d, BANDCNT %0d before the write", band_before, count_before);
    clear_seen();
    write_reg(DIV, 8'(ndiv_to));
    wait_cycles(3);
    check(lock === 1'b0 && lol === 1'b0, "lock cleared without lol at the write");
    wait_lock(cycle, RELOCK_LIMIT, took);
    search_seen = preset_longest;
    read_reg(BAND, data);
    read_reg(BANDCNT, status);
    $display("band %0d, BANDCNT %0d, preset held %0d cycles, relock after %0d cycles (model)",
             data, $signed(status), search_seen, took);
    check(search_seen >= SEARCH_LEAST, "a band search ran");
    check_band_moved(ndiv, ndiv_to, band_before, count_before, int'(data), int'($signed(status)));
    check(took >= 0, $sformatf("lock again at N = %0d", ndiv_to));
    if (took >= 0) begin
      check_codes(ndiv_to, "after the write");
      hold_lock(HOLD_CYCLES, ndiv_to, "after the write");
    end
    check_no_lol("DIV write in lock");
  endtask

  // the same write made in standby (S3)
  task automatic case_div_standby();
    int band_before, count_before, trim_before, search_seen;
    start_up(ndiv);
    wait_lock(released, LOCK_LIMIT, took);
    check(took >= 0, $sformatf("first lock at N = %0d", ndiv));
    hold_lock(1000, ndiv, "before standby");
    read_reg(BAND, data);
    band_before = int'(data);
    read_reg(BANDCNT, status);
    count_before = int'($signed(status));
    trim_before = model.analog.trim;
    write_reg(CTRL, 8'h03);
    wait_cycles(3);
    check(lock === 1'b0 && lol === 1'b0, "lock cleared without lol on standby entry");
    check(model.en === 1'b0 && model.preset === 1'b1 && model.hold === 1'b1,
          "standby: en low, preset and hold high");
    wait_cycles(1000);
    write_reg(DIV, 8'(ndiv_to));
    wait_cycles(1000);
    read_reg(DIV, data);
    check(data == 8'(ndiv_to) && model.en === 1'b0, "DIV taken in standby, standby kept");
    clear_seen();
    write_reg(CTRL, 8'h01);
    wait_lock(cycle, RELOCK_LIMIT, took);
    search_seen = preset_longest;
    read_reg(BAND, data);
    read_reg(BANDCNT, status);
    $display("band %0d, BANDCNT %0d, preset held %0d cycles after exit, relock after %0d cycles (model)",
             data, $signed(status), search_seen, took);
    check(search_seen >= BIAS_WAIT + SEARCH_LEAST, "bias wait and a band search ran on exit");
    check_band_moved(ndiv, ndiv_to, band_before, count_before, int'(data), int'($signed(status)));
    check(model.analog.trim == trim_before, "trim kept through standby");
    check(took >= 0, $sformatf("lock again at N = %0d", ndiv_to));
    if (took >= 0) begin
      check_codes(ndiv_to, "after standby");
      hold_lock(HOLD_CYCLES, ndiv_to, "after standby");
    end
    check_no_lol("DIV write in standby");
  endtask

  // steady frequency error under 1/256 (S4)
  task automatic case_false_lock();
    real limit, freq_peak;
    limit = 0.997 * ndiv * fref;
    model.freq_limit = limit;
    start_up(ndiv);
    freq_peak = 0.0;
    while (cycle - released < 100000) begin
      @(negedge refclk);
      if (acquiring && model.analog.freq_out > freq_peak) freq_peak = model.analog.freq_out;
    end
    $display("ring held under %.6f GHz; %0d acquisitions, highest ring %.6f GHz in them (model)",
             limit / 1e9, acquisitions, freq_peak / 1e9);
    check(freq_peak > 0.9995 * limit, "the ring sat at the limit, 0.3% under N fref, while acquiring");
    check(acquisitions >= 3, "acquisition timed out and retried");
    check(lock_rises == 0 && lock !== 1'b1, "lock never shown");
    check_no_lol("steady error");
  endtask

  // run-away past the divider's top frequency in acquisition (S2)
  task automatic case_runaway();
    real kick, fmax, freq_peak;
    int acquired;
    int timeout_seen;
    start_up(ndiv);
    fmax = model.analog.div.fmax;
    while (!(inject_rises > 0 && acquiring) && cycle - released < LOCK_LIMIT) @(negedge refclk);
    check(acquiring === 1'b1, "acquisition reached after calibration");
    acquired = cycle;
    // The kick is taken from C1, because vctrl carries the pump's i R while a pulse is on.
    kick = vdd - 0.1 - model.analog.nz_out;
    model.vctrl_kick = model.vctrl_kick + kick;
    clear_seen();
    freq_peak = 0.0;
    while (preset_rises == 0 && cycle - acquired < 2 * ACQ_TIMEOUT) begin
      @(negedge refclk);
      if (model.analog.freq_out > freq_peak) freq_peak = model.analog.freq_out;
    end
    timeout_seen = cycle - acquired;
    $display("vctrl kicked by %.3f V, ring up to %.4f GHz against a divider top of %.4f GHz, preset again after %0d cycles (model)",
             kick, freq_peak / 1e9, fmax / 1e9, timeout_seen);
    check(freq_peak > fmax, "the ring ran past the divider's top frequency");
    check(lock_rises == 0, "no lock while the divider drops edges");
    check(timeout_seen >= ACQ_TIMEOUT - 4 && timeout_seen <= ACQ_TIMEOUT + 4,
          "the acquisition timeout presets after 20 us");
    wait_lock(cycle, RELOCK_LIMIT, took);
    check(preset_longest >= SEARCH_LEAST, "the band search ran again");
    check(took >= 0, "lock after the second search");
    if (took >= 0) hold_lock(HOLD_CYCLES, ndiv, "after the timeout");
    check_no_lol("run-away");
  endtask

  // standby across a temperature move of 60 degC
  task automatic case_standby_temp();
    int band_before, trim_before, icp_before;
    real temp_move;
    string path;
    start_up(ndiv);
    wait_lock(released, LOCK_LIMIT, took);
    check(took >= 0, "first lock");
    hold_lock(1000, ndiv, "before standby");
    band_before = int'(model.band);
    trim_before = model.analog.trim;
    icp_before = int'(model.icp);
    write_reg(CTRL, 8'h03);
    wait_cycles(1000);
    check(lock === 1'b0 && model.en === 1'b0, "in standby, lock cleared");
    temp_move = model.temperature < 45.0 ? 60.0 : -60.0;
    model.temperature = model.temperature + temp_move;
    wait_cycles(2000);
    clear_seen();
    write_reg(CTRL, 8'h01);
    wait_lock(cycle, RELOCK_LIMIT, took);
    if (preset_rises > 0) path = "after the fallback search";
    else path = "from the kept codes";
    $display("temperature moved by %.0f to %.0f degC, relock after %0d cycles %s, band %0d to %0d (model)",
             temp_move, model.temperature, took, path, band_before, model.band);
    check(took >= 0, "relock after standby exit");
    check(model.analog.trim == trim_before && int'(model.icp) == icp_before, "trim and pump codes kept");
    if (preset_rises == 0) check(int'(model.band) == band_before, "band kept when no search ran");
    if (took >= 0) hold_lock(HOLD_CYCLES, ndiv, "after standby");
    check_no_lol("standby across a temperature move");
  endtask

  // standby across a temperature move that the kept band cannot follow
  task automatic case_standby_fallback();
    int band_before, trim_before, icp_before, nearest, exit_at, acquired, timeout_seen;
    real temp_move, reach_low, reach_high, target;
    string seen;
    start_up(ndiv);
    wait_lock(released, LOCK_LIMIT, took);
    check(took >= 0, "first lock");
    hold_lock(1000, ndiv, "before standby");
    band_before = int'(model.band);
    trim_before = model.analog.trim;
    icp_before = int'(model.icp);
    write_reg(CTRL, 8'h03);
    wait_cycles(1000);
    check(lock === 1'b0 && model.en === 1'b0, "in standby, lock cleared");

    // the parameter set must put N fref out of the kept band's reach, and not out of the range
    temp_move = model.temperature < 45.0 ? 60.0 : -60.0;
    model.temperature = model.temperature + temp_move;
    target = ndiv * fref;
    reach_low = freq_at(band_before, trim_before, model.temperature, 0.0);
    reach_high = freq_at(band_before, trim_before, model.temperature, vdd);
    nearest = best_band(ndiv, trim_before, model.temperature);
    $display("kept band %0d at %.0f degC spans %.4f to %.4f GHz with vctrl from 0 to %.2f V, N fref %.4f GHz, nearest band at vmid now %0d, from the tables (model)",
             band_before, model.temperature, reach_low / 1e9, reach_high / 1e9, vdd, target / 1e9, nearest);
    check((reach_low - target) * (reach_high - target) > 0.0,
          "N fref out of the kept band's reach between the rails after the move");
    check(nearest > 0 && nearest < 31 && (nearest - band_before >= 2 || band_before - nearest >= 2),
          "another band inside the range is nearest at vmid after the move");
    wait_cycles(2000);

    clear_seen();
    write_reg(CTRL, 8'h01);
    exit_at = cycle;
    while (!acquiring && cycle - exit_at < BIAS_WAIT + RELOCK_PRESET + 100) @(negedge refclk);
    acquired = cycle;
    check(acquiring === 1'b1 && preset_longest >= BIAS_WAIT + RELOCK_PRESET - 4,
          "bias wait and preset on exit, then acquisition");
    check(int'(model.band) == band_before, "acquisition starts from the kept band");
    while (preset_rises == 0 && lock !== 1'b1 && cycle - acquired < 2 * STANDBY_RELOCK) @(negedge refclk);
    timeout_seen = cycle - acquired;
    if (lock === 1'b1) seen = "lock";
    else if (preset_rises > 0) seen = "preset again";
    else seen = "neither lock nor preset";
    $display("%s after %0d cycles of acquisition from the kept codes (model)", seen, timeout_seen);
    check(lock_rises == 0 && lock !== 1'b1, "no lock from the kept codes");
    check(timeout_seen >= STANDBY_RELOCK - 4 && timeout_seen <= STANDBY_RELOCK + 4,
          $sformatf("the fallback search starts %0d cycles after the preset is released", STANDBY_RELOCK));

    preset_longest = 0;
    wait_lock(exit_at, RELOCK_LIMIT, took);
    read_reg(BAND, data);
    $display("temperature moved by %.0f to %.0f degC, preset held %0d cycles in the search, band %0d to %0d, relock %0d cycles after exit (model)",
             temp_move, model.temperature, preset_longest, band_before, data, took);
    check(preset_longest >= SEARCH_LEAST, "a band search ran");
    check(int'(data) != band_before, "the band moved");
    check(model.analog.trim == trim_before && int'(model.icp) == icp_before, "trim and pump codes kept");
    check(took >= 0, "lock after the fallback search");
    if (took >= 0) begin
      check_codes(ndiv, "after the fallback search");
      hold_lock(HOLD_CYCLES, ndiv, "after the fallback search");
    end
    check_no_lol("standby fallback");
  endtask

  // reset asserted in the on window of the first calibration step
  task automatic case_reset_cal();
    start_up(ndiv);
    while (inject_rises == 0 && cycle - released < LOCK_LIMIT) @(negedge refclk);
    check(model.inject_en === 1'b1, "calibration reached, injector on");
    wait_cycles(1000);
    rst_n = 1'b0;
    #1;
    check(model.en === 1'b0 && model.preset === 1'b1 && model.hold === 1'b1
          && model.inject_en === 1'b0 && lock === 1'b0 && lol === 1'b0,
          "reset at once: en and injector off, preset and hold on, no lock or lol");
    wait_cycles(8);
    check(cal_fail === 1'b0 && cfg_err === 1'b0 && model.therm === 31'h0000ffff && model.band === 5'd16,
          "codes and flags back at their reset values");
    clear_seen();
    start_up(ndiv);
    wait_lock(released, LOCK_LIMIT, took);
    $display("restart to lock %.2f us (model)", took * 1e6 / fref);
    check(inject_rises > 0, "calibration ran again");
    check(took >= 0, "lock within 250 us of the second release");
    if (took >= 0) begin
      check_codes(ndiv, "after the restart");
      hold_lock(HOLD_CYCLES, ndiv, "after the restart");
    end
    check_no_lol("reset in calibration");
  endtask

  // DIV writes of 13 and 19 in lock
  task automatic case_bad_div();
    start_up(ndiv);
    wait_lock(released, LOCK_LIMIT, took);
    check(took >= 0, "first lock");
    hold_lock(500, ndiv, "before the writes");
    clear_seen();
    write_reg(DIV, 8'd13);
    wait_cycles(2);
    read_reg(STATUS, status);
    read_reg(DIV, data);
    check(cfg_err === 1'b1 && status[3] == 1'b1, "13 sets cfg_err");
    check(data == 8'(ndiv), "13 refused, DIV unchanged");
    write_reg(STATUS, 8'h08);
    wait_cycles(2);
    check(cfg_err === 1'b0, "cfg_err cleared by writing 1");
    write_reg(DIV, 8'd19);
    wait_cycles(2);
    read_reg(DIV, data);
    check(cfg_err === 1'b1, "19 sets cfg_err");
    check(data == 8'(ndiv), "19 refused, DIV unchanged");
    hold_lock(HOLD_CYCLES, ndiv, "after the refused writes");
    check(preset_rises == 0 && lock_falls == 0, "lock kept and no band search since the writes");
    check_no_lol("refused writes");
  endtask

  // first band search only, short enough for Icarus; both simulators must print the same result line
  task automatic case_band_search();
    int expected;
    start_up(ndiv);
    write_reg(DIV, 8'd13);
    write_reg(DIV, 8'd19);
    read_reg(DIV, data);
    check(cfg_err === 1'b1 && data == 8'(ndiv), "13 and 19 refused in the bias wait, cfg_err set");
    while (!(model.preset === 1'b0 && model.hold === 1'b1) && cycle - released < 8000) @(negedge refclk);
    took = cycle - released;
    read_reg(BAND, data);
    read_reg(BANDCNT, status);
    expected = best_band(ndiv, 16, model.temperature);
    $display("band_search_result = band %0d bandcnt %0d cycles %0d", data, $signed(status), took);
    check(model.preset === 1'b0 && model.hold === 1'b1, "first calibration window reached");
    check(int'(data) >= expected - 1 && int'(data) <= expected + 1,
          $sformatf("band within one of the nearest at vmid and trim 16, %0d", expected));
    check_no_lol("band search");
  endtask

  // CASE SELECTION
  // Icarus mishandles a case statement on a string, so the case is picked by comparisons.
  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_tb: +case missing");
    if (!$value$plusargs("max_cycles=%d", max_cycles)) max_cycles = 200000;
    if (!$value$plusargs("ndiv=%d", ndiv)) ndiv = 16;
    if (!$value$plusargs("ndiv_to=%d", ndiv_to)) ndiv_to = 16;
    read_tables();
    clear_seen();
    $display("case %s, every figure from the real-number model with the controller RTL", case_name);

    if (case_name == "cold") case_cold();
    else if (case_name == "cal_fail") case_cal_fail();
    else if (case_name == "cal_zero") case_cal_zero();
    else if (case_name == "div_lock") case_div_lock();
    else if (case_name == "div_standby") case_div_standby();
    else if (case_name == "false_lock") case_false_lock();
    else if (case_name == "runaway") case_runaway();
    else if (case_name == "standby_temp") case_standby_temp();
    else if (case_name == "standby_fallback") case_standby_fallback();
    else if (case_name == "reset_cal") case_reset_cal();
    else if (case_name == "bad_div") case_bad_div();
    else if (case_name == "band_search") case_band_search();
    else $fatal(1, "logic_tb: no case %s", case_name);

    finish_case();
  end

endmodule
