// Reset test of csb_ctrl: every output known and the H3 = 1 code in force.
`timescale 1ns / 1ps

module csb_ctrl_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n;                   // unknown until the first assertion
  logic        spi_sclk = 1'b0;
  logic        spi_csn = 1'b1;
  logic        spi_mosi = 1'b0;
  logic        spi_miso;
  logic [14:0] code;
  real         sclk_half = 80.0;

  csb_ctrl dut (.*);

  always #10 clk = ~clk;

  `include "spi_master.svh"

  `include "checks.svh"

  int code_h3_1;
  logic [15:0] unknown_pins = 16'h0000;  // {spi_miso, code}, set once seen unknown

  function automatic logic [15:0] unknown_now();
    logic [15:0] pins;
    pins = {spi_miso, code};
    for (int i = 0; i < 16; i++) unknown_now[i] = $isunknown(pins[i]);
  endfunction

  // Watches every output over a number of clock periods
  task automatic watch(input string what, input int periods);
    logic [15:0] seen = 16'h0000;
    logic        held = 1'b1;
    repeat (periods) begin
      @(negedge clk);
      seen |= unknown_now();
      held &= code === 15'(code_h3_1);
    end
    unknown_pins |= seen;
    check($sformatf("%s: outputs unknown over %0d periods 16'b%b", what, periods, seen), seen == 16'h0000);
    check($sformatf("%s: code held at %0d (H3 = 1)", what, code_h3_1), held);
  endtask

  // SEQUENCE
  initial begin
    if (!$value$plusargs("code_h3_1=%d", code_h3_1)) begin
      $display("FAIL: +code_h3_1 is needed");
      $display("csb_ctrl_reset_tb: 0 checks, 1 failures, 16 unknown outputs");
      $finish;
    end

    // Power-up with reset asserted and SPI idle
    #1 rst_n = 1'b0;
    #4;
    unknown_pins |= unknown_now();
    check($sformatf("in reset before the first clock edge: outputs unknown 16'b%b", unknown_now()),
          unknown_now() == 16'h0000);
    watch("in reset", 5);

    // Release off the clock edge
    #3 rst_n = 1'b1;
    watch("after reset, SPI idle", 200);

    // Reset in the middle of a write of H3 = 5
    spi_command(8'h81);
    check($sformatf("H3 = 5 written, code %0d", code), code !== 15'(code_h3_1));
    spi_csn = 1'b0;
    #(sclk_half) spi_sclk = 1'b1;
    #(sclk_half) spi_sclk = 1'b0;
    #3 rst_n = 1'b0;
    #1;
    check($sformatf("1 ns after reset is asserted again: code %0d (expected %0d)", code, code_h3_1),
          code === 15'(code_h3_1));
    unknown_pins |= unknown_now();
    spi_csn = 1'b1;
    watch("in the second reset", 5);
    #7 rst_n = 1'b1;
    watch("after the second reset", 50);

    $display("csb_ctrl_reset_tb: %0d checks, %0d failures, %0d unknown outputs",
             checks, failures, $countones(unknown_pins));
    $finish;
  end

endmodule
