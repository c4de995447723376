// ==============================================================================
// limiter_cal.sv  start-up offset and threshold calibration state machine
// ==============================================================================

`timescale 1ns/1ps

module limiter_cal #(
  // 140 us at 200 kHz, twice the bleed rail's 70 us settling at ss cold (the
  // slower of the rail and the DAC full scale)
  parameter int WAIT = 28
) (
  input  logic       clk,
  input  logic       en,
  input  logic       comp,
  input  logic       cd,
  input  logic [1:0] cd_step,
  output logic [6:0] trim,
  output logic [5:0] thr,
  output logic       cal,
  output logic       half,
  output logic       cdfast,
  output logic       strobe,
  output logic       ready
);

  // ----------------------------------------------------------------------------
  // Timing
  // ----------------------------------------------------------------------------

  // Four clocks from each later trial bit to its strobe (three in HOLD_OFF,
  // one in TRIAL) give the overdriven late stages 20 us against their 14 us
  // of recovery at ss cold. The threshold step overdrives them too, and gets
  // 15 us with the detector held in reset.
  localparam int HOLD     = 3;
  localparam int RECOVERY = 3;

  if (WAIT < 28) begin : g_wait_check
    $error("limiter_cal: WAIT must be at least 28 cycles");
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
  // Offset and threshold searches
  // ----------------------------------------------------------------------------

  typedef enum logic [2:0] {SETTLE, HOLD_OFF, TRIAL, DECIDE, RECOVER, RELEASE, INTEGRATE, DONE} state_t;

  localparam int COUNT_WIDTH = $clog2(WAIT);

  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;
  logic [2:0]             index;
  logic [1:0]             step;
  logic                   pulse;
  logic                   cut;

  // bit of the trim code that the threshold step flips
  function automatic logic [6:0] step_mask(input logic [1:0] select);
    return 7'b0000100 << select;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= SETTLE;
      count  <= '0;
      index  <= 3'd6;
      step   <= 2'd0;
      trim   <= 7'd64;
      thr    <= 6'd0;
      cal    <= 1'b1;
      half   <= 1'b1;
      cdfast <= 1'b0;
      pulse  <= 1'b0;
      ready  <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          count <= count + 1'b1;
          if (count == COUNT_WIDTH'(WAIT - 1)) state <= TRIAL;
        end

        HOLD_OFF: begin
          count <= count + 1'b1;
          if (count == COUNT_WIDTH'(HOLD - 1)) state <= TRIAL;
        end

        TRIAL: begin
          pulse <= 1'b1;
          state <= DECIDE;
        end

        // A high comp means the output still sits positive, so the trial bit
        // is dropped to lower the code.
        DECIDE: begin
          count <= '0;
          if (comp) trim[index] <= 1'b0;
          if (index == 3'd0) begin
            trim[2 + cd_step] <= ~trim[2 + cd_step];
            step   <= cd_step;
            half   <= 1'b0;
            cdfast <= 1'b1;
            thr    <= 6'b100000;
            index  <= 3'd5;
            state  <= RECOVER;
          end else begin
            pulse              <= 1'b0;
            trim[index - 3'd1] <= 1'b1;
            index              <= index - 3'd1;
            state              <= HOLD_OFF;
          end
        end

        // The strobe stays high through the recovery, which holds the
        // detector's node at its reset level.
        RECOVER: begin
          count <= count + 1'b1;
          if (count == COUNT_WIDTH'(RECOVERY - 1)) state <= RELEASE;
        end

        RELEASE: begin
          pulse <= 1'b0;
          state <= INTEGRATE;
        end

        // A high cd means the copy still exceeds the threshold, so the trial
        // bit is kept.
        INTEGRATE: begin
          if (!cd) thr[index] <= 1'b0;
          if (index == 3'd0) begin
            trim   <= trim ^ step_mask(step);
            cdfast <= 1'b0;
            cal    <= 1'b0;
            ready  <= 1'b1;
            state  <= DONE;
          end else begin
            pulse             <= 1'b1;
            thr[index - 3'd1] <= 1'b1;
            index             <= index - 3'd1;
            state             <= RELEASE;
          end
        end

        default: ;
      endcase
    end
  end

  // ----------------------------------------------------------------------------
  // Strobe
  // ----------------------------------------------------------------------------

  // In each threshold trial the falling edge ends the detector's reset half a
  // clock after the trial starts, which leaves it 7.5 us to integrate. pulse
  // and cut never change on the same edge, so the gate cannot glitch.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) cut <= 1'b0;
    else        cut <= (state == RELEASE);
  end

  assign strobe = pulse & ~cut;

endmodule
