`timescale 1ns / 1ns

module sar_cal_reset_tb;

  localparam int PERIOD_NS = 4000;
  localparam int RESET_CLOCKS = 8;
  localparam int AFTER_CLOCKS = 60;
  localparam int INPUTS = 5;
  localparam int CASES = 4 ** INPUTS;
  localparam int OUTPUTS = 10;
  localparam int REPORTED = 40;

  logic clk;
  logic rst_n;
  event sample_now;
  event resolve_now;
  int unknown_outputs = 0;
  int bits_checked = 0;
  int samples = 0;

  function automatic logic level(input int digit);
    case (digit)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  // every input at 0, 1, x and z during reset, one instance a combination
  for (genvar index = 0; index < CASES; index++) begin : cases
    logic sleep, gain_sel, cmp, arm_crest, arm_trough;
    logic sign, half, cal, ready, disarm;
    logic [4:0] mag;
    logic [INPUTS-1:0] pins;
    int seed = index + 1;

    sar_cal dut (
        .clk(clk), .rst_n(rst_n), .sleep(sleep), .gain_sel(gain_sel), .cmp(cmp),
        .arm_crest(arm_crest), .arm_trough(arm_trough), .sign(sign), .mag(mag),
        .half(half), .cal(cal), .ready(ready), .disarm(disarm)
    );

    initial begin
      for (int pin = 0; pin < INPUTS; pin++) pins[pin] = level((index >> (2 * pin)) % 4);
      {sleep, gain_sel, cmp, arm_crest, arm_trough} = pins;
    end

    // a pin that is unknown while the supply rises reads as a level once the reset is released
    always @(resolve_now) begin
      for (int pin = 0; pin < INPUTS; pin++)
        if (pins[pin] !== 1'b0 && pins[pin] !== 1'b1) pins[pin] = $random(seed) & 1;
      {sleep, gain_sel, cmp, arm_crest, arm_trough} = pins;
    end

    always @(sample_now) begin
      logic [OUTPUTS-1:0] outputs;
      outputs = {sign, mag, half, cal, ready, disarm};
      for (int position = 0; position < OUTPUTS; position++) begin
        bits_checked++;
        if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1) begin
          unknown_outputs++;
          if (unknown_outputs <= REPORTED)
            $display("UNKNOWN at %0.3f us, inputs %b (sleep gain_sel cmp arm_crest arm_trough), outputs %b (sign mag half cal ready disarm)",
                     $realtime / 1000.0, pins, outputs);
        end
      end
    end
  end

  // rst_n and the clock are unknown until the supply brings them up; rst_n is low from 1 ns
  initial begin
    clk = 1'bx;
    rst_n = 1'bx;
    #1 rst_n = 1'b0;

    // settled before any clock edge
    #9;
    samples++;
    -> sample_now;

    #990 clk = 1'b0;
    repeat (RESET_CLOCKS) begin
      #(PERIOD_NS / 2) clk = 1'b1;
      #10;
      samples++;
      -> sample_now;
      #(PERIOD_NS / 2 - 10) clk = 1'b0;
    end

    -> resolve_now;
    #(PERIOD_NS / 4) rst_n = 1'b1;
    repeat (AFTER_CLOCKS) begin
      #(PERIOD_NS / 4) clk = 1'b1;
      #10;
      samples++;
      -> sample_now;
      #(PERIOD_NS / 2 - 10) clk = 1'b0;
      #(PERIOD_NS / 4);
    end

    #10;
    $display("reset cases: %0d, samples: %0d", CASES, samples);
    $display("reset_bits_checked = %0d", bits_checked);
    $display("reset_bits_expected = %0d", CASES * OUTPUTS * (1 + RESET_CLOCKS + AFTER_CLOCKS));
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("end of logic_reset");
    $finish;
  end

endmodule
