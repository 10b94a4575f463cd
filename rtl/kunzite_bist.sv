// March C- self-test of Kunzite-SRAM

module kunzite_bist (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  output logic       mem_en,
  output logic       mem_we,
  output logic       mem_oe,
  output logic [5:0] mem_a,
  output logic [3:0] mem_d,
  input  logic [3:0] mem_q,
  output logic       done,
  output logic       pass,
  output logic       fail
);

  typedef enum logic [1:0] {WAIT, RUN, DRAIN, FINISHED} phase_t;

  phase_t     phase;
  logic [1:0] background;
  logic [2:0] element;
  logic [5:0] count;
  logic       step;
  logic       error;

  // Expected data of the reads in flight
  logic       read_launched, read_sensed;
  logic [3:0] expect_launched, expect_sensed;

  // Decode the current operation
  logic       single, writes, inverse, descending, last;
  logic [3:0] pattern, data;

  always_comb begin
    single     = (element == 3'd0) || (element == 3'd5);
    writes     = (element == 3'd0) || step;
    inverse    = ((element == 3'd2) || (element == 3'd4)) ^ step;
    descending = (element == 3'd3) || (element == 3'd4);
    last       = (background == 2'd2) && (element == 3'd5) && (count == 6'd63);

    case (background)
      2'd0:    pattern = 4'b0000;
      2'd1:    pattern = 4'b0101;
      default: pattern = 4'b0011;
    endcase
    data = pattern ^ {4{inverse}};
  end

  // Launch and sample on the falling edge. The macro latches its inputs at the rising edge
  // half a cycle later and drives Q after the next falling edge, so a read is compared two
  // falling edges after its launch.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase           <= WAIT;
      background      <= 2'd0;
      element         <= 3'd0;
      count           <= 6'd0;
      step            <= 1'b0;
      error           <= 1'b0;
      read_launched   <= 1'b0;
      read_sensed     <= 1'b0;
      expect_launched <= 4'd0;
      expect_sensed   <= 4'd0;
      mem_en          <= 1'b0;
      mem_we          <= 1'b0;
      mem_oe          <= 1'b0;
      mem_a           <= 6'd0;
      mem_d           <= 4'd0;
      done            <= 1'b0;
      pass            <= 1'b0;
      fail            <= 1'b0;
    end else begin
      // Shift the read pipeline
      read_sensed   <= read_launched;
      expect_sensed <= expect_launched;
      read_launched <= 1'b0;

      // Compare the read launched two edges ago. An unknown Q takes the else branch, so
      // a word that the model marks X counts as a failure in simulation.
      if (read_sensed) begin
        if (mem_q == expect_sensed)
          error <= error;
        else
          error <= 1'b1;
      end

      case (phase)
        // Launch the idle cycle that sets the macro's control latches
        WAIT: begin
          mem_en <= 1'b0;
          if (start) begin
            mem_oe <= 1'b1;
            phase  <= RUN;
          end
        end

        RUN: begin
          // Launch one operation
          mem_en          <= 1'b1;
          mem_we          <= writes;
          mem_a           <= descending ? ~count : count;
          mem_d           <= data;
          read_launched   <= !writes;
          expect_launched <= data;

          // Step to the next operation
          if (!single && !step) begin
            step <= 1'b1;
          end else begin
            step  <= 1'b0;
            count <= count + 6'd1;
            if (count == 6'd63) begin
              element <= (element == 3'd5) ? 3'd0 : element + 3'd1;
              if (element == 3'd5)
                background <= background + 2'd1;
            end
          end

          if (last)
            phase <= DRAIN;
        end

        // Wait for the last two reads, then report
        DRAIN: begin
          mem_en <= 1'b0;
          mem_we <= 1'b0;
          if (!read_launched && !read_sensed) begin
            mem_oe <= 1'b0;
            done   <= 1'b1;
            pass   <= !error;
            fail   <= error;
            phase  <= FINISHED;
          end
        end

        // Hold the verdict until reset
        FINISHED: ;
      endcase
    end
  end

endmodule
