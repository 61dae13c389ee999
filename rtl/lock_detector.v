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

  // No net is named as a port in another case, because the netlists that
  // LVS compares are SPICE, which ignores case.
  wire       beatf;
  wire       beatfq;
  wire [1:0] core_band;
  wire       mp;

  // The explicit cells carry dont_touch as a number, because OpenROAD's
  // Verilog reader takes the value as an integer and stops on a string.

  // ---------------------------------------------------------------- beat inputs
  // the Schmitt triggers invert both beats, which leaves the sampled sign unchanged
  (* dont_touch = 1 *) hv_schmitt_inv_1 schmitt_beat_i (.A(BEAT_I), .Y(beatf));
  (* dont_touch = 1 *) hv_schmitt_inv_1 schmitt_beat_q (.A(BEAT_Q), .Y(beatfq));

  lock_detector_core core (
    .BEATF  (beatf),
    .BEATFQ (beatfq),
    .REFCLK (REFCLK),
    .RST_N  (RST_N),
    .BAND   (core_band),
    .LD     (LD),
    .MP     (mp),
    .OL     (OL)
  );

  // ---------------------------------------------------------------- output drivers
  (* dont_touch = 1 *) hv_buf_2 band_driver_0 (.A(core_band[0]), .X(BAND[0]));
  (* dont_touch = 1 *) hv_buf_2 band_driver_1 (.A(core_band[1]), .X(BAND[1]));
  (* dont_touch = 1 *) hv_inv_4 mp_driver     (.A(mp),           .Y(MP_N));

  // ---------------------------------------------------------------- revision
  (* dont_touch = 1 *) hv_tiehi revision_0 (.L_HI(REV[0]));
  (* dont_touch = 1 *) hv_tielo revision_1 (.L_LO(REV[1]));

endmodule

`default_nettype wire
