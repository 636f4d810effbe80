`timescale 1ns / 1ps

module wadrail_trim_tb;

  localparam real TCK_PERIOD   = 100.0;  // 10 MHz
  localparam int  STEP_CYCLES  = 256;
  localparam int  SEARCH_EDGES = 5 * STEP_CYCLES;
  localparam int  DONE_EDGE    = SEARCH_EDGES + 1;
  localparam int  SAMPLE_EDGE  = STEP_CYCLES - 2;  // CMP reaches the decision through two flip-flops

  // The comparator resolves a residue of r LSB in RESOLVE_TIME / r, so 0.1 LSB takes 20 us. A residue
  // below SLOW_LSB is not resolved when it is sampled and CMP keeps its old level.
  localparam real RESOLVE_TIME = 2000.0;
  localparam real SLOW_LSB     = RESOLVE_TIME / (SAMPLE_EDGE * TCK_PERIOD);

  logic [4:0] PIN_TRIM = '0;

  `include "wadrail_trim_dut.svh"

  // COMPARATOR MODEL
  // Forced supply in LSB above the trip of code 0, so code c trips below the supply when c < supply_lsb
  real supply_lsb = 0.0;
  int  settle_count = 0;

  task automatic settle_comparator();
    real residue;
    int  this_settle;
    settle_count++;
    this_settle = settle_count;
    residue     = supply_lsb - real'(TRIM);
    if (residue != 0.0)
      fork
        begin
          #(RESOLVE_TIME / (residue > 0.0 ? residue : -residue));
          if (settle_count == this_settle) CMP = residue > 0.0;
        end
      join_none
  endtask

  always @(TRIM) settle_comparator();

  // CHECKS
  int failures = 0;
  int checks   = 0;
  int searches = 0;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= 20)
        $display("FAIL %0t, supply %0.3f LSB: %s (TRIM %b TEST %b SDO %b DONE %b)",
                 $realtime, supply_lsb, what, TRIM, TEST, SDO, DONE);
    end
  endtask

  task automatic check_idle(input string where);
    check(TRIM === PIN_TRIM, {where, ": TRIM does not follow PIN_TRIM"});
    check(TEST === 1'b0, {where, ": TEST is not low"});
  endtask

  task automatic tick();
    @(posedge TCK);
    #1;
  endtask

  // A code is right when the supply lies between its trip and the next one up. Across a boundary that
  // lies within SLOW_LSB of the supply, the code on either side is accepted.
  function automatic bit code_allowed(input int code, input real supply);
    bit above_low  = code == 0 || supply > real'(code) - SLOW_LSB;
    bit below_high = code == 31 || supply < real'(code + 1) + SLOW_LSB;
    return above_low && below_high;
  endfunction

  // ONE SEARCH
  task automatic search(input real supply, input logic [4:0] pins, input int idle_edges);
    logic [4:0] trial, decided, shifted;
    logic       sampled;

    @(negedge TCK);
    PIN_TRIM   = pins;
    supply_lsb = supply;
    settle_comparator();
    #1 check_idle("TEST_EN low");
    repeat (idle_edges) tick();
    check(DONE === 1'b0 && SDO === 1'b0, "DONE or SDO high with TEST_EN low");

    @(negedge TCK);
    TEST_EN = 1'b1;
    #1 check_idle("TEST_EN high before the first edge");
    searches++;

    trial   = 5'b10000;
    decided = '0;
    for (int edge_count = 1; edge_count <= SEARCH_EDGES; edge_count++) begin
      int bit_index = 4 - (edge_count - 1) / STEP_CYCLES;
      int in_step   = (edge_count - 1) % STEP_CYCLES;
      @(posedge TCK);
      if (in_step == SAMPLE_EDGE) sampled = CMP;
      #1;
      if (in_step == 0) trial = decided | (5'b1 << bit_index);
      check(TRIM === trial, $sformatf("TRIM is not trial %b at edge %0d", trial, edge_count));
      check(TEST === 1'b1, $sformatf("TEST is not high at edge %0d", edge_count));
      check(DONE === 1'b0 && SDO === 1'b0, $sformatf("DONE or SDO high at edge %0d", edge_count));
      if (in_step == STEP_CYCLES - 1) decided[bit_index] = sampled;
    end

    // shift out
    shifted = '0;
    for (int edge_count = DONE_EDGE; edge_count < DONE_EDGE + 12; edge_count++) begin
      tick();
      check(DONE === 1'b1, $sformatf("DONE is not high at edge %0d", edge_count));
      check(TEST === 1'b0, $sformatf("TEST is not low at edge %0d", edge_count));
      check(TRIM === decided, $sformatf("TRIM is not the decided code %b at edge %0d", decided, edge_count));
      if (edge_count < DONE_EDGE + 5) shifted = {shifted[3:0], SDO};
      else check(SDO === 1'b0, $sformatf("SDO is not low at edge %0d", edge_count));
    end
    check(shifted === TRIM, $sformatf("SDO gave %b", shifted));
    check(code_allowed(int'(TRIM), supply), "code is not allowed at this supply");

    // leave test mode
    @(negedge TCK);
    TEST_EN = 1'b0;
    #1 check_idle("TEST_EN just fallen");
    tick();
    check(DONE === 1'b0 && SDO === 1'b0, "DONE or SDO high after TEST_EN fell");
  endtask

  // SEQUENCE
  // Supplies inside each code's step in LSB, and beyond both ends of the range. Offsets of 0.085 and
  // 0.915 resolve well before the sample, 0.03, 0.97 and 0 never do. Residues of 0.0789 and 0.0786
  // resolve in the cycle before and the cycle after the first synchroniser stage samples CMP.
  real offsets[$] = '{0.5, 0.2, 0.8, 0.085, 0.915, 0.0789, 0.9211, 0.0786, 0.9214, 0.03, 0.97, 0.0};
  real beyond[$]  = '{-30.0, -2.5, -0.4, 32.0, 32.4, 34.5, 60.0};
  int  count      = 0;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // reset and pass-through with TCK stopped
    TRST_N = 1'b0;
    #(TCK_PERIOD);
    TRST_N = 1'b1;
    for (int code = 0; code < 32; code++) begin
      PIN_TRIM = 5'(code);
      #(TCK_PERIOD / 3) check_idle("pass-through, TCK stopped");
      check(DONE === 1'b0 && SDO === 1'b0, "DONE or SDO high after reset");
    end

    // pass-through with TCK running
    clock_running = 1'b1;
    for (int code = 31; code >= 0; code--) begin
      @(negedge TCK);
      PIN_TRIM = 5'(code);
      #(TCK_PERIOD / 4) check_idle("pass-through, TCK running");
    end

    // every code, at several places inside its step
    for (int code = 0; code < 32; code++)
      foreach (offsets[i]) begin
        search(real'(code) + offsets[i], 5'(count * 7 + 3), 1 + count % 3);
        count++;
      end

    // beyond both ends of the range
    foreach (beyond[i]) search(beyond[i], 5'(i * 9), 2);

    // a search cut short by TEST_EN, then a whole one
    @(negedge TCK);
    supply_lsb = 20.5;
    TEST_EN = 1'b1;
    repeat (2 * STEP_CYCLES + 40) tick();
    check(TEST === 1'b1 && TRIM === 5'b10100, "third step of the cut search");
    @(negedge TCK);
    TEST_EN = 1'b0;
    #1 check_idle("search cut short");
    search(9.5, 5'd27, 1);

    $display("ctrl: %0d searches, %0d checks", searches, checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // A hung search must not pass by default
  initial begin
    #((32 * offsets.size() + beyond.size() + 10) * (SEARCH_EDGES + 40) * TCK_PERIOD);
    $fatal(1, "ctrl: time limit reached after %0d searches", searches);
  end

endmodule
