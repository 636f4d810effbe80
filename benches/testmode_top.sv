// Trim controller and a tester that reads the code from SDO and drives it on the trim pins.

// The controller has no timescale of its own and takes this one, so this file is compiled first.
`timescale 1ns/1ns

// The ports are one vector each way, because d_cosim with Icarus maps nodes to ports by
// position. The first node of each vector is its most significant bit.
module testmode_top (
  input  logic [1:0] probe,  // TRST_N, CMP
  output logic [7:0] drive   // TRIM[4:0], TEST, DONE, APPLIED
);

  localparam int HALF_PERIOD = 50;  // ns, TCK at 10 MHz
  localparam int START = 10000;     // ns from TRST_N rising to the first TCK edge

  logic       tck, trst_n, cmp;
  logic [4:0] trim;
  logic       test, done, sdo;
  logic       test_en;
  logic [4:0] pin_trim;
  logic [4:0] code;
  logic [2:0] count;         // bits read from SDO
  logic       applied;

  assign {trst_n, cmp} = probe;
  assign drive = {trim, test, done, applied};

  wadrail_trim controller (
    .TCK      (tck),
    .TRST_N   (trst_n),
    .TEST_EN  (test_en),
    .CMP      (cmp),
    .PIN_TRIM (pin_trim),
    .TRIM     (trim),
    .TEST     (test),
    .SDO      (sdo),
    .DONE     (done)
  );

  // TEST CLOCK
  // TCK runs here rather than in the deck, because every TCK edge there would force time
  // points on the whole monitor. TRST_N meets its VDD/2 threshold near 0 V at power-up and can
  // read high for a moment, so the clock starts only if TRST_N is still high START after rising.
  // Two cycles after the code is applied return the controller to idle, and the clock stops.
  initial tck = 1'b0;

  always @(posedge trst_n) begin
    #START;
    while (trst_n && !applied) begin
      #HALF_PERIOD tck = 1'b1;
      #HALF_PERIOD tck = 1'b0;
    end
    if (applied)
      repeat (2) begin
        #HALF_PERIOD tck = 1'b1;
        #HALF_PERIOD tck = 1'b0;
      end
  end

  // TESTER
  // SDO is read on the five edges after the one at which DONE rises, then TEST_EN drops and the
  // code goes to the pins, where the controller passes it straight to TRIM.
  always_ff @(posedge tck or negedge trst_n)
    if (!trst_n) begin
      test_en  <= 1'b0;
      pin_trim <= 5'b10000;
      code     <= '0;
      count    <= '0;
      applied  <= 1'b0;
    end else if (!applied) begin
      test_en <= 1'b1;
      if (test_en && done) begin
        code  <= {code[3:0], sdo};
        count <= count + 3'd1;
        if (count == 3'd4) begin
          test_en  <= 1'b0;
          pin_trim <= {code[3:0], sdo};
          applied  <= 1'b1;
        end
      end
    end

endmodule
