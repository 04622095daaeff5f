`timescale 1ns/1ps
// Reset test of trim_sar (design review R8: power-up leaves no flop in an unknown state).
//
// At power-up every input is unknown: clk, en and cmp start x and rst_n starts x, then the
// power-on reset asserts (rst_n = 0) while en and cmp stay x. A clock before release en and
// cmp turn to seeded random 0/1; rst_n releases. From one clock edge after the release on, every
// output bit (trim[5:0], tmode, tdec, done) is sampled just after each clock edge, for 6000
// clocks of random en levels (held 1..300 clocks, so trims complete and are cut short) and a
// random cmp; two more reset pulses, with en and cmp x while they last, come in the middle.
// Prints `unknown_outputs = N`: how many of the 9 output bits were ever x or z in the windows.

module tb_reset;

  localparam real         TCLK   = 100.0;
  localparam int          CLOCKS = 6000;
  localparam int unsigned SEED   = 32'd7130;

  logic       clk = 1'bx, rst_n = 1'bx, en = 1'bx, cmp = 1'bx;
  logic [5:0] trim;
  logic       tmode, tdec, done;

  trim_sar dut (.clk, .rst_n, .en, .cmp, .trim, .tmode, .tdec, .done);

  int unsigned seed   = SEED;
  bit          window = 0;        // sampling on: from one edge after each release
  bit [8:0]    seen_x = '0;       // output bits ever unknown inside a window
  int          en_hold = 0;

  wire [8:0] outs = {trim, tmode, tdec, done};
  int        dones = 0;           // completed trims inside the windows (coverage, printed)

  always @(posedge done) if (window) dones++;

  initial begin : clock
    #20 clk = 1'b0;
    forever #(TCLK / 2) clk = ~clk;
  end

  // Sample just after each rising edge, and at each falling edge.
  always @(posedge clk) begin
    #1;
    if (window) for (int b = 0; b < 9; b++) if ($isunknown(outs[b])) seen_x[b] = 1'b1;
  end
  always @(negedge clk)
    if (window) for (int b = 0; b < 9; b++) if ($isunknown(outs[b])) seen_x[b] = 1'b1;

  // Random inputs while driving is on: cmp each clock, en held for 1..300 clocks.
  bit drive = 0;
  always @(negedge clk) if (drive) begin
    cmp <= logic'($urandom(seed) % 2);
    if (en_hold == 0) begin
      en      <= logic'($urandom(seed) % 2);
      en_hold = 1 + $urandom(seed) % 300;
    end else en_hold--;
  end

  task automatic reset_pulse(input int low_clocks);
    #(3.0 + $urandom(seed) % 90);
    rst_n  = 1'b0;                           // reset asserts between edges
    window = 0;
    drive  = 0;
    en     = 1'bx;                           // inputs unknown while in reset
    cmp    = 1'bx;
    repeat (low_clocks) @(posedge clk);
    en_hold = 0;                             // en drawn anew at the next falling edge
    drive   = 1;                             // inputs random 0/1 a clock before release
    @(posedge clk);
    #(3.0 + $urandom(seed) % 90) rst_n = 1'b1;
    @(posedge clk);                          // release + 1 clock edge: sampling starts
    window = 1;
  endtask

  initial begin : main
    static string names[9] = '{"done", "tdec", "tmode", "trim[0]", "trim[1]", "trim[2]",
                               "trim[3]", "trim[4]", "trim[5]"};
    int n;
    n = 0;
    #30 rst_n = 1'b0;                        // power-on reset asserts (clk already running)
    repeat (4) @(posedge clk);
    drive = 1;
    @(posedge clk);
    #37 rst_n = 1'b1;
    @(posedge clk);
    window = 1;
    repeat (CLOCKS / 3) @(posedge clk);
    reset_pulse(3);
    repeat (CLOCKS / 3) @(posedge clk);
    reset_pulse(1);
    repeat (CLOCKS / 3) @(posedge clk);
    #2;
    for (int b = 0; b < 9; b++) if (seen_x[b]) begin
      $display("unknown after reset: %s", names[b]);
      n++;
    end
    $display("completed_trims = %0d", dones);
    $display("unknown_outputs = %0d", n);
    $finish(0);
  end

endmodule
