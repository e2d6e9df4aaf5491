// Conversion control of fagus-swap. A 32-cycle frame at 64 MHz tracks for eight
// cycles while the swap comparator is strobed on every rising edge, then runs a
// ten-step SAR search (nine magnitude bits and a half-LSB step) on the main
// comparator. Offset frames with the follower gates tied to VCM are averaged after
// reset and on CAL, and every later magnitude has that offset removed before the
// sign is applied and the result is rounded once to the 10-bit output. Only the
// cycle counter, the phase and strobe registers, DVALID and the CAL request see
// every clock edge. The others sit behind clock gates that open only in the
// cycles where they can change.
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
    parameter int OFFSET_FRAMES  = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       swp,
    input  logic       cmp,
    output logic       trk,
    output logic       smp,
    output logic       cks,
    output logic       ckc,
    output logic       short,
    output logic [9:0] dac,
    output logic [9:0] dout,
    output logic       dvalid
);

  localparam int LastCycle = 31;

  typedef enum logic [1:0] {
    Discard,
    Offset,
    Normal
  } mode_t;

  // A count of zero skips that kind of frame after reset, so a bench that starts
  // from a settled operating point can go straight to the offset frames.
  localparam mode_t FirstMode = DISCARD_FRAMES > 0 ? Discard : OFFSET_FRAMES > 0 ? Offset : Normal;
  localparam int FirstFrames = DISCARD_FRAMES > 0 ? DISCARD_FRAMES - 1 : OFFSET_FRAMES > 0 ? OFFSET_FRAMES - 1 : 0;

  logic [4:0] cycle;
  mode_t mode;
  logic [3:0] frames_left;
  logic cal_seen;

  logic [12:0] offset_sum;
  logic [11:0] offset_quarters;
  logic swap;
  logic [3:0] step;

  logic cks_enable, ckc_enable;

  // next frame's mode, taken at the end of cycle 30
  mode_t next_mode;
  logic [3:0] next_frames_left;
  logic calibrate;

  assign calibrate = cal_seen || cal;

  always_comb begin
    next_mode = Normal;
    next_frames_left = frames_left;
    if (mode != Normal && frames_left != 0) begin
      next_mode = mode;
      next_frames_left = frames_left - 4'd1;
    end else if (OFFSET_FRAMES > 0 && (mode == Discard || calibrate)) begin
      next_mode = Offset;
      next_frames_left = 4'(OFFSET_FRAMES - 1);
    end
  end

  // Clock gates. The SAR gate also opens in cycle 9, where the frame's sign is taken.
  logic sar_cycle, frame_clk, offset_clk, output_clk, sar_clk;

  assign sar_cycle = cycle == 5'd0 || cycle == 5'd9 || (!cycle[0] && cycle >= 5'd10 && cycle <= 5'd28);

  fs_clock_gate frame_gate (
      .clk(clk),
      .enable(cycle == 5'd30),
      .gated_clk(frame_clk)
  );

  fs_clock_gate offset_gate (
      .clk(clk),
      .enable(cycle == 5'd30 && mode == Offset),
      .gated_clk(offset_clk)
  );

  fs_clock_gate output_gate (
      .clk(clk),
      .enable(cycle == 5'd30 && mode == Normal),
      .gated_clk(output_clk)
  );

  fs_clock_gate sar_gate (
      .clk(clk),
      .enable(sar_cycle),
      .gated_clk(sar_clk)
  );

  // cycle counter and calibration request
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= '0;
      cal_seen <= 1'b0;
    end else begin
      cycle <= cycle + 5'd1;
      if (cycle == 5'd30) cal_seen <= calibrate && next_mode != Offset;
      else cal_seen <= calibrate;
    end
  end

  // mode sequence, once a frame
  always_ff @(posedge frame_clk or negedge rst_n) begin
    if (!rst_n) begin
      mode <= FirstMode;
      frames_left <= 4'(FirstFrames);
    end else begin
      mode <= next_mode;
      frames_left <= next_frames_left;
    end
  end

  // sampling phase
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) smp <= 1'b0;
    else smp <= (cycle == 5'(LastCycle)) || (cycle < 5'd7);
  end

  // TRK rises half a cycle before SMP and falls half a cycle after it, so the
  // bottom plates leave the followers only once the top plates are open.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) trk <= 1'b0;
    else trk <= (cycle == 5'(LastCycle)) || (cycle < 5'd8);
  end

  // strobe gating, changed on the falling edge so the gated clocks cannot glitch
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cks_enable <= 1'b0;
      ckc_enable <= 1'b0;
    end else begin
      cks_enable <= (mode == Normal) && ((cycle == 5'(LastCycle)) || (cycle < 5'd6));
      ckc_enable <= cycle[0] && (cycle >= 5'd9) && (cycle <= 5'd27);
    end
  end

  // The swap comparator's last strobe is held high through cycle 8. Its reset
  // kicks the inputs by tens of mV, and that kick must come after TRK has opened
  // the input switches, not 7.8 ns before the sampling edge.
  logic cks_hold;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cks_hold <= 1'b0;
    else cks_hold <= (mode == Normal) && (cycle == 5'd6 || cycle == 5'd7);
  end

  assign cks = (clk & cks_enable) | cks_hold;
  assign ckc = clk & ckc_enable;

  // SHORT holds for a whole offset frame and is set before TRK rises
  always_ff @(posedge frame_clk or negedge rst_n) begin
    if (!rst_n) short <= FirstMode != Normal;
    else short <= (next_mode != Normal);
  end

  // sign of the frame
  always_ff @(posedge sar_clk or negedge rst_n) begin
    if (!rst_n) swap <= 1'b0;
    else if (cycle == 5'd9) swap <= (mode == Normal) && swp;
  end

  // SAR search, MSB trial set while TRK is still high
  always_ff @(posedge sar_clk or negedge rst_n) begin
    if (!rst_n) begin
      dac <= '0;
      step <= '0;
    end else if (cycle == 5'd0) begin
      dac <= 10'b10_0000_0000;
      step <= 4'd9;
    end else if (cycle != 5'd9) begin
      if (cmp) dac[step] <= 1'b0;
      if (step != 0) begin
        dac[step-1] <= 1'b1;
        step <= step - 4'd1;
      end
    end
  end

  // offset estimate, in quarter LSB
  // The DAC word counts half LSBs, so the estimate is 2 * total / OFFSET_FRAMES,
  // rounded. A bench build may take fewer frames, a power of two.
  localparam int OffsetShift = OFFSET_FRAMES > 1 ? $clog2(OFFSET_FRAMES) : 0;
  logic [13:0] offset_total;

  assign offset_total = frames_left == 4'(OFFSET_FRAMES - 1) ? 14'(dac) : 14'(offset_sum) + 14'(dac);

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
    residue = $signed({3'b000, dac, 1'b0}) - $signed({2'b00, offset_quarters});
    signed_residue = swap ? ~residue : residue;
    rounded = (signed_residue + 14'sd2) >>> 2;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) dvalid <= 1'b0;
    else dvalid <= (cycle == 5'd30) && (mode == Normal);
  end

  always_ff @(posedge output_clk or negedge rst_n) begin
    if (!rst_n) dout <= '0;
    else if (rounded > 14'sd511) dout <= 10'h1ff;
    else if (rounded < -14'sd512) dout <= 10'h200;
    else dout <= rounded[9:0];
  end

endmodule
