// ----------------------------------------------------------------------------
// tb_lock_detector.v  self-checking bench of the lock detector
// ----------------------------------------------------------------------------

`timescale 1ns/1ps
`default_nettype none

module tb_lock_detector;

  // ---------------------------------------------------------------- timing
  // Stimuli move 14 ns after a rising REFCLK edge, 4 ns after the falling
  // one, to stay clear of both. Outputs are read 5 ns after the edge that
  // moves them, which leaves room for cell delays of about 1.5 ns.
  localparam real    REF_HALF     = 10.0;
  localparam real    GRID         = 14.0;
  localparam real    SETTLE       = 5.0;
  localparam real    BEAT_QUARTER = 100.0;
  localparam real    WATCHDOG     = 200000.0;
  localparam integer SHOWN        = 20;
  localparam [1:0]   REVISION     = 2'b01;

  // ---------------------------------------------------------------- design under test
  // The cases are written for the core's view of the beats. The Schmitt
  // triggers of the top level invert BEAT_I and BEAT_Q, so the bench drives
  // them inverted.
  reg        BEATF  = 1'b0;
  reg        BEATFQ = 1'b0;
  reg        REFCLK = 1'b0;
  reg        RST_N  = 1'b1;
  wire [1:0] BAND;
  wire       LD;
  wire       MP_N;
  wire       OL;
  wire [1:0] REV;

  lock_detector dut (
    .BEAT_I (~BEATF),
    .BEAT_Q (~BEATFQ),
    .REFCLK (REFCLK),
    .RST_N  (RST_N),
    .BAND   (BAND),
    .LD     (LD),
    .MP_N   (MP_N),
    .OL     (OL),
    .REV    (REV)
  );

  always #(REF_HALF) REFCLK = ~REFCLK;

  // ---------------------------------------------------------------- bookkeeping
  integer    errors      = 0;
  integer    case_errors = 0;
  integer    ref_edge    = 0;
  integer    mark        = 0;
  realtime   case_start  = 0.0;
  reg  [1:0] band_expect = 2'd0;
  reg        ld_expect   = 1'b0;
  reg        watch_beat  = 1'b0;
  reg        watch_ol    = 1'b0;

  always @(posedge REFCLK) ref_edge <= ref_edge + 1;

  task automatic fail(input string message);
    begin
      errors = errors + 1;
      if (errors <= SHOWN)
        $display("  error at %0.1f ns: %s", $realtime, message);
    end
  endtask

  // ---------------------------------------------------------------- checks
  task automatic check_beat(input string where);
    begin
      if (BAND !== band_expect || LD !== ld_expect || MP_N !== ld_expect || REV !== REVISION)
        fail($sformatf("%s: BAND %b LD %b MP_N %b REV %b, expected %b %b %b %b",
                       where, BAND, LD, MP_N, REV, band_expect, ld_expect, ld_expect, REVISION));
    end
  endtask

  task automatic check_ol(input reg level, input string where);
    begin
      if (OL !== level)
        fail($sformatf("%s: OL %b, expected %b", where, OL, level));
    end
  endtask

  // BAND, LD, MP_N and REV are checked after every REFCLK edge once a reset
  // has been applied. OL is checked for X there, and for a low level only
  // while watch_ol is set.
  always @(posedge REFCLK) begin
    #(SETTLE);
    if (watch_beat) check_beat("REFCLK watch");
    if (watch_beat && ^OL === 1'bx) fail($sformatf("REFCLK watch: OL %b", OL));
    if (watch_ol) check_ol(1'b0, "REFCLK watch");
  end

  // ---------------------------------------------------------------- stimulus steps
  task automatic align;
    begin
      @(posedge REFCLK);
      #(GRID);
    end
  endtask

  task automatic wait_edge(input integer count);
    begin
      wait (ref_edge == mark + count);
    end
  endtask

  task automatic assert_reset;
    begin
      align;
      RST_N       = 1'b0;
      band_expect = 2'd0;
      ld_expect   = 1'b0;
      watch_beat  = 1'b1;

      #(SETTLE);
      check_beat("reset asserted");
      check_ol(1'b0, "reset asserted");
    end
  endtask

  task automatic release_reset;
    begin
      align;
      RST_N = 1'b1;
      mark  = ref_edge;
    end
  endtask

  task automatic reset_pulse;
    begin
      assert_reset;
      #(BEAT_QUARTER - SETTLE);
      release_reset;
    end
  endtask

  // One BEATF period from the middle of its low phase. BEATFQ moves a quarter
  // period before the rising edge, band and ld are expected to take
  // band_after and ld_after at that edge.
  task automatic beat(input reg quadrature, input [1:0] band_after, input reg ld_after);
    begin
      BEATFQ = quadrature;

      #(BEAT_QUARTER - SETTLE);
      check_beat("before rising BEATF");

      #(SETTLE);
      BEATF       = 1'b1;
      mark        = ref_edge;
      band_expect = band_after;
      ld_expect   = ld_after;

      #(SETTLE);
      check_beat("after rising BEATF");

      #(2.0 * BEAT_QUARTER - SETTLE);
      BEATF = 1'b0;
      mark  = ref_edge;

      #(SETTLE);
      check_beat("after falling BEATF");

      #(BEAT_QUARTER - SETTLE);
    end
  endtask

  // ---------------------------------------------------------------- case reports
  task automatic begin_case;
    begin
      case_errors = errors;
      case_start  = $realtime;
    end
  endtask

  task automatic end_case(input string name);
    begin
      $display("case %-48s %s  %7.2f us", name,
               errors == case_errors ? "pass" : "FAIL",
               ($realtime - case_start) / 1000.0);
    end
  endtask

  // ---------------------------------------------------------------- cases
  integer k;
  integer i;

  initial begin
    // a  releasing edges, then 1, 1, 0
    begin_case;
    reset_pulse;
    beat(1'b0, 2'd0, 1'b0);
    beat(1'b0, 2'd0, 1'b0);
    beat(1'b1, 2'd1, 1'b0);
    beat(1'b1, 2'd2, 1'b0);
    beat(1'b0, 2'd2, 1'b1);
    beat(1'b1, 2'd2, 1'b1);
    end_case("a  releasing edges, then search 1 1 0");

    // b  search ending in each band
    begin_case;
    for (k = 0; k < 4; k = k + 1) begin
      reset_pulse;
      beat(1'b1, 2'd0, 1'b0);
      beat(1'b1, 2'd0, 1'b0);
      for (i = 1; i <= k; i = i + 1)
        beat(1'b1, i, 1'b0);
      beat(1'b0, k, 1'b1);
      beat(1'b1, k, 1'b1);
      beat(1'b0, k, 1'b1);
    end
    end_case("b  search ending in bands 0 1 2 3");

    // c  BEATFQ held high
    begin_case;
    BEATFQ = 1'b1;
    reset_pulse;
    beat(1'b1, 2'd0, 1'b0);
    beat(1'b1, 2'd0, 1'b0);
    beat(1'b1, 2'd1, 1'b0);
    beat(1'b1, 2'd2, 1'b0);
    beat(1'b1, 2'd3, 1'b0);
    beat(1'b1, 2'd3, 1'b1);
    beat(1'b1, 2'd3, 1'b1);
    end_case("c  BEATFQ held high, lock in band 3");

    // d  beat stopping after lock
    begin_case;
    reset_pulse;
    watch_ol = 1'b1;
    beat(1'b0, 2'd0, 1'b0);
    beat(1'b0, 2'd0, 1'b0);
    beat(1'b1, 2'd1, 1'b0);
    beat(1'b0, 2'd1, 1'b1);
    beat(1'b1, 2'd1, 1'b1);
    beat(1'b0, 2'd1, 1'b1);

    wait_edge(65);
    #(SETTLE);
    check_ol(1'b0, "65th REFCLK edge after last beat");
    watch_ol = 1'b0;
    #(2.0 * REF_HALF - 2.0 * SETTLE);
    check_ol(1'b0, "before 66th REFCLK edge after last beat");

    wait_edge(66);
    #(SETTLE);
    check_ol(1'b1, "66th REFCLK edge after last beat");

    wait_edge(136);
    #(SETTLE);
    check_ol(1'b1, "136th REFCLK edge after last beat");

    align;
    BEATF = 1'b1;
    mark  = ref_edge;

    wait_edge(2);
    #(SETTLE);
    check_ol(1'b1, "2nd REFCLK edge after new beat");
    #(2.0 * REF_HALF - 2.0 * SETTLE);
    check_ol(1'b1, "before 3rd REFCLK edge after new beat");

    wait_edge(3);
    #(SETTLE);
    check_ol(1'b0, "3rd REFCLK edge after new beat");
    check_beat("3rd REFCLK edge after new beat");

    align;
    BEATF = 1'b0;
    end_case("d  beat stopping after lock, OL");

    // e  reset during a search
    begin_case;
    reset_pulse;
    beat(1'b1, 2'd0, 1'b0);
    beat(1'b1, 2'd0, 1'b0);
    beat(1'b1, 2'd1, 1'b0);
    beat(1'b1, 2'd2, 1'b0);

    // hold BEATF low until OL rises, so the reset below has OL to clear
    wait_edge(66);
    #(SETTLE);
    check_ol(1'b1, "66th REFCLK edge before reset");

    assert_reset;
    beat(1'b1, 2'd0, 1'b0);
    release_reset;
    beat(1'b1, 2'd0, 1'b0);
    beat(1'b1, 2'd0, 1'b0);
    beat(1'b1, 2'd1, 1'b0);
    beat(1'b0, 2'd1, 1'b1);
    beat(1'b1, 2'd1, 1'b1);
    end_case("e  reset in band 2, then a new search");

    // f  no beat after reset
    // BEATF must stay low here. The beat synchroniser resets to 0, so a high
    // BEATF at release counts as a beat edge and moves OL to the 68th edge.
    begin_case;
    reset_pulse;

    wait_edge(64);
    #(SETTLE);
    check_ol(1'b0, "64th REFCLK edge after reset release");
    #(2.0 * REF_HALF - 2.0 * SETTLE);
    check_ol(1'b0, "before 65th REFCLK edge after reset release");

    wait_edge(65);
    #(SETTLE);
    check_ol(1'b1, "65th REFCLK edge after reset release");

    wait_edge(135);
    #(SETTLE);
    check_ol(1'b1, "135th REFCLK edge after reset release");
    check_beat("135th REFCLK edge after reset release");
    end_case("f  no beat after reset, OL");

    // result
    if (errors == 0) begin
      $display("TB PASS");
      $finish(0);
    end else begin
      $display("TB FAIL %0d errors", errors);
      $fatal(0);
    end
  end

  // ---------------------------------------------------------------- watchdog
  initial begin
    #(WATCHDOG);
    fail("watchdog, the cases did not finish");
    $display("TB FAIL %0d errors", errors);
    $fatal(0);
  end

endmodule

`default_nettype wire
