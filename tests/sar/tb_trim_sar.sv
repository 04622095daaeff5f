`timescale 1ns/1ps
// Self-checking bench of trim_sar around a decision model of the buffer in trim mode
//
// Model: an injected offset vos (LSB). A decision compares vos with the trial code, the extra
// DAC unit on in TMODE counting as -1/2 LSB of code (design review R3):
//   margin = vos - (code - 32 - 1/2),   decision = (margin > 0)
// so that the keep/clear search ends at the nearest code, residual vos - (code - 32) in
// (-1/2, +1/2]. The decision reaches cmp late, and cmp shows the last rail (the previous
// decision) until then:
//   t_d = T_START + K_RAMP / |margin|   after TDEC rises, if TDEC stays high and the code holds
// In open loop OUT leaves VMID at a rate proportional to the margin, so the time to reach the
// reader's trip point goes as 1/|margin|. The decide bench at tt (residual set in unity gain,
// then 1.3 us open loop) put the crossing 351, 192, 70 and 35 ns after TDEC rose for 1/4, 1/2,
// 2 and 8 LSB, which 28 ns + 81 ns LSB / |margin| fits within 3 ns. K_RAMP is 60 ns LSB, so
// that the smallest margin of the sweep (0.05 LSB) lands at 1.228 us, in the last clock of the
// 1.3 us open loop; with the fitted 81 ns LSB it would land after the sample.
// A SAR that samples cmp before clock 16 then reads the stale rail for small margins and ends
// more than 1/2 LSB off. A margin under 1e-9 LSB never lands (either code is then right).
// The real reader goes back to its own side of VMID in the unity-gain clocks (decide bench at
// tt: CMP fell 70 ns after TDEC fell, after the high rail). The model holds the last rail
// instead, a stale level that is wrong whenever two decisions in a row differ.
//
// Checks, each counted once per case when it fails:
//   timeline  edge by edge after en rises: tmode 0 until edge 3, 16 settling clocks,
//             per slot tdec 0 on clocks 1-3 and 1 on clocks 4-16, trial bit set with the
//             lower bits 0, code changing only at slot boundaries, done on edge 115
//   done      done rises within 128 clock edges of en
//   residual  |vos - (code - 32)| <= 1/2 LSB, or the code saturated at 0 or 63 beyond the range
//   follower  after en falls (or rst_n acts): code 100000, tmode = tdec = done = 0
// Cases: vos from -31 to +31 LSB in 0.05 LSB steps (1241), saturation beyond the range, en
// dropped at several points of the search, rst_n asserted mid-search (with en low and with en
// held high at release), en raised again after done.
// Writes the sweep's vos, code and residual to the file given by +table=PATH. Prints
// residual_max_lsb, late_decisions (decisions landing after 1/2 of the open loop),
// code_at_* (codes at chosen offsets), `cases = M` and, last, `failures = N`.

module tb_trim_sar;

  localparam real         TCLK     = 100.0;     // 10 MHz
  localparam int          DONE_EDGE = 115;      // edge of done after en rises (see trim_sar.sv)
  localparam int          MAX_EDGES = 128;      // specification: done within 128 clocks
  localparam int unsigned SEED      = 32'd20250113;

  logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0, cmp = 1'b0;
  logic [5:0] trim;
  logic       tmode, tdec, done;

  trim_sar dut (.clk, .rst_n, .en, .cmp, .trim, .tmode, .tdec, .done);

  always #(TCLK / 2) clk = ~clk;

  int unsigned seed = SEED;
  real         vos  = 0.0;
  int          failures = 0, cases = 0, shown = 0;

  // saturation offsets (LSB) and en-drop / reset points (edges after en)
  real         sat_v[6] = '{31.7, 33.0, 100.0, -32.7, -34.0, -100.0};
  int          drop_at[6] = '{1, 10, 20, 40, 77, 113};

  // ---- decision model of the buffer in trim mode ----------------------------------------
  localparam real T_START  = 28.0;       // ns, from TDEC rising to OUT leaving VMID
  localparam real K_RAMP   = 60.0;       // ns LSB, ramp to the reader's trip point
  localparam real T_OPEN   = 1300.0;     // ns, open loop of a slot (clocks 4-16)
  localparam real M_NONE   = 1e-9;       // LSB, a margin that never lands

  function automatic real margin(real v, logic [5:0] code);
    return v - (real'(code) - 32.0 - 0.5);
  endfunction

  function automatic real decision_delay(real m);
    return T_START + K_RAMP / (m < 0.0 ? -m : m);
  endfunction

  int late = 0;                          // decisions landing after T_OPEN / 2

  // cmp holds the last rail until the slot's decision lands; a falling TDEC or a new code
  // first cancels it.
  initial begin : reader
    real        m, t_d;
    logic [5:0] code;
    forever begin
      @(posedge tdec);
      code = trim;
      m    = margin(vos, code);
      if ((m < 0.0 ? -m : m) < M_NONE) continue;
      t_d = decision_delay(m);
      fork
        #(t_d);
        @(negedge tdec);
        @(trim);
      join_any
      disable fork;
      if (tdec === 1'b1 && trim === code) begin
        cmp = (m > 0.0);
        if (t_d > T_OPEN / 2) late++;
      end
    end
  end

  // ---- reporting ----------------------------------------------------------------------------
  task automatic fail(input string what);
    failures++;
    if (shown < 40) begin
      $display("FAIL t=%0t ns vos=%0.2f: %s", $time, vos, what);
      shown++;
    end
  endtask

  function automatic bit is_follower();
    return trim === 6'b100000 && tmode === 1'b0 && tdec === 1'b0 && done === 1'b0;
  endfunction

  // Expected outputs just after rising edge n (n = 1 is the first edge after en rose).
  // slot_code: the code at the slot start (it must not change inside a slot, nor after done).
  task automatic check_edge(input int n, inout logic [5:0] slot_code, inout bit tl_bad);
    int s, j;
    if (n <= 2) begin
      if (!is_follower()) tl_bad = 1;
    end else if (n <= 18) begin
      if (!(tmode === 1'b1 && tdec === 1'b0 && done === 1'b0 && trim === 6'b100000)) tl_bad = 1;
    end else if (n < DONE_EDGE) begin
      s = (n - 19) / 16;                    // slot 0..5 tries bit 5..0
      j = (n - 19) % 16;                    // clock of the slot 0..15 (clock j+1)
      if (!(tmode === 1'b1 && done === 1'b0)) tl_bad = 1;
      if (tdec !== (j >= 3)) tl_bad = 1;
      if (trim[5 - s] !== 1'b1) tl_bad = 1;                       // trial bit set
      if ((trim & ((6'd1 << (5 - s)) - 6'd1)) !== 6'd0) tl_bad = 1; // lower bits 0
      if (j == 0) slot_code = trim;
      else if (trim !== slot_code) tl_bad = 1;                     // no change inside a slot
    end else begin
      if (!(tmode === 1'b0 && tdec === 1'b0 && done === 1'b1)) tl_bad = 1;
      if (n == DONE_EDGE) slot_code = trim;
      else if (trim !== slot_code) tl_bad = 1;                     // code holds after done
    end
  endtask

  // en rises at a random phase of the clock; follow MAX_EDGES edges; leaves en high.
  task automatic trim_run(input real v, output logic [5:0] code);
    int         n_done = 0;
    logic [5:0] slot_code = 6'bx;
    bit         tl_bad = 0;
    vos = v;
    cmp = logic'($urandom(seed) % 2);      // the reader's side of VMID after settling
    @(posedge clk);
    #(1.0 + ($urandom(seed) % 97));          // en arrives 1..97 ns after an edge
    en = 1'b1;
    for (int n = 1; n <= MAX_EDGES; n++) begin
      @(posedge clk);
      #1;
      if (done === 1'b1 && n_done == 0) n_done = n;
      check_edge(n, slot_code, tl_bad);
    end
    code = trim;
    if (tl_bad)               fail("timeline of tmode/tdec/code/done");
    if (n_done == 0)          fail("done did not rise within 128 clocks of en");
    else if (n_done != DONE_EDGE) fail($sformatf("done on edge %0d, expected %0d", n_done, DONE_EDGE));
  endtask

  task automatic check_code(input real v, input logic [5:0] code);
    real r;
    if ($isunknown(code)) begin
      fail("final code unknown");
      return;
    end
    r = v - (real'(code) - 32.0);
    if (v > 31.5 + 1e-9) begin
      if (code !== 6'd63) fail($sformatf("code %0d, expected 63 (saturated)", code));
    end else if (v < -32.5 - 1e-9) begin
      if (code !== 6'd0) fail($sformatf("code %0d, expected 0 (saturated)", code));
    end else if (r > 0.5 + 1e-9 || r < -0.5 - 1e-9) begin
      fail($sformatf("code %0d leaves residual %0.3f LSB (> 1/2)", code, r));
    end
  endtask

  // en falls at a random phase; the follower state must be back by edge 3 and stay.
  task automatic drop_en(input int hold_edges);
    bit bad = 0;
    #(1.0 + ($urandom(seed) % 97));
    en = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    for (int k = 0; k < hold_edges; k++) begin
      if (!is_follower()) bad = 1;
      @(posedge clk);
      #1;
    end
    if (bad) fail("not back to the follower state (100000, tmode/tdec/done 0) after en fell");
  endtask

  task automatic full_case(input real v, output logic [5:0] code);
    cases++;
    trim_run(v, code);
    check_code(v, code);
    drop_en(4);
  endtask

  // ---- cases ----------------------------------------------------------------------------------
  initial begin : watchdog
    #(TCLK * 400_000);
    fail("watchdog: bench did not finish");
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // sweep points whose codes are printed: vos -20, -10.3, 0, 10.3, 20 LSB
  int          shown_at[5]   = '{220, 414, 620, 826, 1020};
  string       shown_name[5] = '{"code_at_minus_20", "code_at_minus_10_3", "code_at_0",
                                 "code_at_10_3", "code_at_20"};
  int          code_at[5]    = '{-1, -1, -1, -1, -1};

  initial begin : main
    logic [5:0] code;
    bit         bad;
    real        v, r;
    real        r_max;
    string      sweep_path;
    int         sweep_file;
    r_max      = 0.0;
    sweep_file = 0;
    rst_n      = 1'b0;
    repeat (3) @(posedge clk);
    #13 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    cases++;
    if (!is_follower()) fail("outputs after reset are not the follower state");

    // 1. Offset sweep -31..+31 LSB, 0.05 LSB steps, written to the table.
    if (!$value$plusargs("table=%s", sweep_path)) begin
      fail("no +table=PATH for the sweep's table");
    end else begin
      sweep_file = $fopen(sweep_path, "w");
      if (sweep_file == 0) fail($sformatf("cannot write %s", sweep_path));
    end
    if (sweep_file != 0) $fdisplay(sweep_file, "vos_lsb code residual_lsb");
    for (int i = 0; i <= 1240; i++) begin
      v = -31.0 + 0.05 * i;
      full_case(v, code);
      r = v - (real'(code) - 32.0);
      if (sweep_file != 0) $fdisplay(sweep_file, "%.2f %0d %.3f", v, code, r);
      if (!$isunknown(code) && (r < 0.0 ? -r : r) > r_max) r_max = (r < 0.0 ? -r : r);
      foreach (shown_at[k]) if (i == shown_at[k]) code_at[k] = code;
    end
    if (sweep_file != 0) begin
      $fclose(sweep_file);
      $display("sweep written to %s", sweep_path);
    end

    // 2. Beyond the range: the code saturates.
    foreach (sat_v[k]) full_case(sat_v[k], code);

    // 3. en dropped during the search (settling, first slot, mid slots, last slot).
    foreach (drop_at[k]) begin
      cases++;
      vos = 7.3;
      @(posedge clk);
      #(1.0 + ($urandom(seed) % 97));
      en = 1'b1;
      repeat (drop_at[k]) @(posedge clk);
      bad = (done === 1'b1);
      drop_en(20);
      if (bad) fail("done before the drop point");
    end

    // 4. rst_n asserted mid-search: outputs reset at once (no clock), held through reset.
    foreach (drop_at[k]) begin
      cases++;
      vos = -12.45;
      @(posedge clk);
      #(1.0 + ($urandom(seed) % 97));
      en = 1'b1;
      repeat (drop_at[k]) @(posedge clk);
      #(1.0 + ($urandom(seed) % 97));
      rst_n = 1'b0;
      #0.5;
      bad = !is_follower();
      repeat (5) begin
        @(posedge clk);
        #1;
        if (!is_follower()) bad = 1;
      end
      if (bad) fail("rst_n mid-search: outputs not reset at once and through reset");
      if (k % 2 == 0) begin
        // released with en low: stays the follower, then a normal trim
        en = 1'b0;
        #(1.0 + ($urandom(seed) % 97));
        rst_n = 1'b1;
        repeat (6) @(posedge clk);
        #1;
        if (!is_follower()) fail("after reset release with en low: not the follower state");
        full_case(-12.45, code);
      end else begin
        // released with en held high: a full trim follows (2 reset-sync + 115 edges)
        #(1.0 + ($urandom(seed) % 97));
        rst_n = 1'b1;
        bad = 1;
        for (int n = 1; n <= 2 + MAX_EDGES; n++) begin
          @(posedge clk);
          #1;
          if (done === 1'b1) begin
            bad = 0;
            break;
          end
        end
        if (bad) fail("reset released with en high: no done within 130 clocks");
        check_code(-12.45, trim);
        drop_en(4);
      end
    end

    // 5. en raised again after done: a new trim with another offset.
    cases++;
    trim_run(10.3, code);
    check_code(10.3, code);
    drop_en(4);
    trim_run(-7.8, code);
    check_code(-7.8, code);
    drop_en(4);

    $display("residual_max_lsb = %.3f", r_max);
    $display("late_decisions = %0d", late);
    foreach (shown_at[k]) $display("%s = %0d", shown_name[k], code_at[k]);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
