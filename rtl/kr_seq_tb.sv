// Self-checking testbench of the row sequencer.
`timescale 1ns / 1ps

module kr_seq_tb #(
    parameter bit POWER_UP          = 1'b0,  // random power-up run, en high from time zero
    parameter int WAKE_CYCLES       = 25,
    parameter int SIGNAL_CYCLES     = 4,
    parameter int PRECHARGE_CYCLES  = 5,
    parameter int SETTLE_CYCLES     = 150,
    parameter int RAMP_CYCLES       = 56,
    parameter int RESET_CYCLES      = 2,
    parameter int INTEGRATE_CYCLES  = 100,
    parameter int CLAMP_LEAD_CYCLES = 10,
    parameter int ROWS              = 2
);

  // BENCH CONSTANTS
  localparam int SYNC_CYCLES = 3;  // rising clock edges from en to the wake phase
  localparam int SAMPLE_CYCLES = SIGNAL_CYCLES + PRECHARGE_CYCLES + SETTLE_CYCLES +
                                 RAMP_CYCLES + RESET_CYCLES;
  localparam int ROW_CYCLES = SAMPLE_CYCLES + INTEGRATE_CYCLES;
  localparam int LOOP_RAMP_CYCLES = RAMP_CYCLES - CLAMP_LEAD_CYCLES;
  localparam int LOCK_BOUND = SYNC_CYCLES + WAKE_CYCLES + ROW_CYCLES;
  localparam int MAX_EDGES = 16;
  localparam int MAX_REPORTS = 20;

  // Output vector {clamp, loop, ready, shr, shs, clear, pre, sel, wake}
  localparam int WAKE = 0, SEL = 1, PRE = 2, CLEAR = 3, SHS = 4, SHR = 5, READY = 6, LOOP = 7;
  localparam int CLAMP = 8;
  localparam int OUTS = 9;
  localparam logic [8:0] ASLEEP_OUT    = 9'b0_0000_0000;
  localparam logic [8:0] WAKE_OUT      = 9'b1_0000_0001;
  localparam logic [8:0] SHS_OUT       = 9'b1_0101_0011;
  localparam logic [8:0] SEL_OUT       = 9'b1_0100_0011;
  localparam logic [8:0] PRECHARGE_OUT = 9'b0_1100_1111;
  localparam logic [8:0] SETTLE_OUT    = 9'b0_1100_1011;
  localparam logic [8:0] RAMP_OUT      = 9'b0_1100_0011;
  localparam logic [8:0] SHR_OUT       = 9'b1_0110_0011;
  localparam logic [8:0] INTEGRATE_OUT = 9'b1_0100_0001;

  logic clk = 1'b0;
  logic en;
  logic wake, sel, pre, clear, loop, shs, shr, ready, clamp;
  logic [8:0] outputs;
  logic [8:0] previous;

  // The clamped end of the ramp gives the same word as the last cycle of each
  // sample phase (SEL_OUT). The power-up run tells them apart by the word
  // before the run, which is 0 until a step is seen.
  logic [8:0] run_from = '0;

  int failures = 0;
  int checks = 0;
  int reports = 0;
  int edges = 0;  // rising clock edges since en went high
  bit checking = 1'b0;
  bit reset_seen = 1'b0;
  int lock_cycle = -1;
  int run_length = 0;

  int rises[OUTS];
  int falls[OUTS];
  int rise_at[OUTS][MAX_EDGES];
  int fall_at[OUTS][MAX_EDGES];

  assign outputs = {clamp, loop, ready, shr, shs, clear, pre, sel, wake};

  kr_seq #(
      .WAKE_CYCLES(WAKE_CYCLES),
      .SIGNAL_CYCLES(SIGNAL_CYCLES),
      .PRECHARGE_CYCLES(PRECHARGE_CYCLES),
      .SETTLE_CYCLES(SETTLE_CYCLES),
      .RAMP_CYCLES(RAMP_CYCLES),
      .RESET_CYCLES(RESET_CYCLES),
      .INTEGRATE_CYCLES(INTEGRATE_CYCLES),
      .CLAMP_LEAD_CYCLES(CLAMP_LEAD_CYCLES)
  ) dut (
      .clk,
      .en,
      .wake,
      .sel,
      .pre,
      .clear,
      .loop,
      .shs,
      .shr,
      .ready,
      .clamp
  );

  // Left at its own defaults, so that they can be checked against the phase table
  kr_seq spec_defaults (
      .clk,
      .en,
      .wake(),
      .sel(),
      .pre(),
      .clear(),
      .loop(),
      .shs(),
      .shr(),
      .ready(),
      .clamp()
  );

  always #50 clk = !clk;

  always @(posedge clk or negedge en) begin
    if (!en) edges <= 0;
    else edges <= edges + 1;
  end

  // EXPECTED OUTPUTS
  function automatic logic [8:0] row_out(int k);
    if (k < SIGNAL_CYCLES) return k < SIGNAL_CYCLES - 1 ? SHS_OUT : SEL_OUT;
    k -= SIGNAL_CYCLES;
    if (k < PRECHARGE_CYCLES) return PRECHARGE_OUT;
    k -= PRECHARGE_CYCLES;
    if (k < SETTLE_CYCLES) return SETTLE_OUT;
    k -= SETTLE_CYCLES;
    if (k < RAMP_CYCLES) return k < LOOP_RAMP_CYCLES ? RAMP_OUT : SEL_OUT;
    k -= RAMP_CYCLES;
    if (k < RESET_CYCLES) return k < RESET_CYCLES - 1 ? SHR_OUT : SEL_OUT;
    return INTEGRATE_OUT;
  endfunction

  function automatic logic [8:0] expected_out(int n);
    if (n < SYNC_CYCLES) return ASLEEP_OUT;
    if (n < SYNC_CYCLES + WAKE_CYCLES) return WAKE_OUT;
    return row_out((n - SYNC_CYCLES - WAKE_CYCLES) % ROW_CYCLES);
  endfunction

  function automatic bit legal_step(logic [8:0] preceding, logic [8:0] from, logic [8:0] to);
    case (from)
      ASLEEP_OUT:    return to == WAKE_OUT;
      WAKE_OUT:      return to == SHS_OUT;
      SHS_OUT:       return to == SEL_OUT;
      SEL_OUT:
        case (preceding)
          SHS_OUT:  return to == PRECHARGE_OUT;
          RAMP_OUT: return to == SHR_OUT;
          SHR_OUT:  return to == INTEGRATE_OUT;
          default:  return to == PRECHARGE_OUT || to == SHR_OUT || to == INTEGRATE_OUT;
        endcase
      PRECHARGE_OUT: return to == SETTLE_OUT;
      SETTLE_OUT:    return to == RAMP_OUT;
      RAMP_OUT:      return to == SEL_OUT;
      SHR_OUT:       return to == SEL_OUT;
      INTEGRATE_OUT: return to == SHS_OUT;
      default:       return 1'b0;
    endcase
  endfunction

  function automatic int longest_run(logic [8:0] preceding, logic [8:0] value);
    case (value)
      ASLEEP_OUT:    return SYNC_CYCLES - 1;
      WAKE_OUT:      return WAKE_CYCLES;
      SHS_OUT:       return SIGNAL_CYCLES - 1;
      SEL_OUT:       return preceding == SHS_OUT || preceding == SHR_OUT ? 1 : CLAMP_LEAD_CYCLES;
      PRECHARGE_OUT: return PRECHARGE_CYCLES;
      SETTLE_OUT:    return SETTLE_CYCLES;
      RAMP_OUT:      return LOOP_RAMP_CYCLES;
      SHR_OUT:       return RESET_CYCLES - 1;
      INTEGRATE_OUT: return INTEGRATE_CYCLES;
      default:       return 0;
    endcase
  endfunction

  function automatic bit legal_out(logic [8:0] value);
    case (value)
      ASLEEP_OUT, WAKE_OUT, SHS_OUT, SEL_OUT, PRECHARGE_OUT, SETTLE_OUT, RAMP_OUT, SHR_OUT,
          INTEGRATE_OUT:
        return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  // CHECK HELPERS
  task automatic check(input string label, input bit pass);
    checks++;
    if (!pass) begin
      failures++;
      if (reports < MAX_REPORTS) $display("FAIL %0t ns: %s", $time, label);
      reports++;
    end
  endtask

  task automatic check_equal(input string label, input int actual, input int wanted);
    checks++;
    if (actual != wanted) begin
      failures++;
      if (reports < MAX_REPORTS)
        $display("FAIL %0t ns: %s is %0d, expected %0d", $time, label, actual, wanted);
      reports++;
    end
  endtask

  task automatic check_outputs(input string label, input logic [8:0] wanted);
    checks++;
    if (outputs !== wanted) begin
      failures++;
      if (reports < MAX_REPORTS)
        $display("FAIL %0t ns: %s outputs %b, expected %b", $time, label, outputs, wanted);
      reports++;
    end
  endtask

  // Unknown outputs are caught between clock edges as well.
  always @(outputs) begin
    if (reset_seen && $isunknown(outputs)) check("unknown output", 1'b0);
  end

  // CYCLE CHECK AND EDGE RECORD
  always @(negedge clk) begin
    if (checking) begin
      if (!POWER_UP) begin
        check_outputs($sformatf("cycle %0d", edges), expected_out(edges));
      end else if (lock_cycle >= 0) begin
        check_outputs($sformatf("row cycle %0d", edges - lock_cycle),
                      row_out((edges - lock_cycle) % ROW_CYCLES));
      end else if (edges >= 2 && previous == INTEGRATE_OUT && outputs == SHS_OUT ||
                   edges >= 2 && previous == WAKE_OUT && outputs == SHS_OUT) begin
        lock_cycle = edges;
      end

      if (POWER_UP && edges >= 1) begin
        check($sformatf("legal outputs %b at cycle %0d", outputs, edges), legal_out(outputs));
        if (edges >= 2 && outputs != previous) begin
          check($sformatf("step %b to %b at cycle %0d", previous, outputs, edges),
                legal_step(run_from, previous, outputs) || edges <= SYNC_CYCLES - 1 &&
                outputs == ASLEEP_OUT);
          run_from = previous;
        end
        run_length = outputs == previous ? run_length + 1 : 1;
        if (edges > 2)
          check($sformatf("run of %b at cycle %0d", outputs, edges),
                run_length <= longest_run(run_from, outputs));
      end

      for (int i = 0; i < OUTS; i++) begin
        if (outputs[i] && !previous[i] && rises[i] < MAX_EDGES) begin
          rise_at[i][rises[i]] = edges;
          rises[i]++;
        end
        if (!outputs[i] && previous[i] && falls[i] < MAX_EDGES) begin
          fall_at[i][falls[i]] = edges;
          falls[i]++;
        end
      end
    end
    previous = outputs;
  end

  // BENCH TASKS
  task automatic clear_edges();
    for (int i = 0; i < OUTS; i++) begin
      rises[i] = 0;
      falls[i] = 0;
    end
  endtask

  task automatic wait_edges(input int n);
    while (edges < n) @(negedge clk);
  endtask

  // Drops en after a delay from the current time and checks the outputs
  // just before and just after, well ahead of the next clock edge.
  task automatic sleep_after(input string label, input logic [8:0] wanted, input int delay);
    #(delay);
    check_outputs({label, " before en low"}, wanted);
    en = 1'b0;
    #1;
    check_outputs({"asleep at once after en low in ", label}, ASLEEP_OUT);
    repeat (3) @(negedge clk);
    check_outputs({"still asleep after ", label}, ASLEEP_OUT);
  endtask

  task automatic wake_now(input int offset);
    @(posedge clk);
    #(offset);
    clear_edges();
    en = 1'b1;
  endtask

  // pre is low asleep and clamp rises as the wake phase starts, so precharge of
  // row r ends at fall r of pre and the clamp of row r's ramp is rise r + 1.
  task automatic check_rows();
    int first;
    check_equal("wake rises", rises[WAKE] > 0 ? rise_at[WAKE][0] : -1, SYNC_CYCLES);
    check_equal("wake length", rise_at[READY][0] - rise_at[WAKE][0], WAKE_CYCLES);
    check_equal("ready falls", falls[READY], 0);
    first = rise_at[READY][0];
    check_equal("first sel rise", rise_at[SEL][0], first);
    check_equal("pre low from wake to precharge", rise_at[PRE][0] - rise_at[WAKE][0],
                WAKE_CYCLES + SIGNAL_CYCLES);
    check_equal("clamp rise with wake", rise_at[CLAMP][0], rise_at[WAKE][0]);
    check_equal("clamp from wake to precharge", fall_at[CLAMP][0] - rise_at[CLAMP][0],
                WAKE_CYCLES + SIGNAL_CYCLES);
    for (int r = 0; r < ROWS; r++) begin
      check_equal($sformatf("row %0d sel width", r), fall_at[SEL][r] - rise_at[SEL][r],
                  SAMPLE_CYCLES);
      check_equal($sformatf("row %0d integrate", r), rise_at[SEL][r+1] - fall_at[SEL][r],
                  INTEGRATE_CYCLES);
      check_equal($sformatf("row %0d shs rise", r), rise_at[SHS][r], rise_at[SEL][r]);
      check_equal($sformatf("row %0d shs width", r), fall_at[SHS][r] - rise_at[SHS][r],
                  SIGNAL_CYCLES - 1);
      check_equal($sformatf("row %0d signal sample", r), rise_at[CLEAR][r] - rise_at[SEL][r],
                  SIGNAL_CYCLES);
      check_equal($sformatf("row %0d shs fall to phase end", r),
                  rise_at[CLEAR][r] - fall_at[SHS][r], 1);
      check_equal($sformatf("row %0d precharge", r), fall_at[PRE][r] - rise_at[PRE][r],
                  PRECHARGE_CYCLES);
      check_equal($sformatf("row %0d pre with clear", r), rise_at[PRE][r], rise_at[CLEAR][r]);
      check_equal($sformatf("row %0d loop with clear", r), rise_at[LOOP][r], rise_at[CLEAR][r]);
      check_equal($sformatf("row %0d settle", r), fall_at[CLEAR][r] - fall_at[PRE][r],
                  SETTLE_CYCLES);
      check_equal($sformatf("row %0d clear width", r), fall_at[CLEAR][r] - rise_at[CLEAR][r],
                  PRECHARGE_CYCLES + SETTLE_CYCLES);
      check_equal($sformatf("row %0d ramp", r), rise_at[SHR][r] - fall_at[CLEAR][r],
                  RAMP_CYCLES);
      check_equal($sformatf("row %0d loop width", r), fall_at[LOOP][r] - rise_at[LOOP][r],
                  PRECHARGE_CYCLES + SETTLE_CYCLES + RAMP_CYCLES - CLAMP_LEAD_CYCLES);
      check_equal($sformatf("row %0d loop fall to reset sample", r),
                  rise_at[SHR][r] - fall_at[LOOP][r], CLAMP_LEAD_CYCLES);
      check_equal($sformatf("row %0d clamp fall with loop rise", r), fall_at[CLAMP][r],
                  rise_at[LOOP][r]);
      check_equal($sformatf("row %0d clamp fall with pre rise", r), fall_at[CLAMP][r],
                  rise_at[PRE][r]);
      check_equal($sformatf("row %0d clamp rise with loop fall", r), rise_at[CLAMP][r+1],
                  fall_at[LOOP][r]);
      check_equal($sformatf("row %0d clamp rise to reset sample", r),
                  rise_at[SHR][r] - rise_at[CLAMP][r+1], CLAMP_LEAD_CYCLES);
      if (r + 1 < ROWS)
        check_equal($sformatf("row %0d clamp width", r),
                    fall_at[CLAMP][r+1] - rise_at[CLAMP][r+1],
                    CLAMP_LEAD_CYCLES + RESET_CYCLES + INTEGRATE_CYCLES + SIGNAL_CYCLES);
      check_equal($sformatf("row %0d shr width", r), fall_at[SHR][r] - rise_at[SHR][r],
                  RESET_CYCLES - 1);
      check_equal($sformatf("row %0d reset sample", r), fall_at[SEL][r] - rise_at[SHR][r],
                  RESET_CYCLES);
      check_equal($sformatf("row %0d shr fall to phase end", r),
                  fall_at[SEL][r] - fall_at[SHR][r], 1);
    end
  endtask

  task automatic check_defaults();
    check_equal("default WAKE_CYCLES", spec_defaults.WAKE_CYCLES, 25);
    check_equal("default SIGNAL_CYCLES", spec_defaults.SIGNAL_CYCLES, 4);
    check_equal("default PRECHARGE_CYCLES", spec_defaults.PRECHARGE_CYCLES, 5);
    check_equal("default SETTLE_CYCLES", spec_defaults.SETTLE_CYCLES, 150);
    check_equal("default RAMP_CYCLES", spec_defaults.RAMP_CYCLES, 56);
    check_equal("default RESET_CYCLES", spec_defaults.RESET_CYCLES, 2);
    check_equal("default INTEGRATE_CYCLES", spec_defaults.INTEGRATE_CYCLES, 100);
    check_equal("default CLAMP_LEAD_CYCLES", spec_defaults.CLAMP_LEAD_CYCLES, 10);
  endtask

  // DIRECTED RUN
  task automatic directed_run();
    check_defaults();
    en = 1'b0;
    #1;
    reset_seen = 1'b1;
    check("no unknown output after reset", !$isunknown(outputs));
    check_outputs("asleep after reset", ASLEEP_OUT);
    checking = 1'b1;
    repeat (5) @(negedge clk);

    // two row cycles
    wake_now(30);
    wait_edges(SYNC_CYCLES + WAKE_CYCLES + ROWS * ROW_CYCLES + 2);
    if (rises[SEL] > ROWS && falls[SEL] >= ROWS && falls[PRE] >= ROWS && rises[READY] > 0 &&
        rises[WAKE] > 0 && rises[SHS] >= ROWS && rises[SHR] >= ROWS && falls[LOOP] >= ROWS &&
        rises[CLAMP] > ROWS && falls[CLAMP] >= ROWS)
      check_rows();
    else
      check("edges of every row recorded", 1'b0);

    // asynchronous sleep in settle
    wait_edges(SYNC_CYCLES + WAKE_CYCLES + ROWS * ROW_CYCLES + SIGNAL_CYCLES +
               PRECHARGE_CYCLES + SETTLE_CYCLES / 2);
    sleep_after("settle", SETTLE_OUT, 30);

    // en pulse shorter than the synchroniser
    wake_now(20);
    @(posedge clk);
    #20 en = 1'b0;
    repeat (5) @(negedge clk);
    check_equal("wake rises after a short en pulse", rises[WAKE], 0);

    // asynchronous sleep in wake, just after a rising clock edge
    wake_now(70);
    wait_edges(SYNC_CYCLES + (WAKE_CYCLES - 1) / 2);
    sleep_after("wake", WAKE_OUT, 52);

    // asynchronous sleep while shs is high
    wake_now(50);
    wait_edges(SYNC_CYCLES + WAKE_CYCLES + ROW_CYCLES);
    sleep_after("signal sample", SHS_OUT, 10);

    // asynchronous sleep in the clamped end of the ramp
    wake_now(80);
    wait_edges(SYNC_CYCLES + WAKE_CYCLES + SAMPLE_CYCLES - RESET_CYCLES - 1);
    sleep_after("clamped ramp", SEL_OUT, 35);

    // asynchronous sleep while shr is high
    wake_now(40);
    wait_edges(SYNC_CYCLES + WAKE_CYCLES + SAMPLE_CYCLES - RESET_CYCLES);
    sleep_after("reset sample", SHR_OUT, 45);

    // en low for less than a clock cycle, in integrate
    wake_now(60);
    wait_edges(SYNC_CYCLES + WAKE_CYCLES + SAMPLE_CYCLES + INTEGRATE_CYCLES / 2);
    #10;
    check_outputs("integrate before en glitch", INTEGRATE_OUT);
    en = 1'b0;
    #1;
    check_outputs("asleep at once after en glitch", ASLEEP_OUT);
    #20 en = 1'b1;
    wait_edges(SYNC_CYCLES + WAKE_CYCLES + SIGNAL_CYCLES);
  endtask

  // POWER-UP RUN
  task automatic power_up_run();
    #1;
    $display("power_up = phase %0d count %0d sync %b%b outputs %b", dut.phase, dut.count,
             dut.en_meta, dut.en_sync, outputs);
    checking = 1'b1;
    wait_edges(LOCK_BOUND);
    if (lock_cycle < 0) check($sformatf("row start within %0d cycles", LOCK_BOUND), 1'b0);
    else wait_edges(lock_cycle + ROWS * ROW_CYCLES + 1);
    $display("lock_cycle = %0d", lock_cycle);
  endtask

  initial begin
    clear_edges();
    if (POWER_UP) begin
      en = 1'b1;
      reset_seen = 1'b1;
      power_up_run();
    end else begin
      directed_run();
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
