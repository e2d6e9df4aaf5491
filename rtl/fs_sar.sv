// Conversion control of fagus-swap. A 32-cycle frame at 64 MHz tracks for eight
// cycles while the swap comparator is strobed on every rising edge, then runs a
// ten-step SAR search (nine magnitude bits and a half-LSB step) on the main
// comparator. Offset frames with the follower gates tied to VCM are averaged after
// reset and on CAL, and every later magnitude has that offset removed before the
// sign is applied and the result is rounded once to the 10-bit output.
`timescale 1ns / 1ps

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

  // frame counter and mode sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= '0;
      mode <= FirstMode;
      frames_left <= 4'(FirstFrames);
      cal_seen <= 1'b0;
    end else begin
      cycle <= cycle + 5'd1;
      if (cycle == 5'd30) begin
        mode <= next_mode;
        frames_left <= next_frames_left;
        cal_seen <= calibrate && next_mode != Offset;
      end else begin
        cal_seen <= calibrate;
      end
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
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) short <= FirstMode != Normal;
    else if (cycle == 5'd30) short <= (next_mode != Normal);
  end

  // sign of the frame
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) swap <= 1'b0;
    else if (cycle == 5'd9) swap <= (mode == Normal) && swp;
  end

  // SAR search, MSB trial set while TRK is still high
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac <= '0;
      step <= '0;
    end else if (cycle == 5'd0) begin
      dac <= 10'b10_0000_0000;
      step <= 4'd9;
    end else if (!cycle[0] && cycle >= 5'd10 && cycle <= 5'd28) begin
      if (cmp) dac[step] <= 1'b0;
      if (step != 0) begin
        dac[step-1] <= 1'b1;
        step <= step - 4'd1;
      end
    end
  end

  // offset estimate, in quarter LSB
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      offset_sum <= '0;
      offset_quarters <= '0;
    end else if (cycle == 5'd30) begin
      if (mode == Offset) begin
        if (frames_left == 4'(OFFSET_FRAMES - 1)) offset_sum <= 13'(dac);
        else offset_sum <= offset_sum + 13'(dac);
        if (frames_left == 0) offset_quarters <= 12'((14'(offset_sum) + 14'(dac) + 14'd2) >> 2);
      end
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
    if (!rst_n) begin
      dout <= '0;
      dvalid <= 1'b0;
    end else begin
      dvalid <= (cycle == 5'd30) && (mode == Normal);
      if (cycle == 5'd30 && mode == Normal) begin
        if (rounded > 14'sd511) dout <= 10'h1ff;
        else if (rounded < -14'sd512) dout <= 10'h200;
        else dout <= rounded[9:0];
      end
    end
  end

endmodule
