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
  localparam int WakeFrames = 8;

  // full scale in codes, beyond which OVR is set
  localparam int FullScale = 432;

  localparam int MaxFrames = 700;
  localparam int MaxPrinted = 60;

  typedef enum int {
    Discard,
    Offset,
    Normal
  } kind_t;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cal = 1'b0;
  logic pd = 1'b0;
  logic swp = 1'b0;
  logic cmp = 1'b0;

  logic trk, smp, cks, ckc, short, dvalid, ovr;
  logic [9:0] dac, dout;

  fs_sar #(
      .DISCARD_FRAMES(DiscardFrames),
      .OFFSET_FRAMES (OffsetFrames),
      .WAKE_FRAMES   (WakeFrames)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal(cal),
      .pd(pd),
      .swp(swp),
      .cmp(cmp),
      .trk(trk),
      .smp(smp),
      .cks(cks),
      .ckc(ckc),
      .short(short),
      .dac(dac),
      .dout(dout),
      .dvalid(dvalid),
      .ovr(ovr)
  );

  always #(ClockPeriod / 2) clk = ~clk;

  // frame script
  kind_t frame_kind[MaxFrames];
  real frame_strobe_input[MaxFrames];
  real frame_sample_input[MaxFrames];
  real frame_offset[MaxFrames];
  int frame_cal_cycle[MaxFrames];
  int frame_reset_cycle[MaxFrames];
  int frame_reset_cycles[MaxFrames];
  int frame_pd_cycle[MaxFrames];
  int frame_pd_cycles[MaxFrames];
  bit frame_reset_in_pd[MaxFrames];
  bit frame_cal_in_pd[MaxFrames];
  bit frame_has_target[MaxFrames];
  int frame_target[MaxFrames];
  bit frame_has_code[MaxFrames];
  int frame_code[MaxFrames];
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
    frame_reset_cycles[frame_count] = 3;
    frame_pd_cycle[frame_count] = -1;
    frame_pd_cycles[frame_count] = 0;
    frame_reset_in_pd[frame_count] = 1'b0;
    frame_cal_in_pd[frame_count] = 1'b0;
    frame_has_target[frame_count] = 1'b0;
    frame_target[frame_count] = 0;
    frame_has_code[frame_count] = 1'b0;
    frame_code[frame_count] = 0;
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

  // estimate from offset frames that all see the same offset, in quarter LSB
  function automatic int settled_quarters(real offset);
    real level = (offset + Rneg) / (Lsb / 2);
    if (level < 0.0) return 0;
    if (level >= 1023.0) return 2046;
    return 2 * int'($floor(level));
  endfunction

  // An input that converts to the given code before saturation, half a step
  // away from the DAC thresholds. The section's estimate must be a settled one.
  function automatic void add_code(int code, real offset, string label);
    int magnitude = settled_quarters(offset) / 2 + 2 * (code < 0 ? -code : code);
    real volts = (magnitude + 0.5) * Lsb / 2 - offset - Rneg;
    add_input(code < 0 ? -volts : volts, offset, label);
    frame_has_code[frame_count-1] = 1'b1;
    frame_code[frame_count-1] = code;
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

  function automatic void add_wake(real offset, string label);
    for (int i = 0; i < WakeFrames; i++)
      add_frame(Discard, 0.3, 0.3, offset, $sformatf("%s, wake frame %0d", label, i));
  endfunction

  // PD rises in the given cycle of the last frame so far and stays high for the
  // given number of cycles
  function automatic void power_down(int pd_cycle, int cycles);
    frame_pd_cycle[frame_count-1] = pd_cycle;
    frame_pd_cycles[frame_count-1] = cycles;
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

  // codes on both sides of the full scale, both signs
  function automatic void add_full_scale(real offset, string label);
    int codes[8] = '{431, 432, 433, 440, -431, -432, -433, -440};
    foreach (codes[i]) add_code(codes[i], offset, $sformatf("%s, code %0d", label, codes[i]));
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
    add_full_scale(offset, "offset 1.3 LSB");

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

    // CAL at the last cycle that is seen in its own frame, and one cycle later,
    // then the same two cycles as before the synchronizer
    add_calibration(0.2, offset, 28, -2.2 * Lsb, 0, "offset -2.2 LSB");
    offset = -2.2 * Lsb;
    add_input(0.2, offset, "after CAL in cycle 28");
    add_input(0.3, offset, "CAL in cycle 29");
    frame_cal_cycle[frame_count-1] = 29;
    add_input(-0.3, offset, "frame after CAL in cycle 29");
    add_offset_frames(0.7 * Lsb, 0, "offset 0.7 LSB");
    offset = 0.7 * Lsb;
    add_input(-0.3, offset, "after CAL in cycle 29");
    add_input(0.3, offset, "CAL in cycle 30");
    frame_cal_cycle[frame_count-1] = 30;
    add_input(-0.3, offset, "frame after CAL in cycle 30");
    add_offset_frames(0.7 * Lsb, 0, "offset 0.7 LSB");
    add_input(-0.3, offset, "CAL in cycle 31");
    frame_cal_cycle[frame_count-1] = 31;
    add_input(0.3, offset, "frame after CAL in cycle 31");
    add_offset_frames(0.7 * Lsb, 0, "offset 0.7 LSB");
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
    add_full_scale(offset, "offset -70 LSB");

    // reset in the middle of a normal frame, then in the middle of an offset frame
    add_input(0.25, offset, "reset in cycle 13 of a normal frame");
    frame_reset_cycle[frame_count-1] = 13;
    offset = 0.6 * Lsb;
    add_start(offset, 3, "after reset");

    // The fourth offset frame is cut short by the second reset.
    frame_count -= OffsetFrames - 4;
    frame_reset_cycle[frame_count-1] = 20;
    frame_reset_cycles[frame_count-1] = 7;
    add_start(offset, 3, "after second reset");
    add_input(0.25, offset, "+0.25 V after reset");
    add_input(-0.25, offset, "-0.25 V after reset");
    add_late_sign(0.03, -1.0 * Lsb, offset, -1, "late sign change after reset, SWAP 0");
    add_late_sign(-0.03, 1.0 * Lsb, offset, -1, "late sign change after reset, SWAP 1");
    add_sweep(offset, "offset 0.6 LSB, 3 of 8 raised");

    // power-down in a normal frame, and the estimate kept through it
    add_input(0.25, offset, "PD in cycle 13 of a normal frame");
    power_down(13, 100);
    add_wake(offset, "after PD");
    add_input(0.45, offset, "+0.45 V after PD");
    add_input(-0.45, offset, "-0.45 V after PD");
    add_late_sign(0.03, -1.0 * Lsb, offset, -1, "late sign change after PD, SWAP 0");
    add_late_sign(-0.03, 1.0 * Lsb, offset, -1, "late sign change after PD, SWAP 1");

    // PD around the end of a frame, where the frame finishes only if its cycle 30 ends
    for (int pd_cycle = 28; pd_cycle <= 33; pd_cycle++) begin
      add_input(pd_cycle % 2 ? -0.15 : 0.15, offset, $sformatf("PD in cycle %0d", pd_cycle % 32));
      if (pd_cycle >= 32) add_input(0.2, offset, $sformatf("PD in cycle %0d of this frame", pd_cycle % 32));
      power_down(pd_cycle % 32, 12 + pd_cycle);
      add_wake(offset, $sformatf("after PD in cycle %0d", pd_cycle % 32));
      add_input(0.35, offset, $sformatf("after PD in cycle %0d", pd_cycle % 32));
    end

    // the shortest PD that the synchronizer always sees, and PD with CAL inside it
    add_input(-0.35, offset, "PD for three cycles");
    power_down(20, 3);
    add_wake(offset, "after a short PD");
    add_input(0.1, offset, "after a short PD");
    add_input(-0.1, offset, "PD with CAL inside it");
    power_down(9, 60);
    frame_cal_in_pd[frame_count-1] = 1'b1;
    add_wake(offset, "after PD with CAL inside it");
    add_input(0.6, offset, "after PD with CAL inside it");

    // CAL in a wake frame repeats the offset frames after the wake frames
    add_input(-0.6, offset, "PD before CAL in a wake frame");
    power_down(5, 50);
    add_wake(offset, "CAL in a wake frame");
    frame_cal_cycle[frame_count-3] = 20;
    add_offset_frames(-1.1 * Lsb, 0, "offset -1.1 LSB after the wake frames");
    offset = -1.1 * Lsb;
    add_input(0.02, offset, "+20 mV, offset -1.1 LSB");
    add_input(-0.02, offset, "-20 mV, offset -1.1 LSB");
    add_full_scale(offset, "offset -1.1 LSB");

    // PD in the fourth offset frame of a calibration runs the offset frames again
    // after the wake frames, and PD in cycle 29 of the last one keeps its estimate
    add_calibration(0.1, offset, 7, 2.3 * Lsb, 0, "offset 2.3 LSB, cut by PD");
    frame_count -= OffsetFrames - 4;
    power_down(17, 70);
    add_wake(offset, "after PD in an offset frame");
    add_offset_frames(2.3 * Lsb, 0, "offset 2.3 LSB after PD");
    offset = 2.3 * Lsb;
    add_input(0.05, offset, "+50 mV, offset 2.3 LSB");
    add_calibration(-0.05, offset, 20, 0.4 * Lsb, 5, "offset 0.4 LSB, 5 of 8 raised");
    power_down(29, 45);
    offset = 0.4 * Lsb;
    add_wake(offset, "after PD in cycle 29 of the last offset frame");
    add_input(0.05, offset, "+50 mV, offset 0.4 LSB");
    add_input(-0.05, offset, "-50 mV, offset 0.4 LSB");

    // reset while PD is high starts over with the discarded and offset frames
    add_input(0.4, offset, "PD with a reset inside it");
    power_down(16, 90);
    frame_reset_in_pd[frame_count-1] = 1'b1;
    offset = 1.5 * Lsb;
    add_start(offset, 0, "after reset in PD");
    add_input(0.4, offset, "+0.4 V after reset in PD");

    // PD in a discarded frame after reset runs the wake frames, then the offset frames
    add_input(-0.4, offset, "reset before PD in a discarded frame");
    frame_reset_cycle[frame_count-1] = 2;
    for (int i = 0; i < 4; i++) add_frame(Discard, 0.3, 0.3, offset, $sformatf("discarded frame %0d before PD", i));
    power_down(6, 30);
    add_wake(offset, "after PD in a discarded frame");
    add_offset_frames(offset, 0, "after PD in a discarded frame");
    add_input(0.4, offset, "+0.4 V after PD in a discarded frame");
    add_full_scale(offset, "offset 1.5 LSB");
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

  function automatic string where();
    return $sformatf("frame %0d (%s), cycle %0d", current, frame_label[current], cycle);
  endfunction

  task automatic expect_bit(string name, logic actual, logic expected);
    if (actual !== expected) fail($sformatf("%s: %s = %b, expected %b", where(), name, actual, expected));
  endtask

  // Reset and PD as the converter takes them: two flip-flops from the pins, and
  // the core's edges only while the second one is high. The last core edge is the
  // one where the second falls, and it ends the frame.
  logic awake_meta = 1'b0;
  logic awake = 1'b0;
  bit halted = 1'b1;
  bit finishing = 1'b0;
  int edges = 0;

  task automatic stop_frame(int last_cycle);
    if (last_cycle == 30) finishing = 1'b1;
    else if (last_cycle >= 1 && last_cycle <= 29) begin
      if (frame_kind[current] == Offset) drop_offset_run();
      next_frame();
    end
    halted = 1'b1;
  endtask

  logic core_edge, last_edge;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      awake_meta = 1'b0;
      awake = 1'b0;
      cycle = 0;
    end else begin
      core_edge = awake;
      last_edge = awake && !awake_meta;
      edges++;
      awake = awake_meta;
      awake_meta = !pd;
      if (last_edge) begin
        stop_frame(cycle);
        cycle = 0;
      end else if (core_edge) begin
        if (halted) fresh = 1'b1;
        halted = 1'b0;
        cycle = (cycle + 1) % 32;
      end
    end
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
    if (rst_n && !pd) held = short ? 0.0 : (swp ? -input_volts : input_volts);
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
  int checked_flags = 0;

  // An offset run cut short leaves the estimate as it was.
  function automatic void drop_offset_run();
    offset_sum = 0;
    offset_count = 0;
  endfunction

  // r = M - MOFF in quarter LSB
  function automatic int expected_residue(int frame);
    return 2 * expected_magnitude(frame) - offset_quarters;
  endfunction

  // code before saturation
  function automatic int expected_code(int frame);
    int residue_quarters, signed_quarters;
    residue_quarters = expected_residue(frame);

    // The complement takes the two fraction bits too, so ~r is -r - 1/4 LSB.
    signed_quarters = expected_swap(frame) ? -residue_quarters - 1 : residue_quarters;
    return int'($floor((signed_quarters + 2) / 4.0));
  endfunction

  function automatic int expected_dout(int frame);
    int code = expected_code(frame);
    if (code > 511) code = 511;
    if (code < -512) code = -512;
    return code;
  endfunction

  // checks when a frame has run through cycle 30; the last DAC word is gone
  // when PD stopped the frame there
  task automatic end_of_frame(bit final_word);
    automatic int magnitude = expected_magnitude(current);
    automatic int expected_cks = frame_kind[current] == Normal ? 'hff : 0;
    automatic int expected_ckc = 0;
    automatic int residue, code;
    real level;

    level = expected_level(current);
    if (level - $floor(level) < 1e-3 || $ceil(level) - level < 1e-3)
      fail($sformatf("%s: the case lies on a decision threshold (%.4f half-LSB)", where(), level));

    // A restarted frame has no strobe in its short cycle 0.
    if (fresh) expected_cks &= ~1;
    for (int c = 10; c <= 28; c += 2) expected_ckc |= 1 << c;
    if (cks_cycles != expected_cks)
      fail($sformatf("%s: CKS rose in cycles %b, expected %b", where(), cks_cycles, expected_cks));
    if (ckc_cycles != expected_ckc || strobes != 10)
      fail($sformatf("%s: %0d CKC strobes in cycles %b, expected 10 in %b", where(), strobes,
                     ckc_cycles, expected_ckc));
    if (final_word && dac !== 10'(magnitude))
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
        if (frame_has_code[current] && expected_code(current) != frame_code[current])
          fail($sformatf("%s: the case gives code %0d, not %0d", where(), expected_code(current),
                         frame_code[current]));
        if ($signed(dout) !== code)
          fail($sformatf("%s: DOUT = %0d, expected %0d (M = %.1f, MOFF = %.2f, SWAP %0d)", where(),
                         $signed(dout), code, magnitude / 2.0, offset_quarters / 4.0,
                         expected_swap(current)));
        checked_codes++;
        expect_bit("OVR", ovr, expected_code(current) > FullScale || expected_code(current) < -FullScale);
        if (expected_code(current) > FullScale - 3 && expected_code(current) < FullScale + 3 ||
            expected_code(current) < 3 - FullScale && expected_code(current) > -3 - FullScale)
          checked_flags++;
      end
      default: ;
    endcase

    // the estimate in the converter, also through PD and the wake frames
    if (offset_quarters >= 0 && dut.offset_quarters !== 12'(offset_quarters))
      fail($sformatf("%s: offset estimate %0d quarter LSB, expected %0d", where(), dut.offset_quarters,
                     offset_quarters));
  endtask

  task automatic next_frame();
    current++;
    strobes = 0;
    cks_cycles = 0;
    ckc_cycles = 0;
    if (current < frame_count) input_volts = frame_strobe_input[current];
  endtask

  // first DVALID after a release, in clock edges from the pin
  int release_edge = 0;
  int release_frames = 0;
  bit release_seen = 1'b0;
  string release_name;
  int wake_dvalid_edges = -1;
  int reset_dvalid_edges = -1;

  task automatic note_release(string name);
    release_edge = edges;
    release_name = name;
    release_seen = 1'b1;
    release_frames = 0;
    while (current + release_frames < frame_count && frame_kind[current+release_frames] != Normal)
      release_frames++;
  endtask

  always @(posedge rst_n) if (!pd) note_release("RST_N rose");
  always @(negedge pd) if (rst_n) note_release("PD fell");

  int count, expected;

  always @(posedge dvalid) begin
    if (release_seen) begin
      count = edges - release_edge;
      expected = 33 + 32 * release_frames;
      if (count != expected)
        fail($sformatf("%s: first DVALID %0d edges after %s, expected %0d", where(), count, release_name,
                       expected));
      if (release_name == "PD fell" && release_frames == WakeFrames) wake_dvalid_edges = count;
      if (release_name == "RST_N rose" && release_frames == DiscardFrames + OffsetFrames)
        reset_dvalid_edges = count;
      release_seen = 1'b0;
    end
  end

  // outputs in the first half of each cycle; PD holds the analog controls low
  logic [9:0] last_dout = '0;
  logic last_ovr = 1'b0;

  always @(posedge clk) begin
    #1;
    if (pd) begin
      expect_bit("TRK", trk, 0);
      expect_bit("SMP", smp, 0);
      expect_bit("CKS", cks, 0);
      expect_bit("CKC", ckc, 0);
      expect_bit("SHORT", short, 0);
      expect_bit("DVALID", dvalid, 0);
      if (dac !== '0) fail($sformatf("%s: DAC %b in PD", where(), dac));
    end else if (!rst_n || halted) begin
      expect_bit("TRK", trk, 0);
      expect_bit("SMP", smp, 0);
      expect_bit("CKS", cks, 0);
      expect_bit("CKC", ckc, 0);
      expect_bit("SHORT", short, current < frame_count ? frame_kind[current] != Normal : 1'b1);
      expect_bit("DVALID", dvalid, 0);
      if (dac !== '0) fail($sformatf("%s: DAC %b while stopped", where(), dac));
    end else if (current < frame_count) begin
      expect_bit("TRK", trk, fresh && cycle == 1 ? 1'b0 : cycle <= 8);
      expect_bit("SMP", smp, cycle <= 7);
      expect_bit("CKS", cks, frame_kind[current] == Normal && cycle <= 8 && !(fresh && cycle == 1));
      expect_bit("CKC", ckc, cycle % 2 == 0 && cycle >= 10 && cycle <= 28);
      expect_bit("DVALID", dvalid, frame_kind[current] == Normal && cycle == 31);
      if (cycle < 31) expect_bit("SHORT", short, frame_kind[current] != Normal);
      else if (current + 1 < frame_count && frame_pd_cycle[current] != 31)
        expect_bit("SHORT", short, frame_kind[current+1] != Normal);
    end
    if (!rst_n) begin
      if (dout !== '0 || ovr !== 1'b0) fail($sformatf("%s: DOUT %b and OVR %b in reset", where(), dout, ovr));
    end else if ((dout !== last_dout || ovr !== last_ovr) &&
                 !(frame_kind[current] == Normal && cycle == 31 && !halted) && !finishing)
      fail($sformatf("%s: DOUT or OVR changed outside a DVALID cycle", where()));
    last_dout = dout;
    last_ovr = ovr;
  end

  // outputs in the second half, then the stimulus for the next half cycle
  always @(negedge clk) begin
    #1;
    if (pd) begin
      expect_bit("TRK", trk, 0);
      expect_bit("CKS", cks, 0);
      expect_bit("CKC", ckc, 0);
    end else if (!rst_n || halted) begin
      expect_bit("TRK", trk, 0);
      expect_bit("CKS", cks, 0);
      expect_bit("CKC", ckc, 0);
    end else if (current < frame_count) begin
      expect_bit("TRK", trk, cycle == 31 || cycle < 8);
      expect_bit("SMP", smp, cycle <= 7);
      expect_bit("CKS", cks, frame_kind[current] == Normal && (cycle == 7 || cycle == 8));
      expect_bit("CKC", ckc, 0);
      expect_bit("DVALID", dvalid, frame_kind[current] == Normal && cycle == 31);
      if (cycle < 31) expect_bit("SHORT", short, frame_kind[current] != Normal);
    end
    if (rst_n && dout !== last_dout) fail($sformatf("%s: DOUT changed on a falling edge", where()));
    if (rst_n && finishing) begin
      end_of_frame(1'b0);
      finishing = 1'b0;
      next_frame();
    end else if (rst_n && !halted && current < frame_count && cycle == 31) end_of_frame(!pd);

    #1;
    if (rst_n && !halted && current < frame_count) begin
      if (cycle == 1) fresh = 1'b0;
      if (cycle == 7) input_volts = frame_sample_input[current];
      if (cycle == 31) next_frame();
    end
  end

  // events of the script, each at a random point of its cycle
  int seed = 29;

  function automatic real random_phase();
    return 0.3 + ($unsigned($random(seed)) % 1500) / 100.0;
  endfunction

  task automatic pulse_cal();
    #(random_phase());
    cal = 1'b1;
    #(ClockPeriod);
    cal = 1'b0;
  endtask

  // The frame in which reset or PD comes ends there, and the script goes on
  // with the frames after it.
  task automatic reset_pulse(int cycles);
    #(random_phase());
    rst_n = 1'b0;
    if (!halted) next_frame();
    halted = 1'b1;
    fresh = 1'b1;
    finishing = 1'b0;
    drop_offset_run();
    offset_quarters = -1;
    cal = 1'b0;
    repeat (cycles) @(posedge clk);
    #(random_phase());
    rst_n = 1'b1;
  endtask

  task automatic power_down_pulse(int frame);
    #(random_phase());
    pd = 1'b1;
    if (frame_reset_in_pd[frame] || frame_cal_in_pd[frame]) begin
      repeat (5) @(posedge clk);
      if (frame_reset_in_pd[frame]) reset_pulse(4);
      else pulse_cal();
    end
    repeat (frame_pd_cycles[frame] - 5 * (frame_reset_in_pd[frame] || frame_cal_in_pd[frame]))
      @(posedge clk);
    #(random_phase());
    pd = 1'b0;
  endtask

  always @(posedge clk) begin
    #0.01;
    if (rst_n && !pd && !halted && current < frame_count) begin
      if (cycle == frame_cal_cycle[current]) fork pulse_cal(); join_none
      if (cycle == frame_reset_cycle[current]) fork reset_pulse(frame_reset_cycles[current]); join_none
      if (cycle == frame_pd_cycle[current]) fork power_down_pulse(current); join_none
    end
  end

  initial begin
    build_script();
    input_volts = frame_strobe_input[0];
    #1 rst_n = 1'b0;
    #(3 * ClockPeriod + 2) rst_n = 1'b1;

    wait (current == frame_count);
    $display("checked %0d frames, %0d codes, %0d of them next to the full scale", frame_count,
             checked_codes, checked_flags);
    $display("first DVALID %0d edges after RST_N rose, %0d after PD fell", reset_dvalid_edges,
             wake_dvalid_edges);
    if (reset_dvalid_edges < 0 || wake_dvalid_edges < 0) fail("no first DVALID after a release was timed");
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a run that hangs, so that it prints no figure.
  initial begin
    #(ClockPeriod * 32 * (MaxFrames + 20));
    $fatal(1, "the frame script did not finish");
  end

endmodule
