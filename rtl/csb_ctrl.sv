// SPI slave holding the network's mode and driving its code pins.
module csb_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        spi_sclk,
  input  logic        spi_csn,
  input  logic        spi_mosi,
  output logic        spi_miso,
  output logic [14:0] code
);

  `include "csb_modes.svh"

  localparam int FRAME_BITS = 8;

  // RESET
  // rst_n clears at once and is released on a clock edge through two flops.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // SYNCHRONISERS
  logic [1:0] sclk_sync, csn_sync, mosi_sync;
  logic       sclk_last, csn_last;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sclk_sync <= 2'b00;
      csn_sync  <= 2'b11;
      mosi_sync <= 2'b00;
      sclk_last <= 1'b0;
      csn_last  <= 1'b1;
    end else begin
      sclk_sync <= {sclk_sync[0], spi_sclk};
      csn_sync  <= {csn_sync[0], spi_csn};
      mosi_sync <= {mosi_sync[0], spi_mosi};
      sclk_last <= sclk_sync[1];
      csn_last  <= csn_sync[1];
    end

  logic sclk_rise, sclk_fall, frame_start, frame_end, selected;

  assign sclk_rise   =  sclk_sync[1] & ~sclk_last;
  assign sclk_fall   = ~sclk_sync[1] &  sclk_last;
  assign frame_start = ~csn_sync[1]  &  csn_last;
  assign frame_end   =  csn_sync[1]  & ~csn_last;
  assign selected    = ~csn_sync[1];

  // MODE AND STATUS
  logic [3:0] mode;
  logic       refused;                  // sticky, cleared by a read
  logic [7:0] status;

  assign status = {refused, 3'b000, mode};

  // SHIFT REGISTERS
  logic [7:0] received, sending;
  logic [3:0] count;                    // sclk rising edges, saturates at 15

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      received <= 8'h00;
      sending  <= 8'h00;
      count    <= 4'd0;
    end else if (frame_start) begin
      received <= 8'h00;
      sending  <= status;
      count    <= 4'd0;
    end else if (selected) begin
      if (sclk_rise) begin
        received <= {received[6:0], mosi_sync[1]};
        if (count != 4'hf) count <= count + 4'd1;
      end
      if (sclk_fall) sending <= {sending[6:0], 1'b0};
    end else begin
      sending <= 8'h00;
    end

  assign spi_miso = sending[7];

  // COMMAND
  logic       write, well_formed, write_accepted, read_accepted;
  logic [3:0] field;

  assign write          = received[7];
  assign field          = received[3:0];
  assign well_formed    = count == 4'(FRAME_BITS) && received[6:4] == 3'b000;
  assign write_accepted = well_formed &&  write && mode_known(field);
  assign read_accepted  = well_formed && !write && field == 4'd0;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      mode    <= MODE_RESET;
      code    <= mode_code(MODE_RESET);
      refused <= 1'b0;
    end else if (frame_end) begin
      if (write_accepted) begin
        mode <= field;
        code <= mode_code(field);
      end
      if (read_accepted)        refused <= 1'b0;
      else if (!write_accepted) refused <= 1'b1;
    end

endmodule
