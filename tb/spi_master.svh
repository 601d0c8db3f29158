// SPI MASTER
// Mode 0, MSB first. Needs clk, spi_* and sclk_half in the including module.
// A frame starts frame_delay after a falling clk edge. With no delay and
// sclk_half a whole number of clock periods, every sclk edge lands between
// rising clk edges. A delay just over half a period puts each edge just
// after a rising clk edge, the slowest case for the synchronisers.

int  miso_unknown = 0;
real frame_delay = 0.0;

task automatic spi_frame(input logic [15:0] bits, input int length, output logic [15:0] answer);
  answer = 16'h0000;
  @(negedge clk);
  #(frame_delay);
  spi_csn = 1'b0;
  for (int i = length - 1; i >= 0; i--) begin
    spi_mosi = bits[i];
    #(sclk_half);
    spi_sclk = 1'b1;
    if ($isunknown(spi_miso)) miso_unknown++;
    answer = {answer[14:0], spi_miso};
    #(sclk_half);
    spi_sclk = 1'b0;
  end
  #(sclk_half);
  spi_csn  = 1'b1;
  spi_mosi = 1'b0;
  #(2 * sclk_half);
endtask

task automatic spi_command(input logic [7:0] command);
  logic [15:0] ignored;
  spi_frame({8'h00, command}, 8, ignored);
endtask

task automatic spi_status(output logic [7:0] status);
  logic [15:0] answer;
  spi_frame(16'h0000, 8, answer);
  status = answer[7:0];
endtask
