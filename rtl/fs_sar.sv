// Conversion control of fagus-swap. A 32-cycle frame at 64 MHz tracks for eight
// cycles while the swap comparator is strobed on every rising edge, then runs a
// ten-step SAR search (nine magnitude bits and a half-LSB step) on the main
// comparator. Offset frames with the follower gates tied to VCM are averaged after
// reset and on CAL, and every later magnitude has that offset removed before the
// sign is applied and the result is rounded once to the 10-bit output. Reset and
// power-down stop the whole core behind one clock gate, power-down also stops the
// clock at the pin behind a second, and inside the core only the
// cycle counter, the phase and strobe registers, DVALID and the CAL synchronizer
// see every edge, while the others sit behind gates that open only in the cycles
// where they can change.
`timescale 1ns / 1ps

// Clock gate. Synthesis with SG13G2_CELLS defined takes the kit's cell, and
// simulation takes the same latch and AND.
module fs_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SG13G2_CELLS
  sg13g2_lgcp_1 gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated_clk)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched <= enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule

module fs_sar #(
    parameter int DISCARD_FRAMES = 8,
    parameter int OFFSET_FRAMES = 8,
    parameter int WAKE_FRAMES = 8,
    parameter bit CALIBRATED_AT_RESET = 1'b0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       pd,
    input  logic       swp,
    input  logic       cmp,
    output logic       trk,
    output logic       smp,
    output logic       cks,
    output logic       ckc,
    output logic       short,
    output logic [9:0] dac,
    output logic [9:0] dout,
    output logic       dvalid,
    output logic       ovr
);

  localparam int LastCycle = 31;

  typedef enum logic [1:0] {
    Discard,
    Offset,
    Normal
  } mode_t;

  // A count of zero skips that kind of frame after reset, so a bench that starts
  // from a settled operating point can go straight to the offset frames. A bench
  // build may also take the zero estimate after reset as a finished calibration,
  // which starts it in a normal frame with the offset logic still in the netlist.
  localparam bit FirstOffset = OFFSET_FRAMES > 0 && !CALIBRATED_AT_RESET;
  localparam mode_t FirstMode = DISCARD_FRAMES > 0 ? Discard : FirstOffset ? Offset : Normal;
  localparam int FirstFrames = DISCARD_FRAMES > 0 ? DISCARD_FRAMES - 1 : FirstOffset ? OFFSET_FRAMES - 1 : 0;

  // Reset and power-down synchronizer. RST_N clears it at once, and both
  // releases pass two flip-flops. PD enters through the same two, so the core
  // never sees the pin change near one of its edges. The pin itself only masks
  // the analog controls below.
  logic awake_meta, awake;

  // Root clock gate. Once AWAKE has fallen with PD still high, the gate stops
  // the clock pin's edges at its latch, so in power-down no flip-flop or clock
  // buffer toggles. PD's fall opens it asynchronously, and a short first pulse
  // can only reach the synchronizer, whose second stage holds a stable input.
  logic root_clk;

  fs_clock_gate root_gate (
      .clk(clk),
      .enable(!pd || awake),
      .gated_clk(root_clk)
  );

  always_ff @(posedge root_clk or negedge rst_n) begin
    if (!rst_n) begin
      awake_meta <= 1'b0;
      awake <= 1'b0;
    end else begin
      awake_meta <= !pd;
      awake <= awake_meta;
    end
  end

  // The core's last edge before it stops is the one where AWAKE falls, and that
  // edge clears the frame and loads the wake frames. The core samples AWAKE_META
  // only a whole cycle after it was taken, as a second stage would. Every core
  // register is reset by RST_N directly, which is safe because the core clock
  // stays stopped until the third edge after the release.
  logic entering, running, core_clk;

  assign entering = awake && !awake_meta;
  assign running = awake && awake_meta;

  fs_clock_gate core_gate (
      .clk(root_clk),
      .enable(awake),
      .gated_clk(core_clk)
  );

  // CAL synchronizer
  logic cal_meta, cal_sync;

  always_ff @(posedge core_clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_meta <= 1'b0;
      cal_sync <= 1'b0;
    end else begin
      cal_meta <= cal;
      cal_sync <= cal_meta;
    end
  end

  logic [4:0] cycle;
  mode_t mode;
  logic [3:0] frames_left;
  logic calibrated;
  logic cal_seen;

  logic [12:0] offset_sum;
  logic [11:0] offset_quarters;
  logic swap;
  logic [3:0] step;

  logic tracking, sampling, shorted, valid;
  logic [9:0] trial;
  logic cks_enable, ckc_enable, cks_hold;

  // next frame's mode, taken at the end of cycle 30 and on the way into power-down
  mode_t next_mode;
  logic [3:0] next_frames_left;
  logic frame_end, completing, estimate_kept, calibrate;

  assign frame_end = cycle == 5'd30 || entering;
  assign completing = cycle == 5'd30 && mode == Offset && frames_left == 0;
  assign estimate_kept = calibrated || completing;
  assign calibrate = cal_seen || cal_sync;

  always_comb begin
    next_mode = Normal;
    next_frames_left = frames_left;
    if (entering && WAKE_FRAMES > 0) begin
      next_mode = Discard;
      next_frames_left = 4'(WAKE_FRAMES - 1);
    end else if (!entering && mode != Normal && frames_left != 0) begin
      next_mode = mode;
      next_frames_left = frames_left - 4'd1;
    end else if (OFFSET_FRAMES > 0 && (calibrate || !estimate_kept)) begin
      next_mode = Offset;
      next_frames_left = 4'(OFFSET_FRAMES - 1);
    end
  end

  // Clock gates. The SAR gate also opens in cycle 9, where the frame's sign is taken.
  logic sar_cycle, frame_clk, offset_clk, output_clk, sar_clk;

  assign sar_cycle = cycle == 5'd0 || cycle == 5'd9 || (!cycle[0] && cycle >= 5'd10 && cycle <= 5'd28);

  fs_clock_gate frame_gate (
      .clk(core_clk),
      .enable(frame_end),
      .gated_clk(frame_clk)
  );

  fs_clock_gate offset_gate (
      .clk(core_clk),
      .enable(cycle == 5'd30 && mode == Offset),
      .gated_clk(offset_clk)
  );

  fs_clock_gate output_gate (
      .clk(core_clk),
      .enable(cycle == 5'd30 && mode == Normal),
      .gated_clk(output_clk)
  );

  fs_clock_gate sar_gate (
      .clk(core_clk),
      .enable(sar_cycle || entering),
      .gated_clk(sar_clk)
  );

  // cycle counter and calibration request
  always_ff @(posedge core_clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= '0;
      cal_seen <= 1'b0;
    end else begin
      cycle <= entering ? 5'd0 : cycle + 5'd1;
      if (frame_end) cal_seen <= calibrate && next_mode != Offset;
      else cal_seen <= calibrate;
    end
  end

  // mode sequence, once a frame
  always_ff @(posedge frame_clk or negedge rst_n) begin
    if (!rst_n) begin
      mode <= FirstMode;
      frames_left <= 4'(FirstFrames);
      calibrated <= CALIBRATED_AT_RESET;
    end else begin
      mode <= next_mode;
      frames_left <= next_frames_left;
      calibrated <= estimate_kept && next_mode != Offset;
    end
  end

  // sampling phase
  always_ff @(posedge core_clk or negedge rst_n) begin
    if (!rst_n) sampling <= 1'b0;
    else sampling <= !entering && ((cycle == 5'(LastCycle)) || (cycle < 5'd7));
  end

  // TRK rises half a cycle before SMP and falls half a cycle after it, so the
  // bottom plates leave the followers only once the top plates are open.
  always_ff @(negedge core_clk or negedge rst_n) begin
    if (!rst_n) tracking <= 1'b0;
    else tracking <= running && ((cycle == 5'(LastCycle)) || (cycle < 5'd8));
  end

  // strobe gating, changed on the falling edge so the gated clocks cannot glitch
  always_ff @(negedge core_clk or negedge rst_n) begin
    if (!rst_n) begin
      cks_enable <= 1'b0;
      ckc_enable <= 1'b0;
    end else begin
      cks_enable <= running && (mode == Normal) && ((cycle == 5'(LastCycle)) || (cycle < 5'd6));
      ckc_enable <= running && cycle[0] && (cycle >= 5'd9) && (cycle <= 5'd27);
    end
  end

  // The swap comparator's last strobe is held high through cycle 8. Its reset
  // kicks the inputs by tens of mV, and that kick must come after TRK has opened
  // the input switches, not 7.8 ns before the sampling edge.
  always_ff @(posedge core_clk or negedge rst_n) begin
    if (!rst_n) cks_hold <= 1'b0;
    else cks_hold <= !entering && (mode == Normal) && (cycle == 5'd6 || cycle == 5'd7);
  end

  // SHORT holds for a whole offset frame and is set before TRK rises
  always_ff @(posedge frame_clk or negedge rst_n) begin
    if (!rst_n) shorted <= FirstMode != Normal;
    else shorted <= (next_mode != Normal);
  end

  // sign of the frame
  always_ff @(posedge sar_clk or negedge rst_n) begin
    if (!rst_n) swap <= 1'b0;
    else if (entering) swap <= 1'b0;
    else if (cycle == 5'd9) swap <= (mode == Normal) && swp;
  end

  // SAR search, MSB trial set while TRK is still high
  always_ff @(posedge sar_clk or negedge rst_n) begin
    if (!rst_n) begin
      trial <= '0;
      step <= '0;
    end else if (entering) begin
      trial <= '0;
      step <= '0;
    end else if (cycle == 5'd0) begin
      trial <= 10'b10_0000_0000;
      step <= 4'd9;
    end else if (cycle != 5'd9) begin
      if (cmp) trial[step] <= 1'b0;
      if (step != 0) begin
        trial[step-1] <= 1'b1;
        step <= step - 4'd1;
      end
    end
  end

  // offset estimate, in quarter LSB
  // The DAC word counts half LSBs, so the estimate is 2 * total / OFFSET_FRAMES,
  // rounded. A bench build may take fewer frames, a power of two.
  localparam int OffsetShift = OFFSET_FRAMES > 1 ? $clog2(OFFSET_FRAMES) : 0;
  logic [13:0] offset_total;

  assign offset_total = frames_left == 4'(OFFSET_FRAMES - 1) ? 14'(trial) : 14'(offset_sum) + 14'(trial);

  always_ff @(posedge offset_clk or negedge rst_n) begin
    if (!rst_n) begin
      offset_sum <= '0;
      offset_quarters <= '0;
    end else begin
      offset_sum <= offset_total[12:0];
      if (frames_left == 0)
        offset_quarters <= 12'(((15'(offset_total) << 1) + 15'(OFFSET_FRAMES / 2)) >> OffsetShift);
    end
  end

  // correction: r = M - MOFF, sign, then one rounding and saturation
  logic signed [13:0] residue, signed_residue, rounded;

  always_comb begin
    residue = $signed({3'b000, trial, 1'b0}) - $signed({2'b00, offset_quarters});
    signed_residue = swap ? ~residue : residue;
    rounded = (signed_residue + 14'sd2) >>> 2;
  end

  always_ff @(posedge core_clk or negedge rst_n) begin
    if (!rst_n) valid <= 1'b0;
    else valid <= !entering && (cycle == 5'd30) && (mode == Normal);
  end

  // beyond +/-0.80 V, the full scale at the nominal LSB
  always_ff @(posedge output_clk or negedge rst_n) begin
    if (!rst_n) ovr <= 1'b0;
    else ovr <= rounded > 14'sd432 || rounded < -14'sd432;
  end

  // PD powers the analog part down at once, so its controls drop with the pin and
  // do not wait for the synchronizer.
  assign trk = tracking && !pd;
  assign smp = sampling && !pd;
  assign cks = ((core_clk && cks_enable) || cks_hold) && !pd;
  assign ckc = core_clk && ckc_enable && !pd;
  assign short = shorted && !pd;
  assign dac = pd ? 10'd0 : trial;
  assign dvalid = valid && !pd;

  always_ff @(posedge output_clk or negedge rst_n) begin
    if (!rst_n) dout <= '0;
    else if (rounded > 14'sd511) dout <= 10'h1ff;
    else if (rounded < -14'sd512) dout <= 10'h200;
    else dout <= rounded[9:0];
  end

endmodule
