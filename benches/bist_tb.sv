// Self-test controller around the macro model
`timescale 1ns / 1ps

module bist_tb;

  `include "bist_harness.svh"

  // Fault under test
  typedef enum {
    NONE, STUCK_AT_0, STUCK_AT_1, TRANSITION_UP, TRANSITION_DOWN, ADDRESS_EXTRA_WORD,
    ADDRESS_SHARED_WORD, ADDRESS_NO_WORD, COUPLING_INVERSION, COUPLING_IDEMPOTENT_RISE,
    COUPLING_IDEMPOTENT_FALL
  } fault_t;

  fault_t fault = NONE;
  int     word = 0, bit_index = 0, other_word = 0, other_bit = 0, value = 0;

  logic [3:0] shadow [0:63];
  logic       wrote;
  logic [5:0] written_address;

  // Note the write that the macro latches at this rising edge
  always @(posedge clk) begin
    wrote = pin_en && pin_we;
    written_address = pin_a;
  end

  // Apply the fault just after the model's write at the rising edge, then keep a copy of the
  // contents so that the next edge can tell which cells changed.
  always @(posedge clk) begin
    #1;
    apply_fault();
    for (int i = 0; i < 64; i++)
      shadow[i] = dut.mem[i];
  end

  task automatic apply_fault();
    logic rose, fell;
    rose = !shadow[other_word][other_bit] && dut.mem[other_word][other_bit];
    fell = shadow[other_word][other_bit] && !dut.mem[other_word][other_bit];

    case (fault)
      STUCK_AT_0: dut.mem[word][bit_index] = 1'b0;
      STUCK_AT_1: dut.mem[word][bit_index] = 1'b1;

      // Transition faults: the cell keeps its old value
      TRANSITION_UP:
        if (!shadow[word][bit_index] && dut.mem[word][bit_index]) dut.mem[word][bit_index] = 1'b0;
      TRANSITION_DOWN:
        if (shadow[word][bit_index] && !dut.mem[word][bit_index]) dut.mem[word][bit_index] = 1'b1;

      // Address decoder faults: word is the faulty address, other_word the one it also reaches
      ADDRESS_EXTRA_WORD:
        if (wrote && written_address == word) dut.mem[other_word] = dut.mem[word];
      ADDRESS_SHARED_WORD:
        if (wrote && written_address == word) dut.mem[other_word] = dut.mem[word];
        else dut.mem[word] = dut.mem[other_word];
      ADDRESS_NO_WORD:
        if (wrote && written_address == word) dut.mem[word] = shadow[word];

      // Coupling faults: other_word and other_bit name the aggressor, word and bit_index the victim
      COUPLING_INVERSION:
        if (rose || fell) dut.mem[word][bit_index] = !dut.mem[word][bit_index];
      COUPLING_IDEMPOTENT_RISE:
        if (rose) dut.mem[word][bit_index] = value[0];
      COUPLING_IDEMPOTENT_FALL:
        if (fell) dut.mem[word][bit_index] = value[0];

      default: ;
    endcase
  endtask

  // Power-up contents: a fixed pattern that differs from every background
  task automatic fill_memory();
    for (int i = 0; i < 64; i++) begin
      dut.mem[i] = 4'(i * 7 + 3);
      shadow[i] = dut.mem[i];
    end
  endtask

  // Take the fault from the command line, and stop on a name that the bench does not know
  task automatic choose_fault();
    string kind;
    kind = "none";
    void'($value$plusargs("kind=%s", kind));
    if (kind == "none") fault = NONE;
    else if (kind == "stuck_at_0") fault = STUCK_AT_0;
    else if (kind == "stuck_at_1") fault = STUCK_AT_1;
    else if (kind == "transition_up") fault = TRANSITION_UP;
    else if (kind == "transition_down") fault = TRANSITION_DOWN;
    else if (kind == "address_extra_word") fault = ADDRESS_EXTRA_WORD;
    else if (kind == "address_shared_word") fault = ADDRESS_SHARED_WORD;
    else if (kind == "address_no_word") fault = ADDRESS_NO_WORD;
    else if (kind == "coupling_inversion") fault = COUPLING_INVERSION;
    else if (kind == "coupling_idempotent_rise") fault = COUPLING_IDEMPOTENT_RISE;
    else if (kind == "coupling_idempotent_fall") fault = COUPLING_IDEMPOTENT_FALL;
    else $fatal(1, "unknown fault kind %s", kind);

    void'($value$plusargs("word=%d", word));
    void'($value$plusargs("bit=%d", bit_index));
    void'($value$plusargs("other_word=%d", other_word));
    void'($value$plusargs("other_bit=%d", other_bit));
    void'($value$plusargs("value=%d", value));
  endtask

  // Count rising edges at which pass or fail is up before done
  int early = 0;

  always @(posedge clk)
    if (rst_n === 1'b1 && done !== 1'b1 && (pass !== 1'b0 || fail !== 1'b0))
      early++;

  initial begin
    choose_fault();

    // Hold reset for two cycles, then release it and raise start just after a rising edge,
    // as the chip's registers on the rising edge would
    rst_n = 1'b0;
    start = 1'b0;
    fill_memory();
    repeat (2) @(posedge clk);
    #(LAUNCH_NS);
    rst_n = 1'b1;
    start = 1'b1;

    // Run until done or the cycle limit, counting falling edges after the release
    run_to_done();
    #(TCLK_NS / 4);
    $display("result done=%b pass=%b fail=%b cycles=%0d early=%0d", done, pass, fail, cycles, early);
    $finish;
  end

endmodule
