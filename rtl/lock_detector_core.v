// ----------------------------------------------------------------------------
// lock_detector_core.v  band search, lock detect and beat-edge counter
// ----------------------------------------------------------------------------

`default_nettype none

module lock_detector_core (
  input  wire       BEATF,
  input  wire       BEATFQ,
  input  wire       REFCLK,
  input  wire       RST_N,
  output wire [1:0] BAND,
  output wire       LD,
  output wire       MP,
  output wire       OL
);

  // ---------------------------------------------------------------- reset release
  // RST_N is asserted at once and released through two stages in each domain
  reg [1:0] beat_reset;
  reg [1:0] ref_reset;

  always @(posedge BEATF or negedge RST_N)
    if (!RST_N) beat_reset <= 2'b00;
    else        beat_reset <= {beat_reset[0], 1'b1};

  always @(posedge REFCLK or negedge RST_N)
    if (!RST_N) ref_reset <= 2'b00;
    else        ref_reset <= {ref_reset[0], 1'b1};

  wire beat_rst_n = beat_reset[1];
  wire ref_rst_n  = ref_reset[1];

  // ---------------------------------------------------------------- band search
  // band and ld read BEATFQ at the edge that samples it
  reg [1:0] band;
  reg       ld;

  always @(posedge BEATF or negedge beat_rst_n)
    if (!beat_rst_n) begin
      band <= 2'd0;
      ld   <= 1'b0;
    end else if (!ld) begin
      if (BEATFQ && band != 2'd3) band <= band + 2'd1;
      else                        ld   <= 1'b1;
    end

  // ---------------------------------------------------------------- beat-edge counter
  reg [2:0] beat_sync;
  reg [5:0] count;
  reg       ol;

  wire beat_edge = beat_sync[1] ^ beat_sync[2];

  always @(posedge REFCLK or negedge ref_rst_n)
    if (!ref_rst_n) begin
      beat_sync <= 3'b000;
      count     <= 6'd0;
      ol        <= 1'b0;
    end else begin
      beat_sync <= {beat_sync[1:0], BEATF};
      if (beat_edge)          count <= 6'd0;
      else if (count != 6'd63) count <= count + 6'd1;
      ol <= !beat_edge && count[5:1] == 5'b11111;
    end

  // ---------------------------------------------------------------- outputs
  assign BAND = band;
  assign LD   = ld;
  assign MP   = !ld;
  assign OL   = ol;

endmodule

`default_nettype wire
