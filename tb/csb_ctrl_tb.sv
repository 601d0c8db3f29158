// Self-checking bench of csb_ctrl and the receiver model it configures.
`timescale 1ns / 1ps

module csb_ctrl_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        spi_sclk = 1'b0;
  logic        spi_csn = 1'b1;
  logic        spi_mosi = 1'b0;
  logic        spi_miso;
  logic [14:0] code;
  real         sclk_half = 80.0;        // clk/8

  csb_ctrl dut (.*);
  easel_octet_model model (.code(code));

  always #10 clk = ~clk;

  `include "spi_master.svh"

  `include "checks.svh"

  task automatic check_code(input string what, input int expected);
    check($sformatf("%s, code %0d (expected %0d)", what, code, expected), code === 15'(expected));
  endtask

  task automatic check_status(input string what, input logic [7:0] expected);
    logic [7:0] status;
    spi_status(status);
    check($sformatf("%s, status 8'h%h (expected 8'h%h)", what, status, expected), status === expected);
  endtask

  // The code may move only once the frame is over
  int moves_in_frame = 0;
  always @(code) if (!spi_csn) moves_in_frame++;

  // SEQUENCE
  int   code_h3_1, code_h3_5, code_deep;
  real  gain_h3_1, gain_h3_5, gain_deep, gain_again;
  logic [15:0] ignored;

  initial begin
    if (!$value$plusargs("code_h3_1=%d", code_h3_1) || !$value$plusargs("code_h3_5=%d", code_h3_5) ||
        !$value$plusargs("code_deep=%d", code_deep)) begin
      $display("FAIL: +code_h3_1, +code_h3_5 and +code_deep are needed");
      $display("csb_ctrl_tb: 0 checks, 1 failures");
      $finish;
    end

    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    // Modes
    check_code("after reset", code_h3_1);
    check_status("after reset", 8'h00);
    gain_h3_1 = model.gain_db(605e6);

    spi_command(8'h81);
    check_code("write H3 = 5", code_h3_5);
    check_status("after the H3 = 5 write", 8'h01);
    gain_h3_5 = model.gain_db(605e6);
    check($sformatf("605 MHz gain %.2f dB at H3 = 1 and %.2f dB at H3 = 5, a fall of %.2f dB (at least 5)",
                    gain_h3_1, gain_h3_5, gain_h3_1 - gain_h3_5), gain_h3_1 - gain_h3_5 >= 5.0);

    spi_command(8'h82);
    check_code("write deep", code_deep);
    check_status("after the deep write", 8'h02);
    gain_deep = model.gain_db(605e6);
    check($sformatf("605 MHz gain %.2f dB at H3 = 1 and %.2f dB deep, a fall of %.2f dB (at least 10)",
                    gain_h3_1, gain_deep, gain_h3_1 - gain_deep), gain_h3_1 - gain_deep >= 10.0);

    spi_command(8'h80);
    check_code("write H3 = 1", code_h3_1);
    check_status("after the H3 = 1 write", 8'h00);
    gain_again = model.gain_db(605e6);
    check($sformatf("605 MHz gain back to %.2f dB at H3 = 1", gain_again), gain_again == gain_h3_1);

    // Unknown modes
    spi_command(8'h81);
    for (int mode = 3; mode < 16; mode++) begin
      spi_command(8'h80 | 8'(mode));
      check_code($sformatf("unknown mode %0d refused", mode), code_h3_5);
    end
    check_status("refused flag after unknown modes", 8'h81);
    check_status("refused flag cleared by the read", 8'h01);

    // Frames of the wrong length
    spi_frame(16'h0040, 7, ignored);
    check_code("7-bit write of H3 = 1 refused", code_h3_5);
    check_status("refused flag after a 7-bit frame", 8'h81);
    spi_frame(16'h0100, 9, ignored);
    check_code("9-bit write of H3 = 1 refused", code_h3_5);
    check_status("refused flag after a 9-bit frame", 8'h81);
    spi_frame(16'h8000, 16, ignored);
    check_code("16-bit write of H3 = 1 refused", code_h3_5);
    check_status("refused flag after a 16-bit frame", 8'h81);
    spi_frame(16'h0000, 0, ignored);
    check_status("refused flag after a frame with no clocks", 8'h81);

    // Reserved bits
    for (int bit_index = 4; bit_index < 7; bit_index++) begin
      spi_command(8'h80 | (8'h01 << bit_index));
      check_code($sformatf("write of H3 = 1 with reserved bit %0d refused", bit_index), code_h3_5);
      check_status($sformatf("refused flag after reserved bit %0d", bit_index), 8'h81);
    end
    spi_command(8'h01);
    check_code("read with a mode field refused", code_h3_5);
    check_status("refused flag after a read with a mode field", 8'h81);
    check_status("refused flag cleared", 8'h01);

    // Fastest sclk with every edge just after a rising clk edge
    frame_delay = 10.5;
    spi_command(8'h81);
    check_code("write H3 = 5 with late sclk edges", code_h3_5);
    check_status("read with late sclk edges", 8'h01);
    spi_command(8'h80);
    check_code("write H3 = 1 with late sclk edges", code_h3_1);
    frame_delay = 0.0;

    // Slower sclk off the clock grid
    sclk_half = 233.7;
    spi_command(8'h80);
    check_code("write H3 = 1 at a slow sclk", code_h3_1);
    check_status("after the slow write", 8'h00);
    sclk_half = 80.0;

    check($sformatf("code moved %0d times inside a frame", moves_in_frame), moves_in_frame == 0);
    check($sformatf("miso unknown at %0d sclk edges", miso_unknown), miso_unknown == 0);

    $display("csb_ctrl_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
