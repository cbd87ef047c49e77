// Pulse state machine of the Nonelle stimulator channel.

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fire,
    input  logic [7:0] amplitude,
    input  logic [8:0] duration,
    input  logic [8:0] gap,
    input  logic       test_enable,
    input  logic       test_polarity,
    input  logic [5:0] trim,
    output logic       busy,
    output logic       dac_enable,
    output logic       recovery_enable,
    output logic [7:0] code,
    output logic       copy,
    output logic       track,
    output logic       sink_reset,
    output logic       source_enable,
    output logic       cathodic,
    output logic       anodic,
    output logic       cathodic_bus,
    output logic       anodic_bus,
    output logic       park,
    output logic [4:0] trim_bits
);

  // STATES
  typedef enum logic [2:0] {
    IDLE     = 3'd0,
    WAKE     = 3'd1,
    COPY     = 3'd2,
    HOLD     = 3'd3,
    CATHODIC = 3'd4,
    GAP      = 3'd5,
    ANODIC   = 3'd6
  } state_t;

  localparam logic [8:0] WAKE_CYCLES = 9'd8;
  localparam logic [8:0] COPY_CYCLES = 9'd4;
  localparam logic [8:0] HOLD_CYCLES = 9'd2;

  state_t     state;
  state_t     state_next;
  logic [8:0] remaining;                  // cycles left in the state, less one
  logic [8:0] remaining_next;
  logic       fire_last;
  logic [8:0] duration_held;
  logic [8:0] gap_held;
  logic       test_held;
  logic       polarity_held;
  logic [5:0] trim_held;
  logic [5:0] trim_next;
  logic       trim_source;
  logic       trim_sink;
  logic       accept;

  assign accept = (state == IDLE) && fire && !fire_last && (duration != 9'd0);

  // The trim for WAKE is decoded at the accepting edge, before trim_held has taken the new value.
  assign trim_next = accept ? trim : trim_held;

  // NEXT STATE
  always_comb begin
    state_next     = state;
    remaining_next = remaining - 9'd1;

    case (state)
      // A conditional operator rather than an if, so an unknown accept stays unknown in simulation.
      IDLE: begin
        state_next     = state_t'(accept ? WAKE : IDLE);
        remaining_next = accept ? WAKE_CYCLES - 9'd1 : 9'd0;
      end

      WAKE:
        if (remaining == 9'd0) begin
          state_next     = COPY;
          remaining_next = COPY_CYCLES - 9'd1;
        end

      COPY:
        if (remaining == 9'd0) begin
          state_next     = HOLD;
          remaining_next = HOLD_CYCLES - 9'd1;
        end

      HOLD:
        if (remaining == 9'd0) begin
          state_next     = CATHODIC;
          remaining_next = duration_held - 9'd1;
        end

      CATHODIC:
        if (remaining == 9'd0) begin
          state_next     = GAP;
          remaining_next = gap_held - 9'd1;
        end

      GAP:
        if (remaining == 9'd0) begin
          state_next     = ANODIC;
          remaining_next = duration_held - 9'd1;
        end

      ANODIC:
        if (remaining == 9'd0) begin
          state_next     = IDLE;
          remaining_next = 9'd0;
        end

      // Name the unused code rather than use a default, so an unknown state stays unknown in
      // simulation and the reset test sees it.
      3'd7: begin
        state_next     = IDLE;
        remaining_next = 9'd0;
      end
    endcase
  end

  // STATE REGISTERS
  // fire_last comes out of reset high. A fire held high through reset then starts no pulse, and the
  // first edge after release changes no other register, so rst_n needs no synchronizer.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      remaining <= 9'd0;
      fire_last <= 1'b1;
    end else begin
      state     <= state_next;
      remaining <= remaining_next;
      fire_last <= fire;
    end

  // PULSE REGISTERS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code          <= 8'd0;
      duration_held <= 9'd0;
      gap_held      <= 9'd0;
      test_held     <= 1'b0;
      polarity_held <= 1'b0;
      trim_held     <= 6'd0;
    end else if (accept) begin
      code          <= amplitude;
      duration_held <= duration;
      // Gap 0 is held as 1, because park must hold the sink and source nodes at VMID for at least
      // one cycle before the anodic edge.
      gap_held      <= {gap[8:1], gap[0] | (gap[8:1] == 8'd0)};
      test_held     <= test_enable;
      polarity_held <= test_polarity;
      trim_held     <= trim;
    end

  // TRIM WINDOWS
  // trim[5] = 1 raises the source from CATHODIC to the end of ANODIC, trim[5] = 0 raises the sink
  // that the copier holds, from WAKE to the end of HOLD.
  assign trim_source = (state_next == CATHODIC) || (state_next == GAP) || (state_next == ANODIC);
  assign trim_sink   = (state_next == WAKE) || (state_next == COPY) || (state_next == HOLD);

  // OUTPUT REGISTERS
  // Every output is decoded from the next state and registered, so the analog top sees no decode glitch.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy            <= 1'b0;
      dac_enable      <= 1'b0;
      recovery_enable <= 1'b1;
      copy            <= 1'b0;
      track           <= 1'b0;
      sink_reset      <= 1'b1;
      source_enable   <= 1'b0;
      cathodic        <= 1'b0;
      anodic          <= 1'b0;
      cathodic_bus    <= 1'b0;
      anodic_bus      <= 1'b0;
      park            <= 1'b0;
      trim_bits       <= 5'd0;
    end else begin
      busy            <= state_next != IDLE;
      dac_enable      <= state_next != IDLE;
      recovery_enable <= state_next == IDLE;
      // The copy already runs in WAKE, so the master output leaves the rail while the divider wakes
      // and its kick on the master gate has twelve cycles to settle before the gate is held.
      copy            <= (state_next == WAKE) || (state_next == COPY) || (state_next == HOLD)
                         || (state_next == GAP);
      track           <= (state_next == WAKE) || (state_next == COPY);
      sink_reset      <= (state_next == IDLE) || (state_next == ANODIC);
      source_enable   <= (state_next == WAKE) || (state_next == COPY) || (state_next == HOLD)
                         || (state_next == GAP) || (state_next == ANODIC);
      // A code-0 pulse runs its whole timing with the electrode and bus switches open, because the
      // copier gate held with no master current would still sink about 0.14 uA. The decode for a
      // nonzero code comes last, where doc/make_datasheet.py reads it.
      if (code == 8'd0) begin
        cathodic      <= 1'b0;
        anodic        <= 1'b0;
        cathodic_bus  <= 1'b0;
        anodic_bus    <= 1'b0;
      end else begin
        cathodic      <= (state_next == CATHODIC) && !test_held;
        anodic        <= (state_next == ANODIC) && !test_held;
        cathodic_bus  <= (state_next == CATHODIC) && test_held && !polarity_held;
        anodic_bus    <= (state_next == ANODIC) && test_held && polarity_held;
      end
      // park waits for the second HOLD cycle, because a park that closed while the track switch
      // was still opening would pull the held gate up with the sink node.
      park            <= ((state_next == HOLD) && (remaining_next == 9'd0)) || (state_next == GAP);
      trim_bits       <= (trim_next[5] ? trim_source : trim_sink) ? trim_next[4:0] : 5'd0;
    end

endmodule
