// ----------------------------------------------------------------------------
// controller_tb.sv  Controller test around a behavioural zoom loop
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module controller_tb;

  // --------------------------------------------------------------------------
  // Cycle timing, ns
  // --------------------------------------------------------------------------
  localparam int STROBE_DELAY = 20;
  localparam int CTL_DELAY    = 380;
  localparam int PRE_REST     = 600;
  localparam int PH1_REST     = 4000;
  localparam int PH2_LENGTH   = 5000;

  // --------------------------------------------------------------------------
  // Loop scaling
  // --------------------------------------------------------------------------
  // The loop runs in integers with X in hundredths, y1 in units of
  // a1*dV/100 = 0.212 mV and y2 in half that unit, so the comparator input
  // y2 + 2*y1 has the sign of y2 + 4*y1 here. A comparator input of exactly
  // zero (X = 14.19 meets one in cycle 24 of each step) then decides 0, as
  // bs = (y2 + 2*y1 > 0) says, instead of by rounding.
  localparam real Y1_UNIT_MV  = 0.212;
  localparam int  SWING_LIMIT = 188;     // 40 mV

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------
  logic        clk_ctl;
  logic        rst_n;
  logic        start;
  logic        bs;
  logic [4:0]  kb;
  logic        guard;
  logic        pol;
  logic        chop;
  logic        coarse;
  logic        rst1;
  logic        rst2;
  logic        bypass;
  logic        done;
  logic [4:0]  n;
  logic [15:0] x;

  controller dut (.*);

  // --------------------------------------------------------------------------
  // Test state
  // --------------------------------------------------------------------------
  int passed = 0;
  int failed = 0;

  int xc;
  int y1;
  int y2;
  int y1_held;
  int swing;

  bit use_script;
  bit hold_start;
  bit script [0:85];

  bit [24:0] trials_seen;
  int k_a [0:39];
  int k_b [0:39];
  int code_expected;
  int probe_expected;
  int n_expected;
  int sum_a;
  int sum_b;
  int x_expected;
  int errors;
  logic [4:0]  n_held;
  logic [15:0] x_held;

  // --------------------------------------------------------------------------
  // Helpers
  // --------------------------------------------------------------------------
  task automatic expect_value(input string what, input int edge_index,
                              input int got, input int want);
    if (got != want) begin
      errors++;
      if (errors <= 4)
        $display("      edge %0d: %s = %0d, expected %0d", edge_index, what, got, want);
    end
  endtask

  function automatic logic [7:0] control_word();
    return {coarse, bypass, guard, rst1, rst2, pol, chop, done};
  endfunction

  function automatic int decide();
    if (bypass)
      return (y1 > 0) ? 1 : 0;
    return (y2 + 4 * y1 > 0) ? 1 : 0;
  endfunction

  function automatic int step_sum(input bit second, input int code);
    int total = 0;
    for (int i = 0; i < 40; i++)
      if ((second ? k_b[i] : k_a[i]) == code + 1)
        total += 40 - i;
    return total;
  endfunction

  // --------------------------------------------------------------------------
  // Checks after each clk_ctl edge of a conversion
  // --------------------------------------------------------------------------
  task automatic check_edge(input int e, input bit sampled);
    int sar;
    int i;

    if ((^{kb, guard, pol, chop, coarse, rst1, rst2, bypass, done, n, x}) === 1'bx) begin
      errors++;
      if (errors <= 4)
        $display("      edge %0d: unknown output %b %b %b %b", e, kb, control_word(), n, x);
    end

    if (e < 85) begin
      expect_value("n held", e, n, n_held);
      expect_value("x held", e, x, x_held);
    end

    // coarse SAR
    if (e <= 4) begin
      if (e == 0) begin
        code_expected  = 16;
        probe_expected = 16;
      end else begin
        if (!sampled)
          code_expected = code_expected & ~probe_expected;
        probe_expected = probe_expected >> 1;
        code_expected  = code_expected | probe_expected;
      end
      trials_seen[24 - 5 * e -: 5] = kb;
      expect_value("kb", e, kb, code_expected);
      expect_value("controls", e, control_word(), 8'b1110_1000);

    // fine step A
    end else if (e <= 44) begin
      i = e - 5;
      if (i == 0) begin
        sar = sampled ? code_expected : (code_expected & ~probe_expected);
        n_expected = (sar < 1) ? 1 : (sar > 30) ? 30 : sar;
        expect_value("kb", e, kb, n_expected - 1);
        expect_value("controls", e, control_word(), 8'b0001_1000);
      end else begin
        expect_value("kb", e, kb, sampled ? n_expected + 1 : n_expected - 1);
        expect_value("controls", e, control_word(), {5'b0000_0, i == 39, i[0], 1'b0});
      end
      k_a[i] = kb;

    // fine step B, where bs XOR pol selects k
    end else if (e <= 84) begin
      i = e - 45;
      if (i == 0) begin
        expect_value("kb", e, kb, n_expected - 1);
        expect_value("controls", e, control_word(), 8'b0001_1100);
      end else begin
        expect_value("kb", e, kb, (sampled ^ 1'b1) ? n_expected + 1 : n_expected - 1);
        expect_value("controls", e, control_word(), {6'b0000_01, i[0], 1'b0});
      end
      k_b[i] = kb;

    // result and idle
    end else begin
      sum_a = step_sum(1'b0, n_expected);
      sum_b = step_sum(1'b1, n_expected);
      x_expected = $rtoi(2048.0 * ((n_expected - 1) + (sum_a + sum_b) / 820.0) + 0.5);
      expect_value("kb", e, kb, 0);
      expect_value("controls", e, control_word(), 8'b1101_1001);
      expect_value("n", e, n, n_expected);
      expect_value("x", e, x, x_expected);
    end
  endtask

  // --------------------------------------------------------------------------
  // One conversion: 85 cycles and the edge that ends it
  // --------------------------------------------------------------------------
  task automatic convert();
    bit sampled;

    errors = 0;
    swing  = 0;
    n_held = n;
    x_held = x;
    start  = 1'b1;

    for (int e = 0; e <= 85; e++) begin

      // strobe rise, then clk_ctl
      #STROBE_DELAY;
      bs = use_script ? script[e] : decide();
      #CTL_DELAY;
      sampled = bs;
      clk_ctl = 1'b1;
      #1;
      if (!hold_start)
        start = 1'b0;
      check_edge(e, sampled);

      // ph1 after pre: resets and sampling
      #(PRE_REST - 1);
      if (coarse || rst1)
        y1 = 0;
      if (rst2)
        y2 = 0;
      y1_held = y1;

      // ph2: integration
      #PH1_REST;
      clk_ctl = 1'b0;
      y1 += (pol ? -1 : 1) * (xc - 100 * kb + (guard ? 50 : 0));
      y2 += y1_held;
      if (!coarse && (y1 > swing || -y1 > swing))
        swing = (y1 > 0) ? y1 : -y1;
      #PH2_LENGTH;
    end
  endtask

  // --------------------------------------------------------------------------
  // One loop case against worked values
  // --------------------------------------------------------------------------
  task automatic loop_case(input string label, input int x_hundredths,
                           input bit [24:0] trials, input int n_worked,
                           input bit [39:0] bits_a, input bit [39:0] bits_b,
                           input int sum_a_worked, input int sum_b_worked,
                           input int x_worked);
    bit [39:0] seen_a;
    bit [39:0] seen_b;

    xc = x_hundredths;
    y1 = 0;
    y2 = 0;
    use_script = 1'b0;
    hold_start = 1'b0;
    convert();

    for (int i = 0; i < 40; i++) begin
      seen_a[39 - i] = (k_a[i] == n_expected + 1);
      seen_b[39 - i] = (k_b[i] == n_expected + 1);
    end
    if (trials_seen != trials) begin
      errors++;
      $display("      coarse trials %h, expected %h", trials_seen, trials);
    end

    // n = round(X), read from its own port
    expect_value("n port", 85, n, n_worked);
    expect_value("n rounded", 85, n, $rtoi(x_hundredths / 100.0 + 0.5));

    // applied k against the worked bitstreams
    if (seen_a != bits_a) begin
      errors++;
      $display("      step A k: %b, expected %b", seen_a, bits_a);
    end
    if (seen_b != bits_b) begin
      errors++;
      $display("      step B k: %b, expected %b", seen_b, bits_b);
    end
    expect_value("S_A", 85, sum_a, sum_a_worked);
    expect_value("S_B", 85, sum_b, sum_b_worked);
    expect_value("x", 85, x, x_worked);
    if (swing > SWING_LIMIT) begin
      errors++;
      $display("      y1 swing %.1f mV", swing * Y1_UNIT_MV);
    end

    report(errors == 0,
           $sformatf("%s  n = %0d (x field %0d)  S_A = %0d  S_B = %0d  x = %0d (%.5f)  swing %.1f mV",
                     label, n, x[15:11], sum_a, sum_b, x, x / 2048.0, swing * Y1_UNIT_MV));
  endtask

  task automatic report(input bit ok, input string text);
    if (ok) begin
      passed++;
      $display("PASS  %s", text);
    end else begin
      failed++;
      $display("FAIL  %s", text);
    end
  endtask

  // --------------------------------------------------------------------------
  // Worked values
  // --------------------------------------------------------------------------
  // Each case below was worked out cycle by cycle from the loop equations in
  // the integer units above, apart from this testbench. Bitstreams read from
  // cycle 0 at the left, a 1 meaning k = n + 1 was applied, and S sums the
  // weights 40 - i of the ones.
  //
  // X = 14.19 in full. Coarse: y1 = 1419 - 100*k + 50 after each reset.
  //   k = 16: -131, bs 0.  k = 8: 669, bs 1.  k = 12: 269, bs 1.
  //   k = 14: 69, bs 1.    k = 15: -31, bs 0.  n = 14.
  // Fine: y1 += s*(1419 - 100*k), y2 += y1 of the previous cycle, and
  // v = y2 + 4*y1 (s = +1 in A, -1 in B). Step A takes k = 15 after bs = 1,
  // step B after bs = 0.
  //
  //      step A                        step B
  //    i   k   y1   y2     v  bs       k   y1   y2     v  bs
  //    0  13  119    0   476   1      13 -119    0  -476   0
  //    1  15   38  119   271   1      15  -38 -119  -271   0
  //    2  15  -43  157   -15   0      15   43 -157    15   1
  //    3  13   76  114   418   1      13  -76 -114  -418   0
  //    4  15   -5  190   170   1      15    5 -190  -170   0
  //    5  15  -86  185  -159   0      15   86 -185   159   1
  //    6  13   33   99   231   1      13  -33  -99  -231   0
  //    7  15  -48  132   -60   0      15   48 -132    60   1
  //    8  13   71   84   368   1      13  -71  -84  -368   0
  //    9  15  -10  155   115   1      15   10 -155  -115   0
  //   10  15  -91  145  -219   0      15   91 -145   219   1
  //   11  13   28   54   166   1      13  -28  -54  -166   0
  //   12  15  -53   82  -130   0      15   53  -82   130   1
  //   13  13   66   29   293   1      13  -66  -29  -293   0
  //   14  15  -15   95    35   1      15   15  -95   -35   0
  //   15  15  -96   80  -304   0      15   96  -80   304   1
  //   16  13   23  -16    76   1      13  -23   16   -76   0
  //   17  15  -58    7  -225   0      15   58   -7   225   1
  //   18  13   61  -51   193   1      13  -61   51  -193   0
  //   19  15  -20   10   -70   0      15   20  -10    70   1
  //   20  13   99  -10   386   1      13  -99   10  -386   0
  //   21  15   18   89   161   1      15  -18  -89  -161   0
  //   22  15  -63  107  -145   0      15   63 -107   145   1
  //   23  13   56   44   268   1      13  -56  -44  -268   0
  //   24  15  -25  100     0   0      15   25 -100     0   0
  //   25  13   94   75   451   1      15  106  -75   349   1
  //   26  15   13  169   221   1      13  -13   31   -21   0
  //   27  15  -68  182   -90   0      15   68   18   290   1
  //   28  13   51  114   318   1      13  -51   86  -118   0
  //   29  15  -30  165    45   1      15   30   35   155   1
  //   30  15 -111  135  -309   0      13  -89   65  -291   0
  //   31  13    8   24    56   1      15   -8  -24   -56   0
  //   32  15  -73   32  -260   0      15   73  -32   260   1
  //   33  13   46  -41   143   1      13  -46   41  -143   0
  //   34  15  -35    5  -135   0      15   35   -5   135   1
  //   35  13   84  -30   306   1      13  -84   30  -306   0
  //   36  15    3   54    66   1      15   -3  -54   -66   0
  //   37  15  -78   57  -255   0      15   78  -57   255   1
  //   38  13   41  -21   143   1      13  -41   21  -143   0
  //   39  15  -40   20  -140   0      15   40  -20   140   1
  //
  // The decisions after cycle 39 are dropped. Weights of k = 15:
  //   S_A = 39+38+36+35+33+31+30+28+26+25+23+21+19+18+16+14+13+11+10+8+6+4+3+1
  //       = 488
  //   S_B = 39+38+36+35+33+31+30+28+26+25+23+21+19+18+16+15+13+11+9+8+6+4+3+1
  //       = 488
  //   x   = 2048*13 + round(2048*976/820) = 26624 + 2438 = 29062 (14.1904)
  //
  // X = 14.45 runs the same trials to n = 14 (14.45 < 14.5 at k = 15).
  // X = 14.55 keeps k = 15, so n = 15 while x reads 14.55 with 14 in its
  // integer field.

  // --------------------------------------------------------------------------
  // Exhaustive decimation
  // --------------------------------------------------------------------------
  // Every weighted sum from 0 to 1560 is driven once by a scripted bs, with
  // the SAR code stepping through 0 to 31, and x is compared with
  // round(2048*((n - 1) + (S_A + S_B)/820)). start stays high, so the
  // conversions run back to back. The bs sampled at the end of each step
  // is set against the first k to show that it is dropped.
  task automatic sweep_case();
    int bad = 0;
    int remaining;
    int code;

    use_script = 1'b1;
    hold_start = 1'b1;
    for (int target = 0; target <= 1560; target++) begin
      code = target % 32;
      script[0] = 1'b0;
      for (int c = 0; c < 5; c++)
        script[c + 1] = code[4 - c];

      remaining = (target > 780) ? 780 : target;
      for (int i = 1; i < 40; i++) begin
        script[5 + i] = (remaining >= 40 - i);
        if (script[5 + i])
          remaining -= 40 - i;
      end
      script[45] = 1'b1;

      remaining = (target > 780) ? target - 780 : 0;
      for (int i = 1; i < 40; i++) begin
        script[45 + i] = !(remaining >= 40 - i);
        if (!script[45 + i])
          remaining -= 40 - i;
      end
      script[85] = 1'b0;

      convert();
      if (errors != 0 || sum_a + sum_b != target)
        bad++;
    end
    hold_start = 1'b0;
    start = 1'b0;

    report(bad == 0, $sformatf("decimation sweep  1561 conversions, S = 0 to 1560, %0d wrong", bad));
  endtask

  // --------------------------------------------------------------------------
  // Reset
  // --------------------------------------------------------------------------
  task automatic reset_case();
    int bad = 0;

    // reset from power-up, with no clock
    rst_n = 1'b0;
    #100;
    if ((^{kb, guard, pol, chop, coarse, rst1, rst2, bypass, done, n, x}) === 1'bx
        || {kb, control_word(), n, x} !== {5'd0, 8'b1101_1000, 5'd0, 16'd0}) begin
      bad++;
      $display("      after reset: kb %b controls %b n %b x %b", kb, control_word(), n, x);
    end
    rst_n = 1'b1;

    // reset in the middle of a fine step, with no clock
    start = 1'b1;
    for (int e = 0; e < 20; e++) begin
      #(STROBE_DELAY + CTL_DELAY);
      clk_ctl = 1'b1;
      #1 start = 1'b0;
      #(PRE_REST + PH1_REST - 1);
      clk_ctl = 1'b0;
      #PH2_LENGTH;
    end
    if (coarse || bypass) begin
      bad++;
      $display("      no fine step after 20 edges: kb %b controls %b", kb, control_word());
    end
    #100 rst_n = 1'b0;
    #1;
    if ({kb, control_word(), n, x} !== {5'd0, 8'b1101_1000, 5'd0, 16'd0}) begin
      bad++;
      $display("      after mid-step reset: kb %b controls %b n %b x %b", kb, control_word(), n, x);
    end
    #100 rst_n = 1'b1;
    #(10000 - 201);

    report(bad == 0, "reset  outputs known and idle, also when asserted mid-conversion");
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  initial begin
    clk_ctl    = 1'b0;
    start      = 1'b0;
    bs         = 1'b0;
    use_script = 1'b0;
    hold_start = 1'b0;

    reset_case();

    loop_case("X = 14.19", 1419, {5'd16, 5'd8, 5'd12, 5'd14, 5'd15}, 14,
              40'b0110110101101011010101101011011010101101,
              40'b0110110101101011010101101101010110101101,
              488, 488, 29062);
    loop_case("X = 14.45", 1445, {5'd16, 5'd8, 5'd12, 5'd14, 5'd15}, 14,
              40'b0111101110110111011101101110110111011101,
              40'b0111101110110111011101101110110111011101,
              594, 594, 29591);
    loop_case("X = 14.55", 1455, {5'd16, 5'd8, 5'd12, 5'd14, 5'd15}, 15,
              40'b0100100001001000100010010001001000100010,
              40'b0100100001001000100010010001001000100010,
              226, 226, 29801);

    sweep_case();

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
