// Band search: successive approximation on divider-edge counts at preset vctrl.
`timescale 1ps/1fs

module pesclk_band #(
  parameter int          PRESET_FIRST = 512,
  parameter int          BAND_SETTLE  = 128,
  parameter int          BAND_COUNT   = 256,
  parameter logic [4:0]  RESET_CODE   = 5'd16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,        // begins a new search, also over a running one
  input  logic       run,          // low stops the search and keeps the code
  input  logic [7:0] edges,
  output logic [4:0] band,
  output logic       done,         // pulse
  output logic [7:0] count_error   // last count minus BAND_COUNT, saturated
);

  localparam int EDGE_RATE_MAX = 4;   // fb edges a reference cycle, with room above 700 MHz
  localparam int COUNT_W = $clog2(BAND_COUNT * EDGE_RATE_MAX) + 1;
  localparam int ERROR_W = COUNT_W + 1;
  localparam int TIMER_MAX = (PRESET_FIRST > BAND_SETTLE)
                             ? ((PRESET_FIRST > BAND_COUNT) ? PRESET_FIRST : BAND_COUNT)
                             : ((BAND_SETTLE > BAND_COUNT) ? BAND_SETTLE : BAND_COUNT);
  localparam int TIMER_W = $clog2(TIMER_MAX + 1);

  localparam logic [4:0] CODE_MAX     = 5'd31;
  localparam logic [4:0] FIRST_TRIAL  = 5'b10000;
  localparam logic [4:0] LAST_TRIAL   = 5'b00001;
  localparam logic [1:0] NO_CANDIDATE = 2'd3;

  typedef enum logic [1:0] {IDLE, PRESET, SETTLE, COUNT} phase_t;

  phase_t             phase;
  logic               neighbours;    // past the five steps, counting the result's neighbours
  logic [4:0]         trial_bit;
  logic [4:0]         result;
  logic [4:0]         tried;         // code of the last step, counted already
  logic [4:0]         best;
  logic [COUNT_W-1:0] best_distance;
  logic [1:0]         candidate;
  logic [TIMER_W-1:0] timer;
  logic [COUNT_W-1:0] count;

  // NEIGHBOUR CANDIDATES
  // Index 0, 1 and 2 stand for result - 1, result and result + 1. The last step has counted
  // one of the three already.
  function automatic logic candidate_valid(input logic [4:0] code, input logic [4:0] counted,
                                           input logic [1:0] index);
    logic [4:0] value;
    value = code + 5'(index) - 5'd1;
    if (index == 2'd0 && code == 5'd0) return 1'b0;
    if (index == 2'd2 && code == CODE_MAX) return 1'b0;
    if (index == NO_CANDIDATE) return 1'b0;
    return value != counted;
  endfunction

  function automatic logic [1:0] next_candidate(input logic [4:0] code, input logic [4:0] counted,
                                                input logic [1:0] from);
    logic [1:0] found;
    found = NO_CANDIDATE;
    for (int index = 2; index >= 0; index--) begin
      if (2'(index) >= from && candidate_valid(code, counted, 2'(index))) found = 2'(index);
    end
    return found;
  endfunction

  function automatic logic [7:0] saturate(input logic signed [ERROR_W-1:0] value);
    if (value > ERROR_W'(127)) return 8'sd127;
    if (value < -ERROR_W'(128)) return -8'sd128;
    return value[7:0];
  endfunction

  // COUNT AND DISTANCE FROM THE TARGET
  logic [COUNT_W:0]          count_sum;
  logic [COUNT_W-1:0]        count_next;
  logic signed [ERROR_W-1:0] error;
  logic [COUNT_W-1:0]        distance;
  logic                      slow;

  assign count_sum  = {1'b0, count} + (COUNT_W + 1)'(edges);
  assign count_next = count_sum[COUNT_W] ? '1 : count_sum[COUNT_W-1:0];
  assign error      = $signed({1'b0, count_next}) - ERROR_W'(BAND_COUNT);
  assign distance   = error[ERROR_W-1] ? COUNT_W'(-error) : COUNT_W'(error);
  assign slow       = error[ERROR_W-1];

  // STEP DECISION
  logic [4:0]         decided;
  logic [4:0]         best_next;
  logic [COUNT_W-1:0] best_distance_next;
  logic [1:0]         candidate_next;

  assign decided = slow ? band : (band & ~trial_bit);

  always_comb begin
    if (!neighbours) begin
      best_next          = band;
      best_distance_next = distance;
      candidate_next     = next_candidate(decided, band, 2'd0);
    end else begin
      best_next          = (distance < best_distance) ? band : best;
      best_distance_next = (distance < best_distance) ? distance : best_distance;
      candidate_next     = next_candidate(result, tried, candidate + 2'd1);
    end
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= IDLE;
      neighbours    <= 1'b0;
      trial_bit     <= '0;
      result        <= '0;
      tried         <= '0;
      best          <= '0;
      best_distance <= '0;
      candidate     <= '0;
      timer         <= '0;
      count         <= '0;
      band          <= RESET_CODE;
      done          <= 1'b0;
      count_error   <= '0;
    end else begin
      done <= 1'b0;

      if (!run) begin
        phase <= IDLE;
      end else if (start) begin
        phase      <= PRESET;
        neighbours <= 1'b0;
        trial_bit  <= FIRST_TRIAL;
        band       <= FIRST_TRIAL;
        timer      <= TIMER_W'(PRESET_FIRST - 1);
      end else begin
        case (phase)
          PRESET: begin
            if (timer == '0) begin
              phase <= SETTLE;
              timer <= TIMER_W'(BAND_SETTLE - 1);
            end else begin
              timer <= timer - TIMER_W'(1);
            end
          end

          SETTLE: begin
            if (timer == '0) begin
              phase <= COUNT;
              timer <= TIMER_W'(BAND_COUNT - 1);
              count <= '0;
            end else begin
              timer <= timer - TIMER_W'(1);
            end
          end

          COUNT: begin
            if (timer != '0) begin
              timer <= timer - TIMER_W'(1);
              count <= count_next;
            end else begin
              count_error <= saturate(error);
              phase       <= SETTLE;
              timer       <= TIMER_W'(BAND_SETTLE - 1);

              if (!neighbours && trial_bit != LAST_TRIAL) begin
                trial_bit <= trial_bit >> 1;
                band      <= decided | (trial_bit >> 1);
              end else begin
                best          <= best_next;
                best_distance <= best_distance_next;
                candidate     <= candidate_next;
                neighbours    <= 1'b1;
                if (!neighbours) begin
                  result <= decided;
                  tried  <= band;
                end

                if (candidate_next == NO_CANDIDATE) begin
                  phase <= IDLE;
                  band  <= best_next;
                  done  <= 1'b1;
                end else begin
                  band <= (neighbours ? result : decided) + 5'(candidate_next) - 5'd1;
                end
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
