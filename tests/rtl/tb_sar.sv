// SAR search against a monotonic line
`timescale 1ns/1ps

module tb_sar;

  localparam real PERIOD_NS       = 6.25;
  localparam real EARLY_DELAY_NS  = 1.5;
  localparam int  CYCLES_EXPECTED = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       early = 1'b0;
  logic [5:0] trim;
  logic       int_rst;
  logic       cal_done;

  logic [5:0] launched = 6'd0;
  int         true_code;
  int         failures = 0;
  int         passes = 0;

  rs_digital dut (.clk, .rst_n, .early, .trim, .int_rst, .cal_done);

  always #(PERIOD_NS / 2) clk = ~clk;

  // Model the line and the early-late flop
  // The edge launched at a clock edge runs on the trim set at the edge before. Its span is judged at tap 0
  // of the next period, and the line is fast above its true code.
  always @(posedge clk) begin
    early    <= #(EARLY_DELAY_NS) (launched > true_code);
    launched <= trim;
  end

  task automatic run_case(input int code);
    int cycles;
    true_code = code;
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    if (trim != 6'b100000 || !int_rst || cal_done) begin
      $display("FAIL code %0d: trim %b, int_rst %0b, cal_done %0b in reset", code, trim, int_rst, cal_done);
      failures++;
    end
    #1 rst_n = 1'b1;
    cycles = 0;
    while (!cal_done && cycles < 200) begin
      @(posedge clk);
      #0.1;
      cycles++;
      if (!cal_done && !int_rst) begin
        $display("FAIL code %0d: INT_RST low before CAL_DONE at cycle %0d", code, cycles);
        failures++;
      end
    end
    if (cal_done && trim == code && cycles == CYCLES_EXPECTED && !int_rst) begin
      $display("pass code %0d: trim %0d after %0d cycles", code, trim, cycles);
      passes++;
    end else begin
      $display("FAIL code %0d: trim %0d, cal_done %0b, int_rst %0b after %0d cycles (expected %0d)",
               code, trim, cal_done, int_rst, cycles, CYCLES_EXPECTED);
      failures++;
    end

    // Check that the trim stays frozen after calibration, whatever EARLY does
    true_code = 63 - code;
    repeat (20) @(posedge clk);
    if (trim != code || !cal_done || int_rst) begin
      $display("FAIL code %0d: trim moved to %0d after CAL_DONE", code, trim);
      failures++;
    end
  endtask

  initial begin
    run_case(0);
    run_case(1);
    run_case(31);
    run_case(32);
    run_case(62);
    run_case(63);
    $display("%0d passed, %0d failed", passes, failures);
    $finish;
  end

endmodule
