// Successive-approximation trim controller that finds the Wadrail trim code at a forced supply.
module wadrail_trim (
  input  logic       TCK,
  input  logic       TRST_N,
  input  logic       TEST_EN,
  input  logic       CMP,
  input  logic [4:0] PIN_TRIM,
  output logic [4:0] TRIM,
  output logic       TEST,
  output logic       SDO,
  output logic       DONE
);

  localparam int STEP_CYCLES = 256;  // 25.6 us at 10 MHz, for a comparator that resolves slowly near balance

  typedef enum logic [1:0] {IDLE, SEARCH, SHIFT, HOLD} state_t;

  state_t     state;
  logic [1:0] cmp_sync;
  logic       cmp_high;    // synchronised CMP
  logic [7:0] cycle;       // TCK cycles into the step
  logic [2:0] position;    // bit under trial, then bits left to shift
  logic [4:0] trial;       // code on the trim pins during the search
  logic [4:0] shifter;
  logic [4:0] kept;

  // CMP SYNCHRONISER
  always_ff @(posedge TCK or negedge TRST_N)
    if (!TRST_N) cmp_sync <= '0;
    else         cmp_sync <= {cmp_sync[0], CMP};

  assign cmp_high = cmp_sync[1];

  // A step keeps its bit when the supply is above the trip, and tries the next bit below it
  always_comb begin
    kept = trial;
    if (!cmp_high) kept[position] = 1'b0;
    if (position != 0) kept[position - 1] = 1'b1;
  end

  // SEARCH AND SHIFT
  always_ff @(posedge TCK or negedge TRST_N)
    if (!TRST_N) begin
      state    <= IDLE;
      cycle    <= '0;
      position <= '0;
      trial    <= '0;
      shifter  <= '0;
      SDO      <= 1'b0;
      DONE     <= 1'b0;
    end else if (!TEST_EN) begin
      // the search registers are loaded again on the way out of IDLE
      state <= IDLE;
      SDO   <= 1'b0;
      DONE  <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state    <= SEARCH;
          cycle    <= '0;
          position <= 3'd4;
          trial    <= 5'b10000;
        end

        SEARCH: begin
          cycle <= cycle + 8'd1;
          if (cycle == 8'(STEP_CYCLES - 1)) begin
            trial <= kept;
            if (position == 0) begin
              state    <= SHIFT;
              position <= 3'd3;
              SDO      <= kept[4];
              shifter  <= {kept[3:0], 1'b0};
              DONE     <= 1'b1;
            end else begin
              position <= position - 3'd1;
            end
          end
        end

        SHIFT: begin
          SDO     <= shifter[4];
          shifter <= {shifter[3:0], 1'b0};
          if (position == 0) state <= HOLD;
          else               position <= position - 3'd1;
        end

        HOLD: SDO <= 1'b0;

        default: state <= IDLE;
      endcase
    end

  // TRIM PINS
  // Outside test mode the pins pass straight through, because TCK need not run in normal use.
  assign TRIM = (TEST_EN && state != IDLE) ? trial : PIN_TRIM;
  assign TEST = TEST_EN && state == SEARCH;

endmodule
