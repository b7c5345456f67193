// ----------------------------------------------------------------------------
// controller.sv  Zoom ADC sequencer and decimator
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module controller (
  input  logic        clk_ctl,
  input  logic        rst_n,
  input  logic        start,
  input  logic        bs,
  output logic [4:0]  kb,
  output logic        guard,
  output logic        pol,
  output logic        chop,
  output logic        coarse,
  output logic        rst1,
  output logic        rst2,
  output logic        bypass,
  output logic        done,
  output logic [4:0]  n,
  output logic [15:0] x
);

  // --------------------------------------------------------------------------
  // Constants
  // --------------------------------------------------------------------------
  localparam logic [5:0]  LAST_CYCLE = 6'd39;
  localparam logic [4:0]  FIRST_BIT  = 5'b10000;

  // n is held to 1..30 so that n - 1 and n + 1 stay inside the 31-unit array
  // and x cannot overflow.
  localparam logic [4:0]  CODE_MIN   = 5'd1;
  localparam logic [4:0]  CODE_MAX   = 5'd30;

  // round(2048 * sum / 820) is (sum * RECIPROCAL + HALF) >> 18, exact for
  // every sum from 0 to 1640.
  localparam logic [30:0] RECIPROCAL = 31'd654721;
  localparam logic [30:0] HALF       = 31'd131072;

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    SEARCH = 2'd1,
    STEP_A = 2'd2,
    STEP_B = 2'd3
  } state_t;

  state_t      state;
  logic        clear1;
  logic        clear2;
  logic        cleared;
  logic [5:0]  cycle;
  logic [4:0]  code;
  logic [4:0]  probe;
  logic [10:0] sum;

  // --------------------------------------------------------------------------
  // Next values
  // --------------------------------------------------------------------------
  logic [4:0]  kept;
  logic [4:0]  settled;
  logic        up;
  logic [10:0] weight;
  logic [12:0] fraction;
  logic [15:0] result;

  // SAR bit decision
  assign kept    = bs ? code : (code & ~probe);
  assign settled = (kept < CODE_MIN) ? CODE_MIN :
                   (kept > CODE_MAX) ? CODE_MAX : kept;

  // Step B has the input swapped, so the sense of bs is inverted there.
  assign up      = bs ^ pol;

  // weight of the next cycle, 40 - (cycle + 1)
  assign weight  = {5'd0, LAST_CYCLE - cycle};

  // Decimated result
  assign fraction = 13'(({20'd0, sum} * RECIPROCAL + HALF) >> 18);
  assign result   = {code - 5'd1, 11'd0} + {3'd0, fraction};

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      state  <= IDLE;
      cycle  <= '0;
      code   <= '0;
      probe  <= '0;
      sum    <= '0;
      kb     <= '0;
      guard  <= 1'b0;
      pol    <= 1'b0;
      chop   <= 1'b0;
      coarse <= 1'b1;
      clear1 <= 1'b1;
      clear2 <= 1'b1;
      bypass <= 1'b1;
      done   <= 1'b0;
      n      <= '0;
      x      <= '0;
    end else begin
      case (state)

        // idle, wait for start
        IDLE: begin
          if (start) begin
            state <= SEARCH;
            code  <= FIRST_BIT;
            probe <= FIRST_BIT;
            kb    <= FIRST_BIT;
            guard <= 1'b1;
            clear1 <= 1'b0;
            done  <= 1'b0;
          end
        end

        // coarse SAR, one bit per cycle
        SEARCH: begin
          if (probe[0]) begin
            state  <= STEP_A;
            cycle  <= '0;
            code   <= settled;
            sum    <= '0;
            kb     <= settled - 5'd1;
            guard  <= 1'b0;
            coarse <= 1'b0;
            bypass <= 1'b0;
            clear1 <= 1'b1;
            clear2 <= 1'b1;
          end else begin
            code   <= kept | (probe >> 1);
            probe  <= probe >> 1;
            kb     <= kept | (probe >> 1);
          end
        end

        // fine steps, k = n - 1 or n + 1 each cycle
        STEP_A, STEP_B: begin
          if (cycle != LAST_CYCLE) begin
            cycle <= cycle + 6'd1;
            kb    <= up ? code + 5'd1 : code - 5'd1;
            chop  <= ~chop;
            clear1 <= 1'b0;
            clear2 <= 1'b0;
            if (up)
              sum <= sum + weight;

            // Step A's last cycle feeds only the decision that is dropped,
            // so pol swaps the lines there. ve1 then has a whole cycle to
            // recover from the kick before step B's first sample.
            if (state == STEP_A && cycle == LAST_CYCLE - 6'd1)
              pol <= 1'b1;

          // The decision after the last cycle of a step drove no integration
          // and is dropped here.
          end else if (state == STEP_A) begin
            state <= STEP_B;
            cycle <= '0;
            kb    <= code - 5'd1;
            chop  <= 1'b0;
            clear1 <= 1'b1;
            clear2 <= 1'b1;
          end else begin
            state  <= IDLE;
            kb     <= '0;
            pol    <= 1'b0;
            chop   <= 1'b0;
            coarse <= 1'b1;
            bypass <= 1'b1;
            clear1 <= 1'b1;
            clear2 <= 1'b1;
            done   <= 1'b1;
            n      <= code;
            x      <= result;
          end
        end

      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Integrator clears
  // --------------------------------------------------------------------------
  // In a fine step the clears end on the falling clk_ctl edge, at the end of
  // ph1, not on the next rising edge. The analog clear is gated by late,
  // which rises with clk_ctl, so a clear still high at that edge would wipe
  // the first cycle's charge before the controller could drop it.
  always_ff @(negedge clk_ctl or negedge rst_n) begin
    if (!rst_n)
      cleared <= 1'b0;
    else
      cleared <= clear1 && (state == STEP_A || state == STEP_B);
  end

  assign rst1 = clear1 && !cleared;
  assign rst2 = clear2 && !cleared;

endmodule
