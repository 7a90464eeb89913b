// Start-up and mode sequencer of the clock PLL controller.
`timescale 1ps/1fs

module pesclk_seq #(
  parameter int BIAS_WAIT      = 500,
  parameter int PRESET_FIRST   = 512,
  parameter int ACQ_TIMEOUT    = 5000,
  parameter int STANDBY_RELOCK = 5000
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       standby,
  input  logic       restart,      // pulse
  input  logic       div_write,    // pulse
  input  logic       lol_clear,    // pulse
  input  logic [4:0] div_ratio,

  input  logic       band_done,
  input  logic       cal_done,
  input  logic       cal_preset,
  input  logic       cal_inject,
  input  logic       lock_ready,
  input  logic       slip,

  output logic       band_start,
  output logic       band_run,
  output logic       cal_start,
  output logic       cal_run,
  output logic       lock_run,

  output logic       en,
  output logic       hold,
  output logic       preset,
  output logic       inject_en,
  output logic [3:0] p,
  output logic       ext,
  output logic       lock,
  output logic       lol,
  output logic [3:0] state_code
);

  localparam int TIMER_MAX = (BIAS_WAIT > PRESET_FIRST)
                             ? ((BIAS_WAIT > ACQ_TIMEOUT) ? BIAS_WAIT : ACQ_TIMEOUT)
                             : ((PRESET_FIRST > ACQ_TIMEOUT) ? PRESET_FIRST : ACQ_TIMEOUT);
  localparam int TIMER_TOP = (TIMER_MAX > STANDBY_RELOCK) ? TIMER_MAX : STANDBY_RELOCK;
  localparam int TIMER_W = $clog2(TIMER_TOP + 1);

  localparam logic [4:0] CAL_RATIO   = 5'd8;
  localparam logic [4:0] EXT_TOP     = 5'd15;   // highest ratio reached with ext high
  localparam logic [4:0] RESET_PROGRAM = 5'b0_0000;   // ratio 16

  typedef enum logic [3:0] {
    S_OFF     = 4'd0,
    S_BIAS    = 4'd1,
    S_BAND    = 4'd2,
    S_CAL     = 4'd3,
    S_RELOCK  = 4'd4,   // preset before acquiring from kept codes
    S_ACQ     = 4'd5,
    S_LOCKED  = 4'd6,
    S_STANDBY = 4'd7
  } state_t;

  state_t             state;
  state_t             state_next;
  logic [TIMER_W-1:0] timer;
  logic [TIMER_W-1:0] timer_next;
  logic               timer_over;
  logic               calibrated;      // the start-up has finished its calibration
  logic               calibrated_next;
  logic               search_due;      // band search owed on standby exit
  logic               search_due_next;
  logic               band_start_next;
  logic               cal_start_next;
  logic               lol_set;

  // Ratio 16 + p with ext low, 8 + p[2:0] with ext high.
  function automatic logic [4:0] divider_program(input logic [4:0] ratio);
    if (ratio > EXT_TOP) return {1'b0, ratio[3:0]};
    return {1'b1, 1'b0, ratio[2:0]};
  endfunction

  assign timer_over = (timer == '0);

  // NEXT STATE
  always_comb begin
    state_next      = state;
    timer_next      = timer_over ? timer : timer - TIMER_W'(1);
    calibrated_next = calibrated;
    search_due_next = search_due;
    band_start_next = 1'b0;
    cal_start_next  = 1'b0;
    lol_set         = 1'b0;

    if (!enable) begin
      state_next      = S_OFF;
      calibrated_next = 1'b0;
      search_due_next = 1'b0;
    end else if (restart || state == S_OFF) begin
      state_next      = S_BIAS;
      timer_next      = TIMER_W'(BIAS_WAIT - 1);
      calibrated_next = 1'b0;
      search_due_next = 1'b0;
    end else if (standby && state != S_BIAS && state != S_STANDBY) begin
      state_next = S_STANDBY;
      if (state == S_BAND) search_due_next = 1'b1;
    end else begin
      case (state)
        S_BIAS: begin
          if (div_write) search_due_next = 1'b1;
          if (timer_over) begin
            if (standby) begin
              state_next = S_STANDBY;
            end else if (!calibrated || search_due || div_write) begin
              state_next      = S_BAND;
              band_start_next = 1'b1;
            end else begin
              state_next = S_RELOCK;
              timer_next = TIMER_W'(PRESET_FIRST - 1);
            end
          end
        end

        S_BAND: begin
          if (div_write) begin
            band_start_next = 1'b1;
          end else if (band_done) begin
            search_due_next = 1'b0;
            if (!calibrated) begin
              state_next     = S_CAL;
              cal_start_next = 1'b1;
            end else begin
              state_next = S_ACQ;
              timer_next = TIMER_W'(ACQ_TIMEOUT - 1);
            end
          end
        end

        S_CAL: begin
          if (cal_done) begin
            state_next      = S_BAND;
            band_start_next = 1'b1;
            calibrated_next = 1'b1;
          end
        end

        S_RELOCK: begin
          if (div_write) begin
            state_next      = S_BAND;
            band_start_next = 1'b1;
          end else if (timer_over) begin
            state_next = S_ACQ;
            timer_next = TIMER_W'(STANDBY_RELOCK - 1);
          end
        end

        S_ACQ: begin
          if (div_write || timer_over) begin
            state_next      = S_BAND;
            band_start_next = 1'b1;
          end else if (lock_ready) begin
            state_next = S_LOCKED;
          end
        end

        S_LOCKED: begin
          if (div_write) begin
            state_next      = S_BAND;
            band_start_next = 1'b1;
          end else if (slip) begin
            state_next      = S_BAND;
            band_start_next = 1'b1;
            lol_set         = 1'b1;
          end
        end

        S_STANDBY: begin
          if (div_write) search_due_next = 1'b1;
          if (!standby) begin
            state_next = S_BIAS;
            timer_next = TIMER_W'(BIAS_WAIT - 1);
          end
        end

        default: state_next = S_OFF;
      endcase
    end
  end

  // STATE REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= S_OFF;
      timer      <= '0;
      calibrated <= 1'b0;
      search_due <= 1'b0;
      band_start <= 1'b0;
      cal_start  <= 1'b0;
      lol        <= 1'b0;
    end else begin
      state      <= state_next;
      timer      <= timer_next;
      calibrated <= calibrated_next;
      search_due <= search_due_next;
      band_start <= band_start_next;
      cal_start  <= cal_start_next;

      if (restart)        lol <= 1'b0;
      else if (lol_set)   lol <= 1'b1;
      else if (lol_clear) lol <= 1'b0;
    end
  end

  assign band_run   = (state == S_BAND);
  assign cal_run    = (state == S_CAL);
  assign lock_run   = (state == S_ACQ) || (state == S_LOCKED);
  assign state_code = state;

  // ANALOG CONTROLS
  // Every control comes from a flop. Hold is set wherever preset is, and the injector is
  // never on with preset, in the same cycle.
  logic       preset_next;
  logic [4:0] program_next;

  assign preset_next  = (state == S_OFF) || (state == S_BIAS) || (state == S_BAND)
                        || (state == S_RELOCK) || (state == S_STANDBY)
                        || ((state == S_CAL) && cal_preset);
  assign program_next = divider_program((state == S_CAL) ? CAL_RATIO : div_ratio);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en        <= 1'b0;
      hold      <= 1'b1;
      preset    <= 1'b1;
      inject_en <= 1'b0;
      ext       <= RESET_PROGRAM[4];
      p         <= RESET_PROGRAM[3:0];
      lock      <= 1'b0;
    end else begin
      en        <= (state != S_OFF) && (state != S_STANDBY);
      hold      <= preset_next || (state == S_CAL);
      preset    <= preset_next;
      inject_en <= (state == S_CAL) && cal_inject && !preset_next;
      ext       <= program_next[4];
      p         <= program_next[3:0];
      lock      <= (state == S_LOCKED);
    end
  end

endmodule
