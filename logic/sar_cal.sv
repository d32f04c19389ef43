`timescale 1ns / 1ns

// offset calibration search and arming time-out for the read channel

module sar_cal #(
    parameter int SETTLE_CLOCKS = 13,
    parameter int STEP_CLOCKS = 4,
    parameter int DISARM_CLOCKS = 250
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep,
    input  logic       gain_sel,
    input  logic       cmp,
    input  logic       arm_crest,
    input  logic       arm_trough,
    output logic       sign,
    output logic [4:0] mag,
    output logic       half,
    output logic       cal,
    output logic       ready,
    output logic       disarm
);

  typedef enum logic [2:0] {
    ASLEEP,
    SETTLE,
    DECIDE_SIGN,
    DECIDE_BIT,
    RELEASE,
    TRACK
  } state_t;

  state_t state;
  logic [3:0] count;
  logic [2:0] bit_index;
  logic [8:0] quiet_count;
  logic ready_reg;
  logic range_cal;

  // input synchronisers
  logic [1:0] sleep_sync, gain_sync, cmp_sync, crest_sync, trough_sync;
  logic gain_seen, crest_seen, trough_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sleep_sync  <= 2'b11;
      gain_sync   <= 2'b00;
      cmp_sync    <= 2'b00;
      crest_sync  <= 2'b00;
      trough_sync <= 2'b00;
    end else begin
      sleep_sync  <= {sleep_sync[0], sleep};
      gain_sync   <= {gain_sync[0], gain_sel};
      cmp_sync    <= {cmp_sync[0], cmp};
      crest_sync  <= {crest_sync[0], arm_crest};
      trough_sync <= {trough_sync[0], arm_trough};
    end
  end

  wire asleep = sleep_sync[1];
  wire range_changed = gain_sync[1] != gain_seen;
  wire arm_changed = (crest_sync[1] != crest_seen) || (trough_sync[1] != trough_seen);
  wire armed = crest_sync[1] || trough_sync[1];

  // keep when the output still lies on the side that the sign corrects
  wire keep = cmp_sync[1] == sign;
  wire step_done = count == 4'(STEP_CLOCKS - 1);

  // search sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= ASLEEP;
      count     <= '0;
      bit_index <= '0;
      sign      <= 1'b0;
      mag       <= '0;
      half      <= 1'b0;
      cal       <= 1'b0;
      ready_reg <= 1'b0;
      gain_seen <= 1'b0;
      range_cal <= 1'b0;
    end else if (asleep) begin
      state     <= ASLEEP;
      count     <= '0;
      cal       <= 1'b0;
      half      <= 1'b0;
      ready_reg <= 1'b0;
      gain_seen <= gain_sync[1];
    end else if (state == ASLEEP || range_changed) begin
      state     <= SETTLE;
      count     <= '0;
      sign      <= 1'b0;
      mag       <= '0;
      half      <= 1'b0;
      cal       <= 1'b1;
      ready_reg <= 1'b0;
      gain_seen <= gain_sync[1];
      range_cal <= gain_sync[1];
    end else begin
      count <= count + 1'b1;
      case (state)
        SETTLE:
          if (count == 4'(SETTLE_CLOCKS - 1)) begin
            state <= DECIDE_SIGN;
            count <= '0;
          end
        DECIDE_SIGN:
          if (step_done) begin
            // a high output is corrected by sourcing into fb
            sign      <= cmp_sync[1];
            mag       <= 5'b10000;
            half      <= 1'b1;
            bit_index <= 3'd4;
            state     <= DECIDE_BIT;
            count     <= '0;
          end
        DECIDE_BIT:
          if (step_done) begin
            count <= '0;
            if (!keep) mag[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              half  <= 1'b0;
              cal   <= 1'b0;
              state <= RELEASE;
            end else begin
              bit_index <= bit_index - 1'b1;
              mag[bit_index - 1'b1] <= 1'b1;
            end
          end
        RELEASE:
          if (step_done) begin
            ready_reg <= 1'b1;
            state     <= TRACK;
            count     <= '0;
          end
        default: count <= '0;
      endcase
    end
  end

  // return the arming latch to idle after a quiet millisecond
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      crest_seen  <= 1'b0;
      trough_seen <= 1'b0;
      quiet_count <= '0;
      disarm      <= 1'b0;
    end else begin
      crest_seen  <= crest_sync[1];
      trough_seen <= trough_sync[1];
      if (arm_changed || !armed || !ready_reg) quiet_count <= '0;
      else if (quiet_count != 9'(DISARM_CLOCKS)) quiet_count <= quiet_count + 1'b1;
      disarm <= ready_reg && armed && quiet_count == 9'(DISARM_CLOCKS);
    end
  end

  // hold ready low from a sleep or range pin change until it has passed the synchroniser, by
  // which time the search has dropped ready_reg; a pulse shorter than the synchroniser's delay
  // would otherwise let ready return for a clock or two before the new calibration
  logic slept, range_moved;
  wire sleep_quiet = !sleep && sleep_sync == 2'b00;
  wire range_quiet = gain_sel == range_cal && gain_sync == {2{range_cal}};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slept       <= 1'b0;
      range_moved <= 1'b0;
    end else begin
      slept       <= !sleep_quiet;
      range_moved <= !range_quiet;
    end
  end

  // ready drops at once on sleep or a range change, ahead of the clock
  assign ready = ready_reg && !sleep && !slept && (gain_sel == range_cal) && !range_moved;

endmodule
