// Reset test of the self-test controller
`timescale 1ns / 1ps

module bist_reset_tb;

  `include "bist_harness.svh"

  localparam int REPORT_LIMIT = 20;

  int  unknown = 0;
  int  samples = 0;
  int  wrong_in_reset = 0;
  bit  checking = 1'b0;

  // Count the bits of one output that are X or Z
  task automatic check_bits(string name, logic [5:0] value, int width, string moment);
    for (int i = 0; i < width; i++) begin
      if ($isunknown(value[i])) begin
        unknown++;
        if (unknown <= REPORT_LIMIT)
          $display("unknown output %s[%0d] = %b at %0.1f ns (%s)", name, i, value[i], $realtime, moment);
      end
    end
  endtask

  // Check every output of the controller
  task automatic check(string moment);
    samples++;
    check_bits("mem_en", mem_en, 1, moment);
    check_bits("mem_we", mem_we, 1, moment);
    check_bits("mem_oe", mem_oe, 1, moment);
    check_bits("mem_a", mem_a, 6, moment);
    check_bits("mem_d", mem_d, 4, moment);
    check_bits("done", done, 1, moment);
    check_bits("pass", pass, 1, moment);
    check_bits("fail", fail, 1, moment);

    // Every output, OE included, must be low while reset is held
    if (rst_n === 1'b0 && {mem_en, mem_we, mem_oe, mem_a, mem_d, done, pass, fail} !== '0) begin
      wrong_in_reset++;
      if (wrong_in_reset <= REPORT_LIMIT)
        $display("output not low in reset at %0.1f ns (%s)", $realtime, moment);
    end
  endtask

  // Sample mid-cycle at the rising edge and just after the launch at the falling edge
  always @(posedge clk) if (checking) check("rising edge");
  always @(negedge clk) if (checking) begin
    #(LAUNCH_NS / 2);
    check("after falling edge");
  end

  initial begin
    // Assert reset 1 ns in, so that the flip-flops see its falling edge, and check from 2 ns
    rst_n = 1'bx;
    start = 1'b0;
    #1 rst_n = 1'b0;
    #1 checking = 1'b1;
    check("reset asserted");

    // Hold reset for five cycles, with start high for the last two
    repeat (3) @(posedge clk);
    start = 1'b1;
    repeat (2) @(posedge clk);
    check("start high in reset");

    // Release just after a rising edge and run three hundred cycles
    #(LAUNCH_NS) rst_n = 1'b1;
    check("reset released");
    repeat (300) @(negedge clk);

    // Reset again in the middle of a cycle
    #(TCLK_NS / 3) rst_n = 1'b0;
    #1 check("reset asserted mid-run");
    repeat (2) @(posedge clk);
    #(LAUNCH_NS) rst_n = 1'b1;
    check("reset released again");

    // Run to the end and a few cycles past it
    run_to_done();
    repeat (5) @(negedge clk);
    #(TCLK_NS / 4);
    check("after done");

    $display("reset_result unknown=%0d samples=%0d done=%b cycles=%0d wrong_in_reset=%0d",
             unknown, samples, done, cycles, wrong_in_reset);
    $finish;
  end

endmodule
