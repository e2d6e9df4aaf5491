// Self-checking testbench of fs_sar around a model of the converter
`timescale 1ns / 1ps

module fs_sar_tb;

  // converter model
  localparam real ClockPeriod = 15.625;
  localparam real Lsb = 0.945 / 512.0;
  localparam real Rneg = 0.115;
  localparam real DecisionDelay = 3.0;
  localparam int OffsetFrames = 8;
  localparam int DiscardFrames = 8;

  localparam int MaxFrames = 400;
  localparam int MaxPrinted = 60;

  typedef enum int {
    Discard,
    Offset,
    Normal
  } kind_t;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cal = 1'b0;
  logic swp = 1'b0;
  logic cmp = 1'b0;

  logic trk, smp, cks, ckc, short, dvalid;
  logic [9:0] dac, dout;

  fs_sar #(
      .DISCARD_FRAMES(DiscardFrames),
      .OFFSET_FRAMES (OffsetFrames)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal(cal),
      .swp(swp),
      .cmp(cmp),
      .trk(trk),
      .smp(smp),
      .cks(cks),
      .ckc(ckc),
      .short(short),
      .dac(dac),
      .dout(dout),
      .dvalid(dvalid)
  );

  always #(ClockPeriod / 2) clk = ~clk;

  // frame script
  kind_t frame_kind[MaxFrames];
  real frame_strobe_input[MaxFrames];
  real frame_sample_input[MaxFrames];
  real frame_offset[MaxFrames];
  int frame_cal_cycle[MaxFrames];
  int frame_reset_cycle[MaxFrames];
  bit frame_has_target[MaxFrames];
  int frame_target[MaxFrames];
  string frame_label[MaxFrames];
  int frame_count = 0;

  function automatic void add_frame(kind_t kind, real strobe_input, real sample_input, real offset,
                                    string label);
    if (frame_count == MaxFrames) $fatal(1, "the frame script is longer than %0d frames", MaxFrames);
    frame_kind[frame_count] = kind;
    frame_strobe_input[frame_count] = strobe_input;
    frame_sample_input[frame_count] = sample_input;
    frame_offset[frame_count] = offset;
    frame_cal_cycle[frame_count] = -1;
    frame_reset_cycle[frame_count] = -1;
    frame_has_target[frame_count] = 1'b0;
    frame_target[frame_count] = 0;
    frame_label[frame_count] = label;
    frame_count++;
  endfunction

  function automatic void add_input(real volts, real offset, string label);
    add_frame(Normal, volts, volts, offset, label);
  endfunction

  // The input changes sign after the last swap strobe, so the corrected magnitude r
  // is negative. The target is the r that the case is meant to reach.
  function automatic void add_late_sign(real strobe_input, real sample_input, real offset, int target,
                                        string label);
    add_frame(Normal, strobe_input, sample_input, offset, label);
    frame_has_target[frame_count-1] = 1'b1;
    frame_target[frame_count-1] = target;
  endfunction

  // Offset frames, where the first raised_frames of them see half an LSB more offset
  // so that the average carries a fraction.
  function automatic void add_offset_frames(real offset, int raised_frames, string label);
    for (int i = 0; i < OffsetFrames; i++)
      add_frame(Offset, 0.0, 0.0, offset + (i < raised_frames ? Lsb / 2 : 0.0),
                $sformatf("%s, offset frame %0d", label, i));
  endfunction

  function automatic void add_start(real offset, int raised_frames, string label);
    for (int i = 0; i < DiscardFrames; i++)
      add_frame(Discard, 0.3, 0.3, offset, $sformatf("%s, discarded frame %0d", label, i));
    add_offset_frames(offset, raised_frames, label);
  endfunction

  // one normal frame with CAL pulsed in the given cycle, then the offset frames
  function automatic void add_calibration(real input_volts, real old_offset, int cal_cycle,
                                          real new_offset, int raised_frames, string label);
    add_input(input_volts, old_offset, $sformatf("%s, CAL in cycle %0d", label, cal_cycle));
    frame_cal_cycle[frame_count-1] = cal_cycle;
    add_offset_frames(new_offset, raised_frames, label);
  endfunction

  // sweep of inputs in LSB, both signs, at the current offset
  function automatic void add_sweep(real offset, string label);
    real steps[10] = '{0.1, 0.35, 0.6, 0.85, 1.1, 2.45, 10.3, 100.7, 255.6, 300.15};
    foreach (steps[i]) begin
      add_input(steps[i] * Lsb, offset, $sformatf("%s, %+.2f LSB", label, steps[i]));
      add_input(-steps[i] * Lsb, offset, $sformatf("%s, %+.2f LSB", label, -steps[i]));
    end
  endfunction

  function automatic void build_script();
    real offset = 1.3 * Lsb;

    // start-up and both signs
    add_start(offset, 0, "start-up");
    add_input(0.7, offset, "+0.70 V");
    add_input(-0.7, offset, "-0.70 V");
    add_input(0.35, offset, "+0.35 V");
    add_input(-0.35, offset, "-0.35 V");
    add_input(0.004, offset, "+4 mV");
    add_input(-0.004, offset, "-4 mV");
    add_input(0.8, offset, "+0.80 V");
    add_input(-0.8, offset, "-0.80 V");

    // sign changes after the last swap strobe
    add_late_sign(0.03, -1.0 * Lsb, offset, -1, "late sign change, SWAP 0, r = -1");
    add_late_sign(-0.03, 1.0 * Lsb, offset, -1, "late sign change, SWAP 1, r = -1");
    add_late_sign(0.03, -60.0 * Lsb, offset, -60, "late sign change, SWAP 0, r = -60");
    add_late_sign(-0.03, 60.0 * Lsb, offset, -60, "late sign change, SWAP 1, r = -60");
    add_late_sign(0.03, -0.04, offset, -22, "late sign change, +30 mV to -40 mV");

    // the offset estimate with every quarter-LSB fraction
    add_sweep(offset, "offset 1.3 LSB, 0 of 8 raised");
    for (int raised = 1; raised <= 6; raised++) begin
      add_calibration(0.1, offset, 15, 1.3 * Lsb, raised, $sformatf("offset 1.3 LSB, %0d of 8 raised",
                                                                    raised));
      offset = 1.3 * Lsb;
      add_sweep(offset, $sformatf("offset 1.3 LSB, %0d of 8 raised", raised));
    end
    add_calibration(-0.2, offset, 3, 1.8 * Lsb, 2, "offset 1.8 LSB, 2 of 8 raised");
    offset = 1.8 * Lsb;
    add_sweep(offset, "offset 1.8 LSB, 2 of 8 raised");

    // CAL at the last cycle that is seen in its own frame, and one cycle later
    add_calibration(0.2, offset, 30, -2.2 * Lsb, 0, "offset -2.2 LSB");
    offset = -2.2 * Lsb;
    add_input(0.2, offset, "after CAL in cycle 30");
    add_input(0.3, offset, "CAL in cycle 31");
    frame_cal_cycle[frame_count-1] = 31;
    add_input(-0.3, offset, "frame after CAL in cycle 31");
    add_offset_frames(0.7 * Lsb, 0, "offset 0.7 LSB");
    offset = 0.7 * Lsb;
    add_input(-0.3, offset, "after CAL in cycle 31");

    // beyond full scale, then an offset below the DAC's range so that DOUT saturates
    add_input(1.2, offset, "+1.2 V, top of the DAC");
    add_input(-1.2, offset, "-1.2 V, top of the DAC");
    add_calibration(0.1, offset, 12, -70.0 * Lsb, 0, "offset -70 LSB");
    offset = -70.0 * Lsb;
    add_input(1.2, offset, "+1.2 V, saturated");
    add_input(-1.2, offset, "-1.2 V, saturated");
    add_input(0.5, offset, "+0.5 V, offset -70 LSB");
    add_input(-0.5, offset, "-0.5 V, offset -70 LSB");

    // reset in the middle of a normal frame, then in the middle of an offset frame
    add_input(0.25, offset, "reset in cycle 13 of a normal frame");
    frame_reset_cycle[frame_count-1] = 13;
    offset = 0.6 * Lsb;
    add_start(offset, 3, "after reset");

    // The fourth offset frame is cut short by the second reset.
    frame_count -= OffsetFrames - 4;
    frame_reset_cycle[frame_count-1] = 20;
    add_start(offset, 3, "after second reset");
    add_input(0.25, offset, "+0.25 V after reset");
    add_input(-0.25, offset, "-0.25 V after reset");
    add_late_sign(0.03, -1.0 * Lsb, offset, -1, "late sign change after reset, SWAP 0");
    add_late_sign(-0.03, 1.0 * Lsb, offset, -1, "late sign change after reset, SWAP 1");
    add_sweep(offset, "offset 0.6 LSB, 3 of 8 raised");
  endfunction

  // expected conversion, in half-LSB
  function automatic bit expected_swap(int frame);
    return frame_kind[frame] == Normal && frame_strobe_input[frame] < 0.0;
  endfunction

  function automatic real expected_level(int frame);
    real magnitude;
    if (frame_kind[frame] != Normal) magnitude = 0.0;
    else if (expected_swap(frame)) magnitude = -frame_sample_input[frame];
    else magnitude = frame_sample_input[frame];
    return (magnitude + frame_offset[frame] + Rneg) / (Lsb / 2);
  endfunction

  function automatic int expected_magnitude(int frame);
    real level = expected_level(frame);
    if (level < 0.0) return 0;
    if (level >= 1023.0) return 1023;
    return int'($floor(level));
  endfunction

  // checks and failure lines
  int failures = 0;

  task automatic fail(string message);
    failures++;
    if (failures <= MaxPrinted) $display("FAIL %0.1f ns: %s", $realtime, message);
    else if (failures == MaxPrinted + 1) $display("further failures are counted but not printed");
  endtask

  int current = 0;
  int cycle = 0;
  bit fresh = 1'b0;
  bit interrupted = 1'b0;

  function automatic string where();
    return $sformatf("frame %0d (%s), cycle %0d", current, frame_label[current], cycle);
  endfunction

  task automatic expect_bit(string name, logic actual, logic expected);
    if (actual !== expected) fail($sformatf("%s: %s = %b, expected %b", where(), name, actual, expected));
  endtask

  // frame cycle, reset like the converter's own
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) cycle <= 0;
    else cycle <= (cycle + 1) % 32;
  end

  // swap comparator, deciding on the input at each strobe
  real input_volts = 0.0;

  logic swap_decision;

  always @(posedge cks) begin
    swap_decision = input_volts < 0.0;
    #(DecisionDelay) swp = swap_decision;
  end

  // sampling edge, where SHORT ties both follower gates together
  real held = 0.0;

  always @(negedge smp) begin
    if (rst_n) held = short ? 0.0 : (swp ? -input_volts : input_volts);
  end

  // main comparator against an ideal DAC, code 0 at -RNEG
  logic main_decision;

  always @(posedge ckc) begin
    main_decision = -Rneg + dac * Lsb / 2 > held + frame_offset[current];
    #(DecisionDelay) cmp = main_decision;
  end

  // DAC word at every CKC strobe
  int strobes = 0;
  int cks_cycles = 0;
  int ckc_cycles = 0;
  int trial_position;
  logic [9:0] trial;

  always @(posedge ckc) begin
    #0.5;
    ckc_cycles |= 1 << cycle;
    if (strobes < 10) begin
      trial_position = 9 - strobes;
      trial = 10'(expected_magnitude(current) >> (trial_position + 1) << (trial_position + 1));
      trial[trial_position] = 1'b1;
      if (dac !== trial)
        fail($sformatf("%s: DAC = %0d at CKC strobe %0d, expected %0d", where(), dac, strobes, trial));
    end
    strobes++;
  end

  always @(posedge cks) begin
    #0.5;
    cks_cycles |= 1 << cycle;
  end

  // offset estimate and expected DOUT
  int offset_sum = 0;
  int offset_count = 0;
  int offset_quarters = -1;
  int checked_codes = 0;

  // r = M - MOFF in quarter LSB
  function automatic int expected_residue(int frame);
    return 2 * expected_magnitude(frame) - offset_quarters;
  endfunction

  function automatic int expected_dout(int frame);
    int residue_quarters, signed_quarters, code;
    residue_quarters = expected_residue(frame);

    // The complement takes the two fraction bits too, so ~r is -r - 1/4 LSB.
    signed_quarters = expected_swap(frame) ? -residue_quarters - 1 : residue_quarters;
    code = int'($floor((signed_quarters + 2) / 4.0));
    if (code > 511) code = 511;
    if (code < -512) code = -512;
    return code;
  endfunction

  task automatic end_of_frame();
    automatic int magnitude = expected_magnitude(current);
    automatic int expected_cks = frame_kind[current] == Normal ? 'hff : 0;
    automatic int expected_ckc = 0;
    automatic int residue, code;
    real level;

    level = expected_level(current);
    if (level - $floor(level) < 1e-3 || $ceil(level) - level < 1e-3)
      fail($sformatf("%s: the case lies on a decision threshold (%.4f half-LSB)", where(), level));

    for (int c = 10; c <= 28; c += 2) expected_ckc |= 1 << c;
    if (cks_cycles != expected_cks)
      fail($sformatf("%s: CKS rose in cycles %b, expected %b", where(), cks_cycles, expected_cks));
    if (ckc_cycles != expected_ckc || strobes != 10)
      fail($sformatf("%s: %0d CKC strobes in cycles %b, expected 10 in %b", where(), strobes,
                     ckc_cycles, expected_ckc));
    if (dac !== 10'(magnitude))
      fail($sformatf("%s: final DAC = %0d, expected %0d", where(), dac, magnitude));

    case (frame_kind[current])
      Offset: begin
        offset_sum += magnitude;
        offset_count++;
        if (offset_count == OffsetFrames) begin
          offset_quarters = (offset_sum + 2) / 4;
          offset_sum = 0;
          offset_count = 0;
        end
      end
      Normal: begin
        if (offset_quarters < 0) fail($sformatf("%s: normal frame before any offset estimate", where()));
        code = expected_dout(current);
        residue = expected_residue(current);
        if (frame_has_target[current] && int'($floor((residue + 2) / 4.0)) != frame_target[current])
          fail($sformatf("%s: the case gives r = %.2f, not %0d", where(), residue / 4.0,
                         frame_target[current]));
        if ($signed(dout) !== code)
          fail($sformatf("%s: DOUT = %0d, expected %0d (M = %.1f, MOFF = %.2f, SWAP %0d)", where(),
                         $signed(dout), code, magnitude / 2.0, offset_quarters / 4.0,
                         expected_swap(current)));
        checked_codes++;
      end
      default: ;
    endcase
  endtask

  // outputs in the first half of each cycle
  logic [9:0] last_dout = '0;

  always @(posedge clk) begin
    #1;
    if (!rst_n) begin
      expect_bit("TRK", trk, 0);
      expect_bit("SMP", smp, 0);
      expect_bit("CKS", cks, 0);
      expect_bit("CKC", ckc, 0);
      expect_bit("SHORT", short, 1);
      expect_bit("DVALID", dvalid, 0);
      if (dac !== '0 || dout !== '0) fail($sformatf("%s: DAC %b and DOUT %b in reset", where(), dac, dout));
      last_dout = '0;
    end else if (current < frame_count) begin
      expect_bit("TRK", trk, fresh && cycle == 1 ? 1'b0 : cycle <= 8);
      expect_bit("SMP", smp, cycle <= 7);
      expect_bit("CKS", cks, frame_kind[current] == Normal && cycle <= 8);
      expect_bit("CKC", ckc, cycle % 2 == 0 && cycle >= 10 && cycle <= 28);
      expect_bit("DVALID", dvalid, frame_kind[current] == Normal && cycle == 31);
      if (cycle < 31) expect_bit("SHORT", short, frame_kind[current] != Normal);
      else if (current + 1 < frame_count) expect_bit("SHORT", short, frame_kind[current+1] != Normal);
      if (dout !== last_dout && !(frame_kind[current] == Normal && cycle == 31))
        fail($sformatf("%s: DOUT changed outside a DVALID cycle", where()));
      last_dout = dout;
    end
  end

  // outputs in the second half, then the stimulus for the next half cycle
  int reset_cycles_left = 0;

  always @(negedge clk) begin
    #1;
    if (!rst_n) begin
      if (reset_cycles_left > 0) reset_cycles_left--;
    end else if (current < frame_count) begin
      expect_bit("TRK", trk, cycle == 31 || cycle < 8);
      expect_bit("SMP", smp, cycle <= 7);
      expect_bit("CKS", cks, frame_kind[current] == Normal && (cycle == 7 || cycle == 8));
      expect_bit("CKC", ckc, 0);
      expect_bit("DVALID", dvalid, frame_kind[current] == Normal && cycle == 31);
      if (cycle < 31) expect_bit("SHORT", short, frame_kind[current] != Normal);
      if (dout !== last_dout) fail($sformatf("%s: DOUT changed on a falling edge", where()));
      if (cycle == 31) end_of_frame();
    end

    #1;
    if (!rst_n) begin
      if (reset_cycles_left == 0) rst_n = 1'b1;
    end else if (current < frame_count) begin
      if (cycle == 1) fresh = 1'b0;
      if (cycle == 7) input_volts = frame_sample_input[current];
      cal = cycle == frame_cal_cycle[current];
      if (cycle == frame_reset_cycle[current]) begin
        rst_n = 1'b0;
        reset_cycles_left = 3;
        interrupted = 1'b1;
      end
      if (cycle == 31 || interrupted) begin
        current++;
        strobes = 0;
        cks_cycles = 0;
        ckc_cycles = 0;
        if (interrupted) begin
          fresh = 1'b1;
          offset_sum = 0;
          offset_count = 0;
          offset_quarters = -1;
          interrupted = 1'b0;
          cal = 1'b0;
        end
        if (current < frame_count) input_volts = frame_strobe_input[current];
      end
    end
  end

  initial begin
    build_script();
    input_volts = frame_strobe_input[0];
    fresh = 1'b1;
    #1 rst_n = 1'b0;
    reset_cycles_left = 3;

    wait (current == frame_count);
    $display("checked %0d frames and %0d codes", frame_count, checked_codes);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a run that hangs, so that it prints no figure.
  initial begin
    #(ClockPeriod * 32 * (MaxFrames + 20));
    $fatal(1, "the frame script did not finish");
  end

endmodule
