// Load-code trim of dectrimxtal by counting its clock against the tester reference.
module dectrimxtal_trim #(
  parameter int F_RATED_HZ  = 16024278,
  parameter int F_REF_HZ    = 1000000,
  parameter int FULL_LOG2   = 17,   // full count window, reference periods (log2)
  parameter int COARSE_LOG2 = 15,   // window of the upper code bits
  parameter int FULL_BITS   = 1,    // lowest code bits decided on a full window
  parameter int WAIT_LOG2   = 12,   // settling time after every code change
  parameter int DRAIN       = 4,    // reference periods from gate close to count read
  parameter int COUNT_WIDTH = 23    // four times the count at f_rated
) (
  input  logic       clk_xtal,
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       start,
  output logic [7:0] code,
  output logic       done,
  output logic       out_of_range
);

  localparam int SHIFT = FULL_LOG2 - COARSE_LOG2;
  localparam int SCALED_WIDTH = COUNT_WIDTH + SHIFT;
  localparam int TIMER_WIDTH = (FULL_LOG2 > WAIT_LOG2 ? FULL_LOG2 : WAIT_LOG2) + 1;

  // count of f_rated over a full window, rounded
  localparam logic [63:0] RATED = F_RATED_HZ;
  localparam logic [63:0] REF = F_REF_HZ;
  localparam logic [63:0] TARGET_WIDE = (RATED * (64'd1 << FULL_LOG2) + REF / 2) / REF;
  localparam logic [SCALED_WIDTH-1:0] TARGET = TARGET_WIDE[SCALED_WIDTH-1:0];

  localparam logic [TIMER_WIDTH-1:0] WAIT_LAST = (1 << WAIT_LOG2) - 2;   // one more period is ARM
  localparam logic [TIMER_WIDTH-1:0] FULL_LAST = (1 << FULL_LOG2) - 1;
  localparam logic [TIMER_WIDTH-1:0] COARSE_LAST = (1 << COARSE_LOG2) - 1;
  localparam logic [TIMER_WIDTH-1:0] DRAIN_LAST = DRAIN - 1;

  typedef enum logic [2:0] {IDLE, SETTLE, ARM, COUNT, READ, DECIDE, FINAL} state_t;
  typedef enum logic [1:0] {SEARCH, MEASURE_LOW, MEASURE_HIGH} phase_t;

  // RESET SYNCHRONISERS
  logic [1:0] rst_ref_pipe, rst_xtal_pipe;
  logic rst_ref_n, rst_xtal_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) rst_ref_pipe <= '0;
    else rst_ref_pipe <= {rst_ref_pipe[0], 1'b1};
  assign rst_ref_n = rst_ref_pipe[1];

  always_ff @(posedge clk_xtal or negedge rst_n)
    if (!rst_n) rst_xtal_pipe <= '0;
    else rst_xtal_pipe <= {rst_xtal_pipe[0], 1'b1};
  assign rst_xtal_n = rst_xtal_pipe[1];

  // START EDGE
  logic [2:0] start_pipe;
  logic start_rise;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) start_pipe <= '0;
    else start_pipe <= {start_pipe[1:0], start};
  assign start_rise = start_pipe[1] && !start_pipe[2];

  // CRYSTAL-DOMAIN COUNTER
  // The clear comes from the reference domain and is asynchronous, so a dead
  // crystal reads zero instead of the last window's count. It falls one reference
  // period before the gate opens, while gate_sync is low and the counter holds.
  logic gate, clear;
  logic gate_meta, gate_sync;
  logic [COUNT_WIDTH-1:0] counter;
  logic xtal_clear;

  assign xtal_clear = clear || !rst_xtal_n;

  always_ff @(posedge clk_xtal or posedge xtal_clear)
    if (xtal_clear) begin
      gate_meta <= 1'b0;
      gate_sync <= 1'b0;
      counter <= '0;
    end else begin
      gate_meta <= gate;
      gate_sync <= gate_meta;
      if (gate_sync) counter <= counter + 1'b1;
    end

  // SEARCH STATE
  state_t state;
  phase_t phase;
  logic [TIMER_WIDTH-1:0] timer;
  logic [2:0] bit_index;
  logic [7:0] result;                        // code of the last kept trial
  logic [SCALED_WIDTH-1:0] measured;
  logic measured_full;
  logic [SCALED_WIDTH-1:0] count_low, count_high;
  logic low_full, high_full;
  logic window_full;

  assign window_full = phase != SEARCH || bit_index < FULL_BITS;

  // DISTANCES TO THE TARGET
  logic keep;
  logic [SCALED_WIDTH-1:0] distance_low, distance_high;

  assign keep = measured >= TARGET;
  assign distance_low = count_low >= TARGET ? count_low - TARGET : TARGET - count_low;
  assign distance_high = count_high >= TARGET ? count_high - TARGET : TARGET - count_high;

  // SEQUENCE
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state <= IDLE;
      phase <= SEARCH;
      timer <= '0;
      bit_index <= '0;
      result <= '0;
      code <= '0;
      measured <= '0;
      measured_full <= 1'b0;
      count_low <= '0;
      count_high <= '0;
      low_full <= 1'b0;
      high_full <= 1'b0;
      gate <= 1'b0;
      clear <= 1'b1;
      done <= 1'b0;
      out_of_range <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start_rise) begin
            phase <= SEARCH;
            bit_index <= 3'd7;
            result <= '0;
            code <= 8'h80;
            low_full <= 1'b0;
            high_full <= 1'b0;
            done <= 1'b0;
            out_of_range <= 1'b0;
            timer <= '0;
            state <= SETTLE;
          end

        SETTLE:
          if (timer == WAIT_LAST) begin
            clear <= 1'b0;
            state <= ARM;
          end else
            timer <= timer + 1'b1;

        ARM: begin
          gate <= 1'b1;
          timer <= '0;
          state <= COUNT;
        end

        COUNT:
          if (timer == (window_full ? FULL_LAST : COARSE_LAST)) begin
            gate <= 1'b0;
            timer <= '0;
            state <= READ;
          end else
            timer <= timer + 1'b1;

        // DRAIN periods let the gate's fall cross the synchroniser, which holds for
        // a crystal clock above about 1 MHz, so the count is steady when read.
        READ:
          if (timer == DRAIN_LAST) begin
            measured <= window_full ? SCALED_WIDTH'(counter) : SCALED_WIDTH'(counter) << SHIFT;
            measured_full <= window_full;
            clear <= 1'b1;
            state <= DECIDE;
          end else
            timer <= timer + 1'b1;

        DECIDE: begin
          timer <= '0;
          case (phase)
            SEARCH: begin
              if (keep) begin
                result <= code;
                count_low <= measured;
                low_full <= measured_full;
              end else begin
                count_high <= measured;
                high_full <= measured_full;
              end
              if (bit_index == 3'd0)
                state <= FINAL;
              else begin
                code <= (keep ? code : result) | (8'h01 << (bit_index - 1'b1));
                bit_index <= bit_index - 1'b1;
                state <= SETTLE;
              end
            end
            MEASURE_LOW: begin
              count_low <= measured;
              low_full <= 1'b1;
              state <= FINAL;
            end
            default: begin
              count_high <= measured;
              high_full <= 1'b1;
              state <= FINAL;
            end
          endcase
        end

        // A pair without a full-window count is measured again before the choice.
        // The code after the last trial is always the smallest rejected one.
        FINAL:
          if (!low_full) begin
            code <= result;
            phase <= MEASURE_LOW;
            state <= SETTLE;
          end else if (result != 8'hff && !high_full) begin
            code <= result + 1'b1;
            phase <= MEASURE_HIGH;
            state <= SETTLE;
          end else begin
            if (result == 8'hff) begin
              code <= result;
              out_of_range <= count_low >= TARGET;
            end else if (result == 8'h00 && count_low < TARGET) begin
              code <= result;
              out_of_range <= 1'b1;
            end else
              code <= distance_high < distance_low ? result + 1'b1 : result;
            phase <= SEARCH;
            done <= 1'b1;
            state <= IDLE;
          end

        default: state <= IDLE;
      endcase
    end

endmodule
