`timescale 1ns / 1ps

module wadrail_trim_reset_tb;

  localparam real TCK_PERIOD = 100.0;

  logic [4:0] PIN_TRIM = 5'b10110;

  `include "wadrail_trim_dut.svh"

  // CMP toggles out of step with TCK, so the search takes both decisions
  always #(37 * TCK_PERIOD + 13.0) CMP = ~CMP;

  // UNKNOWN OUTPUTS
  // Outputs are sampled four times a TCK period, between the clock edges.
  logic counting = 1'b0;
  int   unknowns = 0;
  int   before_reset = 0;
  int   samples = 0;

  initial begin
    #(TCK_PERIOD / 8);
    forever begin
      int found;
      found = $isunknown(TRIM) + $isunknown(TEST) + $isunknown(SDO) + $isunknown(DONE);
      if (counting) begin
        samples++;
        unknowns += found;
        if (found != 0 && unknowns <= 20)
          $display("UNKNOWN %0t: TRST_N %b TEST_EN %b TCK running %b, TRIM %b TEST %b SDO %b DONE %b",
                   $realtime, TRST_N, TEST_EN, clock_running, TRIM, TEST, SDO, DONE);
      end else begin
        before_reset += found;
      end
      #(TCK_PERIOD / 4);
    end
  end

  task automatic hold(input logic test_enable, input logic running, input int cycles);
    TEST_EN       = test_enable;
    clock_running = running;
    #(cycles * TCK_PERIOD);
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 1, " ns", 0);
    TEST_EN = 1'b1;
    #(3 * TCK_PERIOD);

    // reset asserted
    TRST_N   = 1'b0;
    #1 counting = 1'b1;
    hold(1'b1, 1'b0, 5);
    hold(1'b0, 1'b0, 5);
    hold(1'b0, 1'b1, 20);
    hold(1'b1, 1'b1, 20);
    hold(1'b1, 1'b0, 5);

    // released with TCK stopped
    TRST_N = 1'b1;
    hold(1'b1, 1'b0, 5);
    hold(1'b0, 1'b0, 5);
    hold(1'b0, 1'b1, 20);

    // a whole search, then TCK stopped in each mode
    hold(1'b1, 1'b1, 1300);
    hold(1'b1, 1'b0, 5);
    hold(1'b0, 1'b0, 5);
    hold(1'b1, 1'b0, 5);

    // reset in the middle of a search, released with TCK running
    hold(1'b0, 1'b1, 5);
    hold(1'b1, 1'b1, 300);
    TRST_N = 1'b0;
    hold(1'b1, 1'b1, 10);
    @(negedge TCK) TRST_N = 1'b1;
    hold(1'b1, 1'b1, 20);
    hold(1'b0, 1'b1, 20);

    $display("ctrlreset: %0d output samples, %0d unknown outputs before the first reset (not counted)",
             samples, before_reset);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
