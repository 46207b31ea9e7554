`timescale 1ns / 1ps

module trim_search #(
  parameter int WINDOW_CYCLES = 32,
  parameter int SETTLE_CYCLES = 2,
  parameter int HANDSHAKE_CYCLES = 8,
  parameter int COUNT_BITS = 10,
  parameter int TARGET_COUNT = 320,
  parameter int RESIDUAL_COUNT = 4
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       ring_clk,
  output logic [4:0] trim,
  output logic       inj_en,
  output logic       done,
  output logic       pinned
);

  typedef enum logic [2:0] {SETTLE, COUNT, DRAIN, RECORD, PLAN, FINISHED} state_t;
  typedef enum logic [1:0] {APPROXIMATE, LOWER, UPPER} phase_t;

  localparam logic [4:0] FIRST_CODE = 5'd16;
  localparam logic [4:0] TOP_CODE = 5'd31;
  localparam logic [COUNT_BITS-1:0] FULL_COUNT = '1;

  // reset synchronisers, asserted at once and released on each domain's clock
  logic [1:0] clk_reset_chain;
  logic [1:0] ring_reset_chain;
  logic clk_reset_n;
  logic ring_reset_n;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) clk_reset_chain <= '0;
    else clk_reset_chain <= {clk_reset_chain[0], 1'b1};

  always_ff @(posedge ring_clk or negedge reset_n)
    if (!reset_n) ring_reset_chain <= '0;
    else ring_reset_chain <= {ring_reset_chain[0], 1'b1};

  assign clk_reset_n = clk_reset_chain[1];
  assign ring_reset_n = ring_reset_chain[1];

  // ring domain: edges counted while the synchronised window is open
  logic gate;
  logic gate_meta, gate_sync, gate_last;
  logic [COUNT_BITS-1:0] count;

  always_ff @(posedge ring_clk or negedge ring_reset_n)
    if (!ring_reset_n) begin
      gate_meta <= 1'b0;
      gate_sync <= 1'b0;
      gate_last <= 1'b0;
      count <= '0;
    end else begin
      gate_meta <= gate;
      gate_sync <= gate_meta;
      gate_last <= gate_sync;
      if (gate_sync) begin
        if (!gate_last) count <= COUNT_BITS'(1);
        else if (count != FULL_COUNT) count <= count + 1'b1;
      end
    end

  // acknowledge back to clk; count is still once it falls
  logic acknowledge_meta, acknowledge;

  always_ff @(posedge clk or negedge clk_reset_n)
    if (!clk_reset_n) begin
      acknowledge_meta <= 1'b0;
      acknowledge <= 1'b0;
    end else begin
      acknowledge_meta <= gate_last;
      acknowledge <= acknowledge_meta;
    end

  // search
  state_t state;
  phase_t phase;
  logic [5:0] timer;
  logic [2:0] bit_index;
  logic seen;
  logic [COUNT_BITS-1:0] measured;
  logic [4:0] kept;
  logic [COUNT_BITS-1:0] kept_count;
  logic kept_valid;
  logic [4:0] above;
  logic [COUNT_BITS-1:0] above_count;
  logic above_valid;

  function automatic logic [COUNT_BITS:0] distance(input logic [COUNT_BITS-1:0] value);
    distance = (value > TARGET_COUNT) ? value - TARGET_COUNT : TARGET_COUNT - value;
  endfunction

  always_ff @(posedge clk or negedge clk_reset_n)
    if (!clk_reset_n) begin
      state <= SETTLE;
      phase <= APPROXIMATE;
      timer <= '0;
      bit_index <= 3'd4;
      seen <= 1'b0;
      measured <= '0;
      kept <= '0;
      kept_count <= '0;
      kept_valid <= 1'b0;
      above <= '0;
      above_count <= '0;
      above_valid <= 1'b0;
      gate <= 1'b0;
      trim <= FIRST_CODE;
      inj_en <= 1'b0;
      done <= 1'b0;
      pinned <= 1'b0;
    end else begin
      case (state)
        SETTLE:
          if (timer == 6'(SETTLE_CYCLES - 1)) begin
            timer <= '0;
            seen <= 1'b0;
            gate <= 1'b1;
            state <= COUNT;
          end else timer <= timer + 1'b1;

        COUNT: begin
          if (acknowledge) seen <= 1'b1;
          if (timer == 6'(WINDOW_CYCLES - 1)) begin
            timer <= '0;
            gate <= 1'b0;
            state <= DRAIN;
          end else timer <= timer + 1'b1;
        end

        // a ring that never answered, or stopped inside the window, counts as zero
        DRAIN: begin
          if (acknowledge) seen <= 1'b1;
          if (seen && !acknowledge) begin
            measured <= count;
            timer <= '0;
            state <= RECORD;
          end else if (timer == 6'(HANDSHAKE_CYCLES - 1)) begin
            measured <= '0;
            timer <= '0;
            state <= RECORD;
          end else timer <= timer + 1'b1;
        end

        RECORD: begin
          if (phase == LOWER || (phase == APPROXIMATE && measured <= TARGET_COUNT)) begin
            kept <= trim;
            kept_count <= measured;
            kept_valid <= 1'b1;
          end else begin
            above <= trim;
            above_count <= measured;
            above_valid <= 1'b1;
          end
          state <= PLAN;
        end

        PLAN:
          if (phase == APPROXIMATE && bit_index != 3'd0) begin
            trim <= kept | (5'd1 << (bit_index - 1'b1));
            bit_index <= bit_index - 1'b1;
            state <= SETTLE;
          end else if (!kept_valid) begin
            trim <= kept;
            phase <= LOWER;
            state <= SETTLE;
          end else if (kept != TOP_CODE && !(above_valid && above == kept + 1'b1)) begin
            trim <= kept + 1'b1;
            phase <= UPPER;
            state <= SETTLE;
          end else begin
            if (kept != TOP_CODE && distance(above_count) < distance(kept_count)) begin
              trim <= above;
            end else begin
              trim <= kept;
              pinned <= (kept == '0 && kept_count > TARGET_COUNT + RESIDUAL_COUNT)
                     || (kept == TOP_CODE && kept_count + RESIDUAL_COUNT < TARGET_COUNT);
            end
            inj_en <= 1'b1;
            done <= 1'b1;
            state <= FINISHED;
          end

        default: state <= FINISHED;
      endcase
    end

endmodule
