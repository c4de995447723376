// ==============================================================================
// limiter_cal.sv  start-up offset calibration state machine
// ==============================================================================

`timescale 1ns/1ps

module limiter_cal #(
  // 150 us at 100 kHz, twice the bleed rail's settling at ss cold (the slower
  // of the rail and the DAC full scale), rounded up
  parameter int WAIT = 15
) (
  input  logic       clk,
  input  logic       en,
  input  logic       comp,
  output logic [6:0] trim,
  output logic       cal,
  output logic       strobe,
  output logic       ready
);

  // ----------------------------------------------------------------------------
  // Parameter check
  // ----------------------------------------------------------------------------

  if (WAIT < 15) begin : g_wait_check
    $error("limiter_cal: WAIT must be at least 15 cycles");
  end

  // ----------------------------------------------------------------------------
  // Reset synchroniser
  // ----------------------------------------------------------------------------

  // en low clears the pair at once, but its release reaches the state only
  // through two clk edges, so no flip-flop leaves reset inside its recovery window.
  logic [1:0] sync;
  logic       rst_n;

  always_ff @(posedge clk or negedge en) begin
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};
  end

  assign rst_n = sync[1];

  // ----------------------------------------------------------------------------
  // Successive approximation
  // ----------------------------------------------------------------------------

  typedef enum logic [2:0] {SETTLE, HOLD, TRIAL, DECIDE, DONE} state_t;

  localparam int COUNT_WIDTH = $clog2(WAIT);

  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;
  logic [2:0]             index;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= SETTLE;
      count  <= '0;
      index  <= 3'd6;
      trim   <= 7'd64;
      cal    <= 1'b1;
      strobe <= 1'b0;
      ready  <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          count <= count + 1'b1;
          if (count == COUNT_WIDTH'(WAIT - 1)) state <= TRIAL;
        end

        // One more clock before each strobe after the first, because the
        // overdriven late stages take just over 10 us to recover at ss cold.
        HOLD: state <= TRIAL;

        TRIAL: begin
          strobe <= 1'b1;
          state  <= DECIDE;
        end

        // A high comp means the output still sits positive, so the trial bit
        // is dropped to lower the code.
        DECIDE: begin
          strobe <= 1'b0;
          if (comp) trim[index] <= 1'b0;
          if (index == 3'd0) begin
            cal   <= 1'b0;
            ready <= 1'b1;
            state <= DONE;
          end else begin
            trim[index - 3'd1] <= 1'b1;
            index              <= index - 3'd1;
            state              <= HOLD;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
