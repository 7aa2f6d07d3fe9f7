// Sequencer reset test

`timescale 1ns / 1ps

module reset_case #(
    parameter int MODE = 0
);

  localparam int TEST_LOW_AT_POWER_UP = 0;
  localparam int TEST_HIGH_AT_POWER_UP = 1;
  localparam int TEST_HIGH_THEN_CLEARED = 2;
  localparam int TEST_FALLS = 3;
  localparam int RESET_WHILE_COUNTING = 4;

  localparam realtime HALF_PERIOD = 375.0;
  localparam realtime MID_PHASE = 187.0;

  logic clk;
  logic test;
  logic por_n;
  logic inj;
  logic strobe;

  bit checking = 0;
  bit expect_clear = 0;
  bit done = 0;
  int checks = 0;
  int unknowns = 0;
  int uncleared = 0;
  string first = "";

  sequencer dut (
      .clk(clk),
      .test(test),
      .por_n(por_n),
      .inj(inj),
      .strobe(strobe)
  );

  function automatic string name();
    case (MODE)
      TEST_LOW_AT_POWER_UP: return "test_low_at_power_up";
      TEST_HIGH_AT_POWER_UP: return "test_high_at_power_up";
      TEST_HIGH_THEN_CLEARED: return "test_high_then_cleared";
      TEST_FALLS: return "test_falls";
      default: return "reset_while_counting";
    endcase
  endfunction

  task automatic check(input string where);
    checks++;
    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known
    if ($isunknown(inj) || $isunknown(strobe)) begin
      unknowns++;
      if (first == "") first = $sformatf("%s at %0.1f ns: INJ=%b STROBE=%b", where, $realtime, inj, strobe);
    end else if (expect_clear && (inj || strobe)) begin
      uncleared++;
      if (first == "") first = $sformatf("%s at %0.1f ns: INJ=%b STROBE=%b while cleared", where, $realtime, inj, strobe);
    end
  endtask

  // Run CLK from power-up
  initial begin
    clk = 1'b0;
    forever #HALF_PERIOD clk = ~clk;
  end

  // Assert the power-on reset for the first three clocks
  initial begin
    por_n = 1'b0;
    repeat (3) @(posedge clk);
    #MID_PHASE por_n = 1'b1;
  end

  // Check after every CLK edge and on every output change
  always @(clk) if (checking) #1 check(clk ? "rising CLK" : "falling CLK");
  always @(inj or strobe) if (checking) check("output change");

  task automatic raise_test();
    @(negedge clk);
    #MID_PHASE test = 1'b1;
    expect_clear = 1'b0;
    #1 check("TEST rise");
  endtask

  task automatic drop_test(input bit in_high_phase);
    if (in_high_phase) #MID_PHASE;
    else begin
      @(negedge clk);
      #MID_PHASE;
    end
    test = 1'b0;
    checking = 1'b1;
    expect_clear = 1'b1;
    #1 check("TEST fall");
  endtask

  task automatic finish();
    if (unknowns == 0 && uncleared == 0) $display("case %s: pass, %0d checks", name(), checks);
    else
      $display("case %s: FAIL, %0d unknown and %0d not cleared of %0d checks, first %s", name(),
               unknowns, uncleared, checks, first);
    done = 1'b1;
  endtask

  initial begin
    case (MODE)

      // Cleared from power-up, then counting
      TEST_LOW_AT_POWER_UP: begin
        test = 1'b0;
        checking = 1'b1;
        expect_clear = 1'b1;
        #1 check("power-up");
        repeat (10) @(posedge clk);
        raise_test();
        repeat (300) @(posedge clk);
      end

      // A tester that starts with TEST high and CLK running
      TEST_HIGH_AT_POWER_UP: begin
        test = 1'b1;
        checking = 1'b1;
        expect_clear = 1'b1;
        #1 check("power-up");
        @(posedge por_n);
        expect_clear = 1'b0;
        repeat (300) @(posedge clk);
      end

      // The same, checked only from the first TEST fall
      TEST_HIGH_THEN_CLEARED: begin
        test = 1'b1;
        repeat (300) @(posedge clk);
        drop_test(1'b0);
        repeat (5) @(posedge clk);
        raise_test();
        repeat (300) @(posedge clk);
      end

      // TEST falls with STROBE high, around a toggle, with INJ high and mid-count
      TEST_FALLS: begin
        test = 1'b0;
        checking = 1'b1;
        expect_clear = 1'b1;
        #1 check("power-up");
        raise_test();
        repeat (127) @(posedge clk);
        drop_test(1'b1);
        raise_test();
        repeat (128) @(posedge clk);
        drop_test(1'b1);
        raise_test();
        repeat (128) @(posedge clk);
        drop_test(1'b0);
        raise_test();
        repeat (300) @(posedge clk);
        drop_test(1'b1);
        raise_test();
        repeat (70) @(posedge clk);
        drop_test(1'b0);
        repeat (3) @(posedge clk);
      end

      // The power-on reset pulses low with TEST high, as after a supply dip
      RESET_WHILE_COUNTING: begin
        test = 1'b1;
        checking = 1'b1;
        @(posedge por_n);
        repeat (127) @(posedge clk);
        #MID_PHASE por_n = 1'b0;
        expect_clear = 1'b1;
        #1 check("reset asserted with STROBE high");
        repeat (2) @(posedge clk);
        #MID_PHASE por_n = 1'b1;
        expect_clear = 1'b0;
        repeat (200) @(posedge clk);
        #MID_PHASE por_n = 1'b0;
        expect_clear = 1'b1;
        #1 check("reset asserted with INJ high");
        repeat (2) @(posedge clk);
      end
    endcase
    finish();
  end

endmodule

module sequencer_reset_tb;

  reset_case #(.MODE(0)) test_low_at_power_up ();
  reset_case #(.MODE(1)) test_high_at_power_up ();
  reset_case #(.MODE(2)) test_high_then_cleared ();
  reset_case #(.MODE(3)) test_falls ();
  reset_case #(.MODE(4)) reset_while_counting ();

  initial begin
    wait (test_low_at_power_up.done && test_high_at_power_up.done && test_high_then_cleared.done
          && test_falls.done && reset_while_counting.done);
    $display("reset cases: 5 run");
    $finish;
  end

endmodule
