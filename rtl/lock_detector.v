// ----------------------------------------------------------------------------
// lock_detector.v  lock detector top level with input and output cells
// ----------------------------------------------------------------------------

`default_nettype none

module lock_detector (
  input  wire       BEAT_I,
  input  wire       BEAT_Q,
  input  wire       REFCLK,
  input  wire       RST_N,
  output wire [1:0] BAND,
  output wire       LD,
  output wire       MP_N,
  output wire       OL,
  output wire [1:0] REV
);

  wire       beatf;
  wire       beatfq;
  wire [1:0] band;
  wire       mp;

  // ---------------------------------------------------------------- beat inputs
  // the Schmitt triggers invert both beats, which leaves the sampled sign unchanged
  (* dont_touch = "true" *) hv_schmitt_inv_1 schmitt_beat_i (.A(BEAT_I), .Y(beatf));
  (* dont_touch = "true" *) hv_schmitt_inv_1 schmitt_beat_q (.A(BEAT_Q), .Y(beatfq));

  lock_detector_core core (
    .BEATF  (beatf),
    .BEATFQ (beatfq),
    .REFCLK (REFCLK),
    .RST_N  (RST_N),
    .BAND   (band),
    .LD     (LD),
    .MP     (mp),
    .OL     (OL)
  );

  // ---------------------------------------------------------------- output drivers
  (* dont_touch = "true" *) hv_buf_2 band_driver_0 (.A(band[0]), .X(BAND[0]));
  (* dont_touch = "true" *) hv_buf_2 band_driver_1 (.A(band[1]), .X(BAND[1]));
  (* dont_touch = "true" *) hv_inv_4 mp_driver     (.A(mp),      .Y(MP_N));

  // ---------------------------------------------------------------- revision
  (* dont_touch = "true" *) hv_tiehi revision_0 (.L_HI(REV[0]));
  (* dont_touch = "true" *) hv_tielo revision_1 (.L_LO(REV[1]));

endmodule

`default_nettype wire
