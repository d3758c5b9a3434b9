// Row sequencer of the active-reset pixel column.
module kr_seq #(
    parameter int WAKE_CYCLES       = 25,
    parameter int SIGNAL_CYCLES     = 4,
    parameter int PRECHARGE_CYCLES  = 5,
    parameter int SETTLE_CYCLES     = 150,
    parameter int RAMP_CYCLES       = 56,
    parameter int RESET_CYCLES      = 2,
    parameter int INTEGRATE_CYCLES  = 100,
    parameter int CLAMP_LEAD_CYCLES = 10
) (
    input  logic clk,
    input  logic en,     // low is the asynchronous reset
    output logic wake,
    output logic sel,
    output logic pre,
    output logic clear,
    output logic loop,   // amplifier on the column line, from the precharge to the clamp
    output logic shs,
    output logic shr,
    output logic ready,
    output logic clamp   // holds fb between resets, the complement of loop while awake
);

  // COUNTER WIDTH
  function automatic int larger(int a, int b);
    return a > b ? a : b;
  endfunction

  localparam int MAX_CYCLES = larger(larger(larger(WAKE_CYCLES, SIGNAL_CYCLES),
                                            larger(PRECHARGE_CYCLES, SETTLE_CYCLES)),
                                     larger(larger(RAMP_CYCLES, RESET_CYCLES), INTEGRATE_CYCLES));
  localparam int COUNT_BITS = $clog2(MAX_CYCLES + 1);

  // PARAMETER CHECK
  if (WAKE_CYCLES < 1 || PRECHARGE_CYCLES < 1 || SETTLE_CYCLES < 1 || RAMP_CYCLES < 1 ||
      INTEGRATE_CYCLES < 1 || SIGNAL_CYCLES < 2 || RESET_CYCLES < 2) begin : g_bad_length
    $error("kr_seq: every phase needs one cycle, and each sample phase two");
  end

  if (CLAMP_LEAD_CYCLES < 1 || CLAMP_LEAD_CYCLES >= RAMP_CYCLES) begin : g_bad_clamp_lead
    $error("kr_seq: CLAMP_LEAD_CYCLES must be at least 1 and below RAMP_CYCLES");
  end

  typedef logic [COUNT_BITS-1:0] count_t;

  localparam count_t WAKE_LAST      = count_t'(WAKE_CYCLES - 1);
  localparam count_t SIGNAL_LAST    = count_t'(SIGNAL_CYCLES - 1);
  localparam count_t PRECHARGE_LAST = count_t'(PRECHARGE_CYCLES - 1);
  localparam count_t SETTLE_LAST    = count_t'(SETTLE_CYCLES - 1);
  localparam count_t RAMP_LAST      = count_t'(RAMP_CYCLES - 1);
  localparam count_t RESET_LAST     = count_t'(RESET_CYCLES - 1);
  localparam count_t INTEGRATE_LAST = count_t'(INTEGRATE_CYCLES - 1);
  localparam count_t CLAMP_FIRST    = count_t'(RAMP_CYCLES - CLAMP_LEAD_CYCLES);

  typedef enum logic [2:0] {
    ASLEEP        = 3'd0,
    WAKING        = 3'd1,
    SIGNAL_SAMPLE = 3'd2,
    PRECHARGE     = 3'd3,
    SETTLE        = 3'd4,
    RAMP          = 3'd5,
    RESET_SAMPLE  = 3'd6,
    INTEGRATE     = 3'd7
  } phase_t;

  logic   en_meta, en_sync;
  phase_t phase, phase_next;
  count_t count, count_next;
  count_t last;

  // PHASE LENGTH
  always_comb begin
    case (phase)
      WAKING:        last = WAKE_LAST;
      SIGNAL_SAMPLE: last = SIGNAL_LAST;
      PRECHARGE:     last = PRECHARGE_LAST;
      SETTLE:        last = SETTLE_LAST;
      RAMP:          last = RAMP_LAST;
      RESET_SAMPLE:  last = RESET_LAST;
      INTEGRATE:     last = INTEGRATE_LAST;
      default:       last = '0;
    endcase
  end

  // NEXT PHASE
  // The count is compared with >= so that a count left above the phase length
  // at power-up ends the phase at the next edge instead of wrapping around.
  always_comb begin
    phase_next = phase;
    count_next = count + 1'b1;
    if (!en_sync) begin
      phase_next = ASLEEP;
      count_next = '0;
    end else if (phase == ASLEEP || count >= last) begin
      count_next = '0;
      case (phase)
        ASLEEP:        phase_next = WAKING;
        WAKING:        phase_next = SIGNAL_SAMPLE;
        SIGNAL_SAMPLE: phase_next = PRECHARGE;
        PRECHARGE:     phase_next = SETTLE;
        SETTLE:        phase_next = RAMP;
        RAMP:          phase_next = RESET_SAMPLE;
        RESET_SAMPLE:  phase_next = INTEGRATE;
        INTEGRATE:     phase_next = SIGNAL_SAMPLE;
        default:       phase_next = ASLEEP;
      endcase
    end
  end

  // ENABLE SYNCHRONISER
  // en is released with no regard to the clock. Only en_meta can go metastable,
  // because every other flop loads its own reset value until en_sync is high.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // STATE
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      phase <= ASLEEP;
      count <= '0;
    end else begin
      phase <= phase_next;
      count <= count_next;
    end
  end

  // OUTPUT DECODE
  logic wake_next, sel_next, pre_next, clear_next, loop_next, shs_next, shr_next, ready_next;
  logic clamp_next;

  always_comb begin
    wake_next  = 1'b1;
    sel_next   = 1'b0;
    pre_next   = 1'b0;
    clear_next = 1'b0;
    loop_next  = 1'b0;
    shs_next   = 1'b0;
    shr_next   = 1'b0;
    ready_next = 1'b1;
    clamp_next = 1'b1;
    case (phase_next)
      // pre stays low asleep and fb floats. Held at 0 V, fb would wait at the wake for the
      // starved release of the precharge gate and miss the clamp level at the first sample.
      ASLEEP: begin
        wake_next  = 1'b0;
        ready_next = 1'b0;
        clamp_next = 1'b0;
      end
      WAKING: begin
        ready_next = 1'b0;
      end
      SIGNAL_SAMPLE: begin
        sel_next = 1'b1;
        shs_next = count_next < SIGNAL_LAST;
      end
      PRECHARGE: begin
        sel_next   = 1'b1;
        pre_next   = 1'b1;
        clear_next = 1'b1;
        loop_next  = 1'b1;
        clamp_next = 1'b0;
      end
      SETTLE: begin
        sel_next   = 1'b1;
        clear_next = 1'b1;
        loop_next  = 1'b1;
        clamp_next = 1'b0;
      end
      RAMP: begin
        sel_next   = 1'b1;
        loop_next  = count_next < CLAMP_FIRST;
        clamp_next = !loop_next;
      end
      RESET_SAMPLE: begin
        sel_next = 1'b1;
        shr_next = count_next < RESET_LAST;
      end
      default: ;
    endcase
  end

  // REGISTERED OUTPUTS
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      wake  <= 1'b0;
      sel   <= 1'b0;
      pre   <= 1'b0;
      clear <= 1'b0;
      loop  <= 1'b0;
      shs   <= 1'b0;
      shr   <= 1'b0;
      ready <= 1'b0;
      clamp <= 1'b0;
    end else begin
      wake  <= wake_next;
      sel   <= sel_next;
      pre   <= pre_next;
      clear <= clear_next;
      loop  <= loop_next;
      shs   <= shs_next;
      shr   <= shr_next;
      ready <= ready_next;
      clamp <= clamp_next;
    end
  end

endmodule
