`timescale 1ns/1ps
// trim_sar: power-up offset-trim search of cgm_buffer (10 MHz clock, 1.2 V logic).
//
// rst_n  chip power-on reset: asynchronous assert, release synchronised by rst_q; every flop
//        is cleared by it (design review R8). In reset: trim = 100000, tmode = tdec = done = 0.
// en     two-flop synchroniser en_q. en_s rising -> tmode = 1, 16 clocks of settling, then
//        bits 5..0, 16 clocks a bit: the trial bit is set with the lower bits 0; slot clocks
//        1-3 tdec = 0 (unity gain about VMID, the decision starts from balance, R1), clocks
//        4-16 tdec = 1 (open loop); cmp is sampled on clock 16: 1 keeps the bit (OUT still
//        above the reader's threshold, the code must rise further), 0 clears it.
//        After bit 0: tmode = tdec = 0, done = 1; the code holds until en falls or rst_n acts.
//        en_s low (during the search or after done): code 100000, tmode = tdec = done = 0.
// cmp    is sampled once a slot, 13 clocks into the open-loop decision, directly into the
//        code register (no synchroniser: the slot's timing is fixed by the architecture).
//
// Trim time, counted in rising clock edges after en rises (edge 1 is the first one to see en):
//   edge 1 en_q[0], edge 2 en_q[1], edge 3 tmode = 1 (state SETTLE),
//   edge 19 first trial 100000 (16 clocks of settling),
//   edges 35, 51, 67, 83, 99, 115 decide bits 5..0; done rises on edge 115.
//   From en rising to done rising: 114 < t/T <= 115 clock periods (<= 128 required).
// All outputs come straight from flops (glitch-free into the level shifters).

module trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cmp,
  output logic [5:0] trim,
  output logic       tmode,
  output logic       tdec,
  output logic       done
);

  localparam logic [5:0] CODE_MID = 6'b100000;

  typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, HOLD} state_t;

  // Reset synchroniser: asynchronous assert, release two clock edges after rst_n rises.
  logic [1:0] rst_q;
  wire        rst_s_n = rst_q[1];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_q <= 2'b00;
    else        rst_q <= {rst_q[0], 1'b1};

  state_t     state;
  logic [1:0] en_q;      // en synchroniser; en_q[1] is the synchronised en
  logic [3:0] cnt;       // clock within the settling time or the bit slot, 0..15
  logic [2:0] bitn;      // bit under trial, 5..0

  always_ff @(posedge clk or negedge rst_s_n) begin
    if (!rst_s_n) begin
      en_q  <= 2'b00;
      state <= IDLE;
      cnt   <= 4'd0;
      bitn  <= 3'd0;
      trim  <= CODE_MID;
      tmode <= 1'b0;
      tdec  <= 1'b0;
      done  <= 1'b0;
    end else begin
      en_q <= {en_q[0], en};
      if (!en_q[1]) begin                        // en low: normal follower
        state <= IDLE;
        cnt   <= 4'd0;
        bitn  <= 3'd0;
        trim  <= CODE_MID;
        tmode <= 1'b0;
        tdec  <= 1'b0;
        done  <= 1'b0;
      end else begin
        case (state)
          IDLE: begin                            // en_s has risen: trim configuration
            state <= SETTLE;
            tmode <= 1'b1;
            cnt   <= 4'd0;
          end
          SETTLE: begin                          // 16 clocks with TMODE = 1, TDEC = 0
            cnt <= cnt + 4'd1;
            if (cnt == 4'd15) begin
              state <= SEARCH;
              bitn  <= 3'd5;
              trim  <= CODE_MID;                 // first trial: bit 5 set, lower bits 0
            end
          end
          SEARCH: begin
            cnt <= cnt + 4'd1;
            if (cnt == 4'd2) tdec <= 1'b1;       // clocks 4-16 of the slot: open loop
            if (cnt == 4'd15) begin              // clock 16: decide
              trim[bitn] <= cmp;
              tdec       <= 1'b0;
              if (bitn == 3'd0) begin
                state <= HOLD;
                tmode <= 1'b0;
                done  <= 1'b1;
              end else begin
                bitn             <= bitn - 3'd1;
                trim[bitn - 3'd1] <= 1'b1;      // next trial bit
              end
            end
          end
          HOLD: ;                                // code held until en falls or rst_n
          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
