// Kunzite-SRAM real-number model
`timescale 1ns / 1ps

// Defaults are the tt fit of the model bench (doc/model_fit.json). Pass the fit of the die's process
// in place of them, as the datasheet's model section gives.
module kunzite_sram #(
    // drive law of each group of devices: D = (T / T_FIT)^0.5 ln^2(1 + exp((V - VT - TEMPCO (T - T_FIT)) / (2 n UT)))
    // read stack: I = I_READ D(VDD, TEMP) / D(V_FIT, T_FIT)
    parameter real I_READ           = 1.056e-6,   // A, at V_FIT and T_FIT
    parameter real VT_READ          = 0.5023,     // V
    parameter real N_READ           = 2.057,
    parameter real TEMPCO_READ      = -0.429e-3,  // V/K
    // steps of the read, each a delay at V_FIT and T_FIT that scales as C V / I with its own law
    parameter real T_WORDLINE       = 14.73e-9,   // s, rising CLK pin to RWL
    parameter real VT_WORDLINE      = 0.4022,     // V
    parameter real N_WORDLINE       = 1.767,
    parameter real TEMPCO_WORDLINE  = -0.6703e-3, // V/K
    parameter real T_SAE            = 11.7e-9,    // s, falling CLK pin to SAE at the farthest column
    parameter real VT_SAE           = 0.4212,     // V
    parameter real N_SAE            = 1.973,
    parameter real TEMPCO_SAE       = -0.6124e-3, // V/K
    parameter real T_SENSE          = 1.563e-9,   // s, SAE to the falling rail at half VDD from a part swing
    parameter real VT_SENSE         = 0.6555,     // V
    parameter real N_SENSE          = 2.145,
    parameter real TEMPCO_SENSE     = 0.1028e-3,  // V/K
    parameter real T_MUX            = 6.023e-9,   // s, falling rail to the mux output
    parameter real VT_MUX           = 0.4930,     // V
    parameter real N_MUX            = 1.871,
    parameter real TEMPCO_MUX       = -0.5576e-3, // V/K
    parameter real T_LATCH          = 3.747e-9,   // s, mux output to latch output with SAE high
    parameter real VT_LATCH         = 0.4005,     // V
    parameter real N_LATCH          = 1.601,
    parameter real TEMPCO_LATCH     = -0.5777e-3, // V/K
    parameter real T_OPEN           = 4.013e-9,   // s, SAE to latch output with the mux output settled
    parameter real VT_OPEN          = 0.3851,     // V
    parameter real N_OPEN           = 1.675,
    parameter real TEMPCO_OPEN      = -0.7883e-3, // V/K
    parameter real T_SHIFT          = 3.117e-9,   // s, latch output to Q at half VDDH with 10 fF
    parameter real VT_SHIFT         = 0.5559,     // V
    parameter real N_SHIFT          = 3.247,
    parameter real TEMPCO_SHIFT     = -0.2302e-3, // V/K
    parameter real T_PRECHARGE      = 28.45e-9,   // s, latch output to the bitlines back at 90% of VDD
    parameter real VT_PRECHARGE     = 0.4167,     // V
    parameter real N_PRECHARGE      = 1.883,
    parameter real TEMPCO_PRECHARGE = -0.6656e-3, // V/K
    // bitline and sense amplifier
    parameter real C_BITLINE        = 34.89e-15,  // F
    parameter real SENSE_OFFSET     = 30.9e-3,    // V, 3 sigma
    // write trip point: the highest WBL low level that still flips a cell
    parameter real V_TRIP           = 0.1901,     // V, at V_FIT and T_FIT
    parameter real TRIP_SLOPE       = 0.4423,     // V/V
    parameter real TRIP_TEMPCO      = 0.6747e-3,  // V/K
    parameter real WBL_LOW          = 0.0,        // V, write driver low level
    // reference point of the parameters
    parameter real V_FIT            = 0.50,       // V
    parameter real T_FIT            = 27.0        // C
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
  localparam real MOBILITY_EXPONENT = 1.5;         // mobility as T^-1.5

  logic [3:0] mem [0:63];  // testbenches reach the storage as dut.mem

  // laws

  function automatic real thermal_voltage(input real temp);
    return BOLTZMANN_OVER_Q * (temp + ZERO_CELSIUS);
  endfunction

  // log D, with ln(1 + exp(x)) taken as exp(x) deep in subthreshold and as x in strong inversion
  function automatic real log_drive(input real vdd, input real temp, input real vt, input real slope, input real tempco);
    real x, smooth;
    x = (vdd - vt - tempco * (temp - T_FIT)) / (2.0 * slope * thermal_voltage(temp));
    if (x < -15.0) smooth = x;
    else if (x > 30.0) smooth = $ln(x);
    else smooth = $ln($ln(1.0 + $exp(x)));
    return (2.0 - MOBILITY_EXPONENT) * $ln((temp + ZERO_CELSIUS) / (T_FIT + ZERO_CELSIUS)) + 2.0 * smooth;
  endfunction

  function automatic real read_current(input real vdd, input real temp);
    return I_READ * $exp(log_drive(vdd, temp, VT_READ, N_READ, TEMPCO_READ) - log_drive(V_FIT, T_FIT, VT_READ, N_READ, TEMPCO_READ));
  endfunction

  function automatic real step_delay(input real delay, input real vt, input real slope, input real tempco,
                                     input real vdd, input real temp);
    return delay * (vdd / V_FIT) * $exp(log_drive(V_FIT, T_FIT, vt, slope, tempco) - log_drive(vdd, temp, vt, slope, tempco));
  endfunction

  function automatic real wordline_delay(input real vdd, input real temp);
    return step_delay(T_WORDLINE, VT_WORDLINE, N_WORDLINE, TEMPCO_WORDLINE, vdd, temp);
  endfunction

  // Falling rail at half VDD after the falling edge: from the develop alone where the swing at SAE
  // has passed half VDD, otherwise once the sense amplifier has completed it.
  function automatic real rail_time(input real vdd, input real temp, input real high_phase);
    real sae, half;
    sae = step_delay(T_SAE, VT_SAE, N_SAE, TEMPCO_SAE, vdd, temp);
    half = wordline_delay(vdd, temp) + 0.5 * vdd * C_BITLINE / read_current(vdd, temp) - high_phase;
    return half <= sae ? half : sae + step_delay(T_SENSE, VT_SENSE, N_SENSE, TEMPCO_SENSE, vdd, temp);
  endfunction

  // Output latch settled: the later of SAE opening it and the rail's edge through the mux.
  function automatic real latch_time(input real vdd, input real temp, input real high_phase);
    real opened, passed;
    opened = step_delay(T_SAE, VT_SAE, N_SAE, TEMPCO_SAE, vdd, temp) + step_delay(T_OPEN, VT_OPEN, N_OPEN, TEMPCO_OPEN, vdd, temp);
    passed = rail_time(vdd, temp, high_phase) + step_delay(T_MUX, VT_MUX, N_MUX, TEMPCO_MUX, vdd, temp) + step_delay(T_LATCH, VT_LATCH, N_LATCH, TEMPCO_LATCH, vdd, temp);
    return opened > passed ? opened : passed;
  endfunction

  function automatic real access_time(input real vdd, input real temp, input real high_phase);
    return latch_time(vdd, temp, high_phase) + step_delay(T_SHIFT, VT_SHIFT, N_SHIFT, TEMPCO_SHIFT, vdd, temp);
  endfunction

  function automatic real work_time_of(input real vdd, input real temp, input real high_phase);
    return latch_time(vdd, temp, high_phase) + step_delay(T_PRECHARGE, VT_PRECHARGE, N_PRECHARGE, TEMPCO_PRECHARGE, vdd, temp);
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
