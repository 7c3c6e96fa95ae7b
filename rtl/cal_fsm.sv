// cal_fsm -- specring wake-up and trim sequencer (architecture, "Wake-up sequence").
//
// OFF -> (SYNC 2) -> WAKE 16 -> SETTLE 4 -> SAR 16 -> HOLD 1 -> RELEASE 2 -> DONE: 41 cycles
// of the 32.768 kHz clk from the first edge after en rises to done.
//
// en and rst_n are asynchronous: either low clears the two synchroniser flops at once,
// and their output clears every other flop at once (OFF), so en falling returns to OFF
// at once. Release is synchronous: the run flag rises two edges after en (SYNC), and
// the state leaves OFF at the next edge. No flop but the first synchroniser flop ever
// samples an asynchronous input.
//
// SAR, per bit b = 7..0, two cycles: the first with code[b] set on trial (the DAC
// settles, clk_cmp = 0), the second with clk_cmp = 1 (the StrongARM evaluates at its
// rising edge and holds its answer). At the edge that ends it, code[b] is kept if
// cmp = 0 and cleared if cmp = 1 (cmp = 1: vout > vref, the readout's input current
// above I_T; a larger code sinks more of it), and the next trial bit is set.
// Every output is a flop, so clk_cmp, the resets and done never glitch.

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic       rst_pr,
    output logic       rst_ro,
    output logic       clk_cmp,
    output logic [7:0] code,
    output logic       done,
    output logic       err
);

  typedef enum logic [2:0] {
    OFF     = 3'd0,
    WAKE    = 3'd1,
    SETTLE  = 3'd2,
    SAR     = 3'd3,
    HOLD    = 3'd4,
    RELEASE = 3'd5,
    DONE    = 3'd6
  } state_t;

  localparam logic [3:0] WAKE_LAST    = 4'd15;  // 16 cycles
  localparam logic [3:0] SETTLE_LAST  = 4'd3;   // 4 cycles
  localparam logic [3:0] SAR_LAST     = 4'd15;  // 16 cycles: 8 bits x 2
  localparam logic [3:0] RELEASE_LAST = 4'd1;   // 2 cycles

  // --- synchroniser: asynchronous assert, synchronous release (SYNC, 2 cycles)
  logic       arst_n;
  logic [1:0] sync;
  logic       run_n;

  assign arst_n = rst_n & en;

  // The first flop samples arst_n itself: while arst_n is low the flop is held clear
  // anyway, so this equals a constant 1, and the netlist needs no tie cell (the kit's
  // tie cells hold a floating internal node that stalls ngspice's time step).
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) sync <= 2'b00;
    else         sync <= {sync[0], arst_n};
  end

  assign run_n = sync[1];

  // --- sequencer
  state_t     state;
  logic [3:0] cnt;
  logic [2:0] bit_idx;  // the bit under trial in SAR

  assign bit_idx = 3'd7 - cnt[3:1];

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state   <= OFF;
      cnt     <= 4'd0;
      code    <= 8'h80;
      rst_pr  <= 1'b1;
      rst_ro  <= 1'b1;
      clk_cmp <= 1'b0;
      done    <= 1'b0;
      err     <= 1'b0;
    end else begin
      case (state)
        OFF: begin
          // run_n is high whenever this branch runs (it clears these flops), so this is
          // unconditional; written so, the netlist needs no tie cell
          if (run_n) state <= WAKE;
          cnt <= 4'd0;
        end
        WAKE: begin
          if (cnt == WAKE_LAST) begin
            state  <= SETTLE;
            cnt    <= 4'd0;
            rst_pr <= 1'b0;
          end else cnt <= cnt + 4'd1;
        end
        SETTLE: begin
          if (cnt == SETTLE_LAST) begin
            state <= SAR;
            cnt   <= 4'd0;
            code  <= 8'h80;  // bit 7 on trial
          end else cnt <= cnt + 4'd1;
        end
        SAR: begin
          if (!cnt[0]) begin
            clk_cmp <= 1'b1;  // second cycle of the bit: evaluate
          end else begin
            clk_cmp <= 1'b0;
            code[bit_idx] <= ~cmp;  // keep if cmp = 0, clear if cmp = 1
            if (bit_idx != 3'd0) code[bit_idx-3'd1] <= 1'b1;  // next trial bit
          end
          if (cnt == SAR_LAST) begin
            state <= HOLD;
            cnt   <= 4'd0;
          end else cnt <= cnt + 4'd1;
        end
        HOLD: begin
          state  <= RELEASE;
          cnt    <= 4'd0;
          rst_ro <= 1'b0;
        end
        RELEASE: begin
          if (cnt == RELEASE_LAST) begin
            state <= DONE;
            cnt   <= 4'd0;
            done  <= 1'b1;
            err   <= (code == 8'h00) || (code == 8'hFF);
          end else cnt <= cnt + 4'd1;
        end
        DONE: ;
        default: state <= OFF;
      endcase
    end
  end

endmodule
