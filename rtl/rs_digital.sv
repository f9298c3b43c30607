// retime-sigma calibration logic
`timescale 1ns/1ps

module rs_digital (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       early,
  output logic [5:0] trim,
  output logic       int_rst,
  output logic       cal_done
);

  // A trial trim reaches the line just after the edge that sets it and settles within 4 ns. The next edge
  // launches the first span on the new trim, EARLY gives its result a fixed delay after the edge after that,
  // and the third edge decides on it.
  localparam int BIT_CYCLES = 3;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [2:0] bit_index;
  logic [1:0] cycle;

  // Release reset synchronously
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Search the trim from the MSB
  // EARLY high means the line is fast, and a higher code is faster still, so the trial bit is cleared.
  // EARLY changes a fixed delay after tap 0, well inside the period, so the trim flops take it directly.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trim      <= 6'b100000;
      bit_index <= 3'd5;
      cycle     <= 2'd0;
      cal_done  <= 1'b0;
    end else if (!cal_done) begin
      if (cycle != 2'(BIT_CYCLES - 1)) begin
        cycle <= cycle + 2'd1;
      end else begin
        cycle <= 2'd0;
        if (early) trim[bit_index] <= 1'b0;
        if (bit_index == 3'd0) begin
          cal_done <= 1'b1;
        end else begin
          trim[bit_index - 3'd1] <= 1'b1;
          bit_index              <= bit_index - 3'd1;
        end
      end
    end

  assign int_rst = !cal_done;

endmodule
