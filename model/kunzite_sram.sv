// Kunzite-SRAM real-number model
`timescale 1ns / 1ps

// Defaults are the typical corner's fit from the model bench (doc/model_fit.json). The bench
// passes each corner's own fit in place of them.
module kunzite_sram #(
    // read stack: I = I_SPECIFIC exp((V - VT(T)) / (n UT)) (1 - exp(-V / UT)), VT taken at I_SPECIFIC
    parameter real I_SPECIFIC   = 100.0e-9,  // A
    parameter real VT_READ      = 0.3287,    // V, at T_FIT
    parameter real N_READ       = 2.829,
    parameter real VT_TEMPCO    = -0.8e-3,   // V/K
    // steps of the read at V_FIT and T_FIT, each with its own slope factor
    parameter real T_WORDLINE   = 14.49e-9,  // s, rising CLK pin to RWL
    parameter real N_WORDLINE   = 3.211,
    parameter real T_SAE        = 11.44e-9,  // s, falling CLK pin to SAE at the farthest column
    parameter real N_SAE        = 3.302,
    parameter real T_SENSE      = 1.877e-9,  // s, SAE to the falling rail at half VDD from a part swing
    parameter real N_SENSE      = 1.786,
    parameter real T_MUX        = 5.861e-9,  // s, falling rail to the mux output
    parameter real N_MUX        = 2.590,
    parameter real T_LATCH      = 3.712e-9,  // s, mux output to latch output with SAE high
    parameter real N_LATCH      = 3.040,
    parameter real T_OPEN       = 3.886e-9,  // s, SAE to latch output with the mux output settled
    parameter real N_OPEN       = 3.341,
    parameter real T_SHIFT      = 2.826e-9,  // s, latch output to Q at half VDDH with 10 fF
    parameter real N_SHIFT      = 4.217,
    parameter real T_PRECHARGE  = 27.63e-9,  // s, latch output to the bitlines back at 90% of VDD
    parameter real N_PRECHARGE  = 3.173,
    // bitline and sense amplifier
    parameter real C_BITLINE    = 34.89e-15, // F
    parameter real SENSE_OFFSET = 30.9e-3,   // V, 3 sigma
    // write trip point: the highest WBL low level that still flips a cell
    parameter real V_TRIP       = 0.1894,    // V, at V_FIT and T_FIT
    parameter real TRIP_SLOPE   = 0.4367,    // V/V
    parameter real TRIP_TEMPCO  = 0.0,       // V/K
    parameter real WBL_LOW      = 0.0,       // V, write driver low level
    // fit point
    parameter real V_FIT        = 0.50,      // V
    parameter real T_FIT        = 27.0       // C
) (
    input  logic       CLK, EN, WE, OE,
    input  logic [5:0] A,         // A[5:2] row, A[1:0] word in the row
    input  logic [3:0] D,
    output logic [3:0] Q,
    input  real        VDD,       // V
    input  real        TEMP       // C
);

  localparam real BOLTZMANN_OVER_Q = 8.617333e-5;  // V/K
  localparam real ZERO_CELSIUS = 273.15;

  logic [3:0] mem [0:63];  // testbenches reach the storage as dut.mem

  // laws

  function automatic real thermal_voltage(input real temp);
    return BOLTZMANN_OVER_Q * (temp + ZERO_CELSIUS);
  endfunction

  function automatic real threshold(input real temp);
    return VT_READ + VT_TEMPCO * (temp - T_FIT);
  endfunction

  function automatic real read_current(input real vdd, input real temp);
    real ut;
    ut = thermal_voltage(temp);
    return I_SPECIFIC * $exp((vdd - threshold(temp)) / (N_READ * ut)) * (1.0 - $exp(-vdd / ut));
  endfunction

  // Scale a step's delay at the fit point as C V / I, with I following the read stack's law and the step's own slope.
  function automatic real step_delay(input real delay, input real slope, input real vdd, input real temp);
    real ut_fit, ut, at_fit, here;
    ut_fit = thermal_voltage(T_FIT);
    ut = thermal_voltage(temp);
    at_fit = $exp((V_FIT - VT_READ) / (slope * ut_fit)) * (1.0 - $exp(-V_FIT / ut_fit));
    here = $exp((vdd - threshold(temp)) / (slope * ut)) * (1.0 - $exp(-vdd / ut));
    return delay * (vdd / V_FIT) * at_fit / here;
  endfunction

  function automatic real wordline_delay(input real vdd, input real temp);
    return step_delay(T_WORDLINE, N_WORDLINE, vdd, temp);
  endfunction

  // Falling rail at half VDD after the falling edge: from the develop alone where the swing at SAE
  // has passed half VDD, otherwise once the sense amplifier has completed it.
  function automatic real rail_time(input real vdd, input real temp, input real high_phase);
    real sae, half;
    sae = step_delay(T_SAE, N_SAE, vdd, temp);
    half = wordline_delay(vdd, temp) + 0.5 * vdd * C_BITLINE / read_current(vdd, temp) - high_phase;
    return half <= sae ? half : sae + step_delay(T_SENSE, N_SENSE, vdd, temp);
  endfunction

  // Output latch settled: the later of SAE opening it and the rail's edge through the mux.
  function automatic real latch_time(input real vdd, input real temp, input real high_phase);
    real opened, passed;
    opened = step_delay(T_SAE, N_SAE, vdd, temp) + step_delay(T_OPEN, N_OPEN, vdd, temp);
    passed = rail_time(vdd, temp, high_phase) + step_delay(T_MUX, N_MUX, vdd, temp) + step_delay(T_LATCH, N_LATCH, vdd, temp);
    return opened > passed ? opened : passed;
  endfunction

  function automatic real access_time(input real vdd, input real temp, input real high_phase);
    return latch_time(vdd, temp, high_phase) + step_delay(T_SHIFT, N_SHIFT, vdd, temp);
  endfunction

  function automatic real work_time_of(input real vdd, input real temp, input real high_phase);
    return latch_time(vdd, temp, high_phase) + step_delay(T_PRECHARGE, N_PRECHARGE, vdd, temp);
  endfunction

  // Swing at SAE: the stack current over the develop time, at most the full supply
  function automatic real bitline_swing(input real vdd, input real temp, input real high_phase);
    real develop, swing;
    develop = high_phase - wordline_delay(vdd, temp);
    if (develop <= 0.0) return 0.0;
    swing = read_current(vdd, temp) * develop / C_BITLINE;
    return swing < vdd ? swing : vdd;
  endfunction

  function automatic real write_margin(input real vdd, input real temp);
    return V_TRIP + TRIP_SLOPE * (vdd - V_FIT) + TRIP_TEMPCO * (temp - T_FIT) - WBL_LOW;
  endfunction

  // state

  logic       read_pending;       // a read rose and waits for its falling edge
  logic [5:0] read_address;
  realtime    rise_time, fall_time;
  realtime    access_due;         // access of the last read after its falling edge
  realtime    work_time;          // latch and precharge after the last falling edge
  logic       precharge_late;     // the last read's low-phase work overran the rising edge
  integer     read_count;
  logic [3:0] q_core;

  initial begin
    read_pending   = 1'b0;
    read_address   = '0;
    rise_time      = 0.0;
    fall_time      = -1.0e9;
    access_due     = 0.0;
    work_time      = 0.0;
    precharge_late = 1'b0;
    read_count     = 0;
    q_core         = 4'bx;
  end

  assign Q = (OE === 1'b1) ? q_core : (OE === 1'b0) ? 4'b0000 : 4'bxxxx;

  // rising edge

  always @(posedge CLK) begin
    // An access still running at the rising edge loses its data, and a late precharge spoils the next read.
    precharge_late = 1'b0;
    if (work_time > 0.0) begin
      if ($realtime - fall_time < access_due) begin
        read_count = read_count + 1;
        q_core = 4'bx;
      end
      precharge_late = $realtime - fall_time < work_time;
    end
    access_due = 0.0;
    work_time = 0.0;
    rise_time = $realtime;
    read_pending = 1'b0;

    if (EN === 1'b1 && WE === 1'b1) begin
      if ($isunknown(A))
        for (int word = 0; word < 64; word++) mem[word] = 4'bx;
      else if (write_margin(VDD, TEMP) >= 0.0)
        mem[A] = D;
    end else if (EN === 1'b1 && WE === 1'b0) begin
      read_pending = 1'b1;
      read_address = A;
    end else if (EN !== 1'b0) begin
      // unknown enable: a write may have happened anywhere
      for (int word = 0; word < 64; word++) mem[word] = 4'bx;
      read_pending = 1'b1;
      read_address = 6'bx;
    end
  end

  // falling edge

  task automatic deliver(input integer id, input real delay_ns, input logic [3:0] value);
    fork
      begin
        #(delay_ns);
        if (id == read_count) q_core = value;
      end
    join_none
  endtask

  always @(negedge CLK) begin
    real high_phase, swing, access;
    logic [3:0] value;
    fall_time = $realtime;
    if (read_pending) begin
      read_pending = 1'b0;
      high_phase = ($realtime - rise_time) * 1.0e-9;
      swing  = bitline_swing(VDD, TEMP, high_phase);
      access = access_time(VDD, TEMP, high_phase);
      access_due = access * 1.0e9;
      work_time = work_time_of(VDD, TEMP, high_phase) * 1.0e9;
      value = $isunknown(read_address) ? 4'bx : mem[read_address];
      if (swing < SENSE_OFFSET || precharge_late) value = 4'bx;
      read_count = read_count + 1;
      deliver(read_count, access * 1.0e9, value);
    end
  end

endmodule
