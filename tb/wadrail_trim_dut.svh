  // CONTROLLER AND ITS CLOCK
  // The including bench declares TCK_PERIOD and PIN_TRIM first.
  logic       TCK = 1'b0;
  logic       TRST_N;
  logic       TEST_EN = 1'b0;
  logic       CMP = 1'b0;
  logic [4:0] TRIM;
  logic       TEST, SDO, DONE;

  wadrail_trim dut (.*);

  logic clock_running = 1'b0;

  always begin
    #(TCK_PERIOD / 2) TCK = clock_running;
    #(TCK_PERIOD / 2) TCK = 1'b0;
  end
