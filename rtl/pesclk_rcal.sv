// Replica calibration: successive-approximation sign search on the injector's count step.
`timescale 1ps/1fs

module pesclk_rcal #(
  parameter int          CAL_PRESET = 128,
  parameter int          CAL_WINDOW = 2048,
  parameter logic [4:0]  RESET_CODE = 5'd16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,       // begins a new calibration
  input  logic       run,         // low stops it and keeps the code
  input  logic [7:0] edges,
  output logic [4:0] trim,
  output logic       preset_req,  // also while idle, so preset stays on across entry
  output logic       inject_req,
  output logic       done,        // pulse
  output logic       cal_fail,
  output logic [7:0] delta        // on - (off1 + off2)/2 of the last decision, saturated
);

  localparam int EDGE_RATE_MAX = 4;   // fb edges a reference cycle, with room above 700 MHz
  localparam int COUNT_W = $clog2(CAL_WINDOW * EDGE_RATE_MAX) + 1;
  localparam int DIFF_W = COUNT_W + 3;
  localparam int TIMER_MAX = (CAL_PRESET > CAL_WINDOW) ? CAL_PRESET : CAL_WINDOW;
  localparam int TIMER_W = $clog2(TIMER_MAX + 1);

  localparam logic [4:0] CODE_MAX    = 5'd31;
  localparam logic [4:0] FIRST_TRIAL = 5'b10000;
  localparam logic [4:0] LAST_TRIAL  = 5'b00001;

  typedef enum logic [2:0] {IDLE, PRESET, OFF1, ON, OFF2} phase_t;

  phase_t             phase;
  logic               zero_check;   // code 0 counted once more
  logic [4:0]         trial_bit;
  logic [TIMER_W-1:0] timer;
  logic [COUNT_W-1:0] count;
  logic [COUNT_W-1:0] count_off1;
  logic [COUNT_W-1:0] count_on;

  function automatic logic [7:0] saturate(input logic signed [DIFF_W-1:0] value);
    if (value > DIFF_W'(127)) return 8'sd127;
    if (value < -DIFF_W'(128)) return -8'sd128;
    return value[7:0];
  endfunction

  // WINDOW COUNT
  logic [COUNT_W:0]   count_sum;
  logic [COUNT_W-1:0] count_next;

  assign count_sum  = {1'b0, count} + (COUNT_W + 1)'(edges);
  assign count_next = count_sum[COUNT_W] ? '1 : count_sum[COUNT_W-1:0];

  // DECISION
  // Twice the decision value, to keep the half count of the mean of the off windows.
  logic signed [DIFF_W-1:0] on_wide;
  logic signed [DIFF_W-1:0] off1_wide;
  logic signed [DIFF_W-1:0] off2_wide;
  logic signed [DIFF_W-1:0] twice_delta;
  logic [4:0]               decided;

  assign on_wide     = DIFF_W'(count_on);
  assign off1_wide   = DIFF_W'(count_off1);
  assign off2_wide   = DIFF_W'(count_next);
  assign twice_delta = (on_wide <<< 1) - off1_wide - off2_wide;
  assign decided     = twice_delta[DIFF_W-1] ? trim : (trim & ~trial_bit);

  assign preset_req = (phase == IDLE) || (phase == PRESET);
  assign inject_req = (phase == ON);

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      zero_check <= 1'b0;
      trial_bit  <= '0;
      timer      <= '0;
      count      <= '0;
      count_off1 <= '0;
      count_on   <= '0;
      trim       <= RESET_CODE;
      done       <= 1'b0;
      cal_fail   <= 1'b0;
      delta      <= '0;
    end else begin
      done <= 1'b0;

      if (!run) begin
        phase <= IDLE;
      end else if (start) begin
        phase      <= PRESET;
        zero_check <= 1'b0;
        trial_bit  <= FIRST_TRIAL;
        trim       <= FIRST_TRIAL;
        cal_fail   <= 1'b0;
        timer      <= TIMER_W'(CAL_PRESET - 1);
      end else begin
        case (phase)
          PRESET: begin
            if (timer == '0) begin
              phase <= OFF1;
              timer <= TIMER_W'(CAL_WINDOW - 1);
              count <= '0;
            end else begin
              timer <= timer - TIMER_W'(1);
            end
          end

          OFF1, ON: begin
            if (timer == '0) begin
              if (phase == OFF1) begin
                count_off1 <= count_next;
                phase      <= ON;
              end else begin
                count_on <= count_next;
                phase    <= OFF2;
              end
              timer <= TIMER_W'(CAL_WINDOW - 1);
              count <= '0;
            end else begin
              timer <= timer - TIMER_W'(1);
              count <= count_next;
            end
          end

          OFF2: begin
            if (timer != '0) begin
              timer <= timer - TIMER_W'(1);
              count <= count_next;
            end else begin
              delta <= saturate(twice_delta >>> 1);
              phase <= PRESET;
              timer <= TIMER_W'(CAL_PRESET - 1);

              if (zero_check) begin
                cal_fail <= (twice_delta > 0);
                phase    <= IDLE;
                done     <= 1'b1;
              end else if (trial_bit != LAST_TRIAL) begin
                trial_bit <= trial_bit >> 1;
                trim      <= decided | (trial_bit >> 1);
              end else if (decided == 5'd0) begin
                trim       <= decided;
                zero_check <= 1'b1;
              end else begin
                trim     <= decided;
                cal_fail <= (decided == CODE_MAX);
                phase    <= IDLE;
                done     <= 1'b1;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
