// Self-test controller wired to the macro model

  localparam real TCLK_NS = 1000.0;
  localparam real LAUNCH_NS = 10.0;
  localparam int CYCLE_LIMIT = 2500;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       mem_en, mem_we, mem_oe;
  logic [5:0] mem_a;
  logic [3:0] mem_d, mem_q;
  logic       done, pass, fail;
  real        vdd = 0.5;
  real        temp = 27.0;

  // Macro pins, one launch delay behind the controller's registers
  logic       pin_en, pin_we, pin_oe;
  logic [5:0] pin_a;
  logic [3:0] pin_d;

  assign #(LAUNCH_NS) pin_en = mem_en;
  assign #(LAUNCH_NS) pin_we = mem_we;
  assign #(LAUNCH_NS) pin_oe = mem_oe;
  assign #(LAUNCH_NS) pin_a = mem_a;
  assign #(LAUNCH_NS) pin_d = mem_d;

  kunzite_bist bist (
    .clk, .rst_n, .start, .mem_en, .mem_we, .mem_oe, .mem_a, .mem_d, .mem_q, .done, .pass, .fail
  );

  kunzite_sram dut (
    .CLK(clk), .EN(pin_en), .WE(pin_we), .OE(pin_oe), .A(pin_a), .D(pin_d), .Q(mem_q),
    .VDD(vdd), .TEMP(temp)
  );

  // Clock: cycle k rises at (k + 0.5) tclk and falls at (k + 1) tclk
  always #(TCLK_NS / 2) clk = ~clk;

  // Run until done or the cycle limit, counting falling edges
  int cycles;

  task automatic run_to_done();
    cycles = 0;
    while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(negedge clk);
      #(LAUNCH_NS);
      cycles++;
    end
  endtask
