// Wake-up sequencer and gain stepper of the SULAG automatic gain control.
`timescale 1ns / 1ps

module sulag_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       above_high,
    input  logic       below_low,
    output logic       bias_en,
    output logic       mute,
    output logic [2:0] fg_reset,    // bit 0 is stage 1, 1 closes the reset switch
    output logic       s1_g0,
    output logic       s1_g20,
    output logic       s2_g0,
    output logic       s2_g10,
    output logic       s2_g20,
    output logic       s3_g0,
    output logic       s3_g10,
    output logic       s3_g20,
    output logic       discharge,
    output logic       ready,
    output logic [2:0] gain_code
);

  // TIMING IN CLOCK CYCLES
  localparam logic [3:0] BIAS_CYCLES    = 4'd10;
  localparam logic [3:0] RELEASE_CYCLES = 4'd1;
  localparam logic [3:0] SHORT_HOLD     = 4'd1;
  localparam logic [3:0] LONG_HOLD      = 4'd4;
  localparam logic [3:0] BLIND_CYCLES   = 4'd3;
  localparam logic [3:0] PERSISTENCE    = 4'd15;   // one less than the 16 samples needed
  localparam logic [1:0] QUIET_CYCLES   = 2'd3;    // one less than the 4 samples needed

  localparam logic [2:0] TOP_CODE = 3'd6;

  typedef enum logic [3:0] {
    OFF,
    BIAS,
    RELEASE,
    UNMUTE,
    BREAK,
    SETTLE,
    WAIT,
    TRACK
  } state_t;

  // CODE MAP
  // Branches are one-hot as {g20, g10, g0} (stage 1 {g20, g0}), so a lower
  // value is a lower gain.
  function automatic logic [7:0] code_branches(input logic [2:0] code);
    case (code)
      3'd0:    code_branches = {2'b01, 3'b001, 3'b001};
      3'd1:    code_branches = {2'b01, 3'b001, 3'b010};
      3'd2:    code_branches = {2'b01, 3'b001, 3'b100};
      3'd3:    code_branches = {2'b01, 3'b010, 3'b100};
      3'd4:    code_branches = {2'b01, 3'b100, 3'b100};
      3'd5:    code_branches = {2'b10, 3'b010, 3'b100};
      default: code_branches = {2'b10, 3'b100, 3'b100};
    endcase
  endfunction

  // ENABLE RELEASE
  // en low clears the controller at once. Its release passes two flops so
  // that the registers leave reset on a clock edge.
  logic       power_rst_n;
  logic [1:0] enable_sync;
  logic       run_rst_n;

  assign power_rst_n = rst_n & en;

  always_ff @(posedge clk or negedge power_rst_n)
    if (!power_rst_n) enable_sync <= 2'b00;
    else              enable_sync <= {enable_sync[0], 1'b1};

  assign run_rst_n = enable_sync[1];

  // REGISTERS
  state_t     state;
  logic [3:0] timer;
  logic [3:0] low_count;
  logic [1:0] quiet_count;
  logic [2:0] code;
  logic [2:0] target;
  logic       long_hold;
  logic [1:0] stage1;
  logic [2:0] stage2;
  logic [2:0] stage3;
  logic       bias_on;
  logic       muted;
  logic [2:0] resets;
  logic       emptying;
  logic       settled;

  // COMPARATOR SYNCHRONISERS
  // They are held clear while the detector is emptied, so that no level
  // sampled before or during a discharge is read after it.
  logic [1:0] high_sync;
  logic [1:0] low_sync;
  logic       too_high;
  logic       too_low;
  logic       both_before;    // the previous sample had both asserted

  always_ff @(posedge clk or negedge run_rst_n)
    if (!run_rst_n) begin
      high_sync   <= 2'b00;
      low_sync    <= 2'b00;
      both_before <= 1'b0;
    end else if (emptying) begin
      high_sync   <= 2'b00;
      low_sync    <= 2'b00;
      both_before <= 1'b0;
    end else begin
      high_sync   <= {high_sync[0], above_high};
      low_sync    <= {low_sync[0], below_low};
      both_before <= too_high && too_low;
    end

  assign too_high = high_sync[1];
  assign too_low  = low_sync[1];

  // STEP DECISION
  logic       watching;
  logic       quiet;
  logic       step_down;
  logic       step_up;
  logic [2:0] aim;

  assign watching  = (state == TRACK) || (state == WAIT && timer == 4'd0);
  assign quiet     = !too_high && !too_low;
  // A single sample with both asserted is ignored, because a slow above_high
  // can overlap the below_low of the emptied detector after a discharge.
  assign step_down = watching && too_high && (!too_low || both_before) && code != 3'd0;
  assign step_up   = watching && !too_high && too_low && low_count == PERSISTENCE
                     && code != TOP_CODE;

  always_comb
    if (state == UNMUTE)  aim = TOP_CODE;
    else if (step_down)   aim = code - 3'd1;
    else if (step_up)     aim = code + 3'd1;
    else                  aim = target;

  // MAKE BEFORE BREAK
  // A made array has both branches on and the lower gain. Where one stage
  // lowers and another raises (codes 4 and 5), the raising stage is made
  // first, and on the next edge it breaks as the lowering stage makes, so
  // the gain passes from one end to the other, past neither by more than a
  // made array's loss.
  logic [1:0] aim1;
  logic [2:0] aim2;
  logic [2:0] aim3;
  logic [2:0] lowering;
  logic [2:0] raising;
  logic [2:0] chosen;
  logic [1:0] made1;
  logic [2:0] made2;
  logic [2:0] made3;
  logic [1:0] broken1;
  logic [2:0] broken2;
  logic [2:0] broken3;
  logic       unmade;

  assign {aim1, aim2, aim3} = code_branches(aim);

  assign lowering = {aim3 < stage3, aim2 < stage2, aim1 < stage1};
  assign raising  = {aim3 > stage3, aim2 > stage2, aim1 > stage1};
  assign chosen   = (raising != 3'b000) ? raising : lowering;

  assign made1 = chosen[0] ? (stage1 | aim1) : stage1;
  assign made2 = chosen[1] ? (stage2 | aim2) : stage2;
  assign made3 = chosen[2] ? (stage3 | aim3) : stage3;

  // A made array breaks, one not made yet makes
  assign broken1 = (stage1 & aim1) != 2'b00 ? aim1 : (stage1 | aim1);
  assign broken2 = (stage2 & aim2) != 3'b000 ? aim2 : (stage2 | aim2);
  assign broken3 = (stage3 & aim3) != 3'b000 ? aim3 : (stage3 | aim3);

  assign unmade = (stage1 & aim1) == 2'b00 || (stage2 & aim2) == 3'b000
                  || (stage3 & aim3) == 3'b000;

  // SEQUENCER
  always_ff @(posedge clk or negedge run_rst_n)
    if (!run_rst_n) begin
      state       <= OFF;
      timer       <= 4'd0;
      low_count   <= 4'd0;
      quiet_count <= 2'd0;
      code        <= 3'd0;
      target      <= 3'd0;
      long_hold   <= 1'b0;
      stage1      <= 2'b01;
      stage2      <= 3'b001;
      stage3      <= 3'b001;
      bias_on     <= 1'b0;
      muted       <= 1'b1;
      resets      <= 3'b111;
      emptying    <= 1'b1;
      settled     <= 1'b0;
    end else begin
      case (state)
        OFF: begin
          state   <= BIAS;
          bias_on <= 1'b1;
          timer   <= BIAS_CYCLES - 4'd1;
        end

        BIAS:
          if (timer != 4'd0) timer <= timer - 4'd1;
          else begin
            state  <= RELEASE;
            resets <= 3'b110;
            timer  <= RELEASE_CYCLES - 4'd1;
          end

        RELEASE:
          if (timer != 4'd0) timer <= timer - 4'd1;
          else if (resets != 3'b000) begin
            resets <= {resets[1:0], 1'b0};
            timer  <= RELEASE_CYCLES - 4'd1;
          end else begin
            state <= UNMUTE;
            muted <= 1'b0;
          end

        // The acquire step keeps the discharge asserted from off. It moves
        // stage 1 from 0 to 20 dB, so its offset step gets the long hold.
        UNMUTE: begin
          state     <= BREAK;
          target    <= TOP_CODE;
          long_hold <= aim1 != stage1;
          stage1    <= made1;
          stage2    <= made2;
          stage3    <= made3;
        end

        BREAK: begin
          stage1 <= broken1;
          stage2 <= broken2;
          stage3 <= broken3;
          if (!unmade) begin
            state    <= SETTLE;
            code     <= target;
            emptying <= 1'b1;
            timer    <= (long_hold ? LONG_HOLD : SHORT_HOLD) - 4'd1;
          end
        end

        SETTLE:
          if (timer != 4'd0) timer <= timer - 4'd1;
          else begin
            state    <= WAIT;
            emptying <= 1'b0;
            timer    <= BLIND_CYCLES - 4'd1;
          end

        WAIT, TRACK:
          if (!watching) timer <= timer - 4'd1;
          else if (step_down || step_up) begin
            // A step down empties a detector held at a higher crest. Its tap
            // falls further than the divider holds it, and after a 1-cycle
            // hold the chargers lift det up to 30 % over the new crest; the
            // long hold lets the tap recover first.
            state       <= BREAK;
            target      <= aim;
            long_hold   <= step_down || aim1 != stage1;
            low_count   <= 4'd0;
            quiet_count <= 2'd0;
            stage1      <= made1;
            stage2      <= made2;
            stage3      <= made3;
          end else begin
            state <= TRACK;

            if (too_low && !too_high && low_count != PERSISTENCE)
              low_count <= low_count + 4'd1;
            else if (!too_low || too_high)
              low_count <= 4'd0;

            if (!quiet) quiet_count <= 2'd0;
            else if (quiet_count != QUIET_CYCLES) quiet_count <= quiet_count + 2'd1;
            else settled <= 1'b1;
          end

        default: state <= OFF;
      endcase

      if (emptying) low_count <= 4'd0;
    end

  // OUTPUTS
  // en low also forces the power-down levels through gates, which need
  // neither the clock nor the register clear.
  assign bias_en   = en & bias_on;
  assign mute      = ~en | muted;
  assign fg_reset  = {3{~en}} | resets;
  assign discharge = ~en | emptying;
  assign ready     = en & settled;

  assign s1_g0  = ~en | stage1[0];
  assign s1_g20 =  en & stage1[1];
  assign s2_g0  = ~en | stage2[0];
  assign s2_g10 =  en & stage2[1];
  assign s2_g20 =  en & stage2[2];
  assign s3_g0  = ~en | stage3[0];
  assign s3_g10 =  en & stage3[1];
  assign s3_g20 =  en & stage3[2];

  assign gain_code = {3{en}} & code;

endmodule
