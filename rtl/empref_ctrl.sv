// Offset calibration controller for the empref bandgap reference.
// At every power-up it nulls the OTA's offset by a successive-approximation search over the
// trim code (five 1 mV bits and a 0.5 mV half bit), with the OTA as the comparator, then closes
// the loop and holds the code.
// It also forwards the TC trim code from the chip's non-volatile memory to the analog part,
// once the loop has settled.
// Until rst_n and ok are both high, and whenever either falls, it sits in its reset state:
// loop closed at mid code, TC code lines low, ready low.
module empref_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ok,
  input  logic       cmp,
  input  logic [6:0] tc,
  output logic [4:0] trim,
  output logic       trimh,
  output logic       cal,
  output logic       hold,
  output logic       eq,
  output logic       ready,
  output logic [6:0] tcl
);

  // The loop settles from power-up in about 30 us, and V_REF under ihold in about 10 us;
  // a trial taken earlier sees V_REF's drift through Cc as offset.
  localparam int SETTLE_CYCLES  = 40;
  localparam int HOLD_CYCLES    = 4;
  localparam int OPEN_CYCLES    = 24;
  localparam int TRIAL_CYCLES   = 6;
  localparam int CLOSE_CYCLES   = 8;
  localparam int RELEASE_CYCLES = 32;

  typedef enum logic [2:0] {
    IDLE, SETTLE, HOLDING, OPENING, TRIAL, CLOSING, RELEASING, DONE
  } state_t;

  // ok falling clears everything at once, even with the clock stopped, so that a supply
  // cycle of the analog part is never missed; release is synchronised below.
  logic clear_n;
  assign clear_n = rst_n & ok;

  logic [1:0] start_sync;
  logic [1:0] cmp_sync;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      start_sync <= 2'b00;
      cmp_sync   <= 2'b00;
    end else begin
      start_sync <= {start_sync[0], 1'b1};
      cmp_sync   <= {cmp_sync[0], cmp};
    end
  end

  state_t     state, state_next;
  logic [5:0] count, count_next;
  logic [2:0] bit_index, bit_next;
  logic [5:0] code, code_next;
  logic [5:0] lines;

  // The code counts half steps, {trim, trimh}, with mid code at 32. The register holds the
  // lines, not the code, so that all-zero is the reset state (mid code, half bit off) even
  // where a simulator starts with cleared flops and sees no reset edge.
  assign code = lines ^ 6'b100000;

  // next state
  always_comb begin
    state_next = state;
    count_next = count - 6'd1;
    bit_next   = bit_index;
    code_next  = code;

    case (state)
      IDLE: begin
        count_next = count;
        if (start_sync[1]) begin
          state_next = SETTLE;
          count_next = 6'(SETTLE_CYCLES - 1);
        end
      end

      SETTLE: if (count == 0) begin
        state_next = HOLDING;
        count_next = 6'(HOLD_CYCLES - 1);
      end

      HOLDING: if (count == 0) begin
        state_next = OPENING;
        count_next = 6'(OPEN_CYCLES - 1);
      end

      OPENING: if (count == 0) begin
        state_next = TRIAL;
        count_next = 6'(TRIAL_CYCLES - 1);
        bit_next   = 3'd5;
        code_next  = 6'b100000;
      end

      TRIAL: if (count == 0) begin
        // cmp high: the trial code overshoots the null, so its bit is cleared
        if (cmp_sync[1])
          code_next[bit_index] = 1'b0;
        if (bit_index == 3'd0) begin
          state_next = CLOSING;
          count_next = 6'(CLOSE_CYCLES - 1);
        end else begin
          bit_next              = bit_index - 3'd1;
          code_next[bit_next]   = 1'b1;
          count_next            = 6'(TRIAL_CYCLES - 1);
        end
      end

      CLOSING: if (count == 0) begin
        state_next = RELEASING;
        count_next = 6'(RELEASE_CYCLES - 1);
      end

      RELEASING: if (count == 0) begin
        state_next = DONE;
        count_next = '0;
      end

      default: count_next = '0;
    endcase
  end

  // TC code forwarding: set at the end of settle, cleared with everything else
  logic tc_fwd;

  // state and registered outputs
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      state     <= IDLE;
      count     <= '0;
      bit_index <= '0;
      lines     <= '0;
      hold      <= 1'b0;
      cal       <= 1'b0;
      eq        <= 1'b0;
      ready     <= 1'b0;
      tc_fwd    <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      bit_index <= bit_next;
      lines     <= code_next ^ 6'b100000;
      hold      <= state_next == HOLDING || state_next == OPENING || state_next == TRIAL
                   || state_next == CLOSING;
      cal       <= state_next == OPENING || state_next == TRIAL;
      eq        <= state_next == TRIAL && count_next == 6'(TRIAL_CYCLES - 1);
      ready     <= state_next == DONE;
      if (state == SETTLE && state_next == HOLDING)
        tc_fwd  <= 1'b1;
    end
  end

  // The MSB line is active low, so all lines low is mid code.
  assign trim  = lines[5:1];
  assign trimh = lines[0];

  // TC code lines: tc[6] the sign, tc[5:0] the magnitude, all low code 0. They stay low in the
  // reset state and through settle, since a code applied while the reference loop comes up can
  // hold the core in its zero state; from the end of settle they follow tc through one gate,
  // so that the code can be stepped live after power-up, even with the clock stopped.
  assign tcl = tc & {7{tc_fwd}};

endmodule
