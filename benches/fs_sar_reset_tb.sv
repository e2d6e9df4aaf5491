// Reset test of fs_sar with unknown and random inputs
`timescale 1ns / 1ps

module fs_sar_reset_tb;

  localparam real ClockPeriod = 15.625;
  localparam int Outputs = 27;

  logic clk, rst_n, cal, swp, cmp;
  logic pd = 1'b0;
  logic trk, smp, cks, ckc, short, dvalid, ovr;
  logic [9:0] dac, dout;

  fs_sar dut (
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

  // every output bit, and the ones seen unknown
  logic [Outputs-1:0] observed;
  logic [Outputs-1:0] unknown = '0;
  string names[Outputs];

  assign observed = {trk, smp, cks, ckc, short, dac, dout, dvalid, ovr};

  initial begin
    names[26] = "TRK";
    names[25] = "SMP";
    names[24] = "CKS";
    names[23] = "CKC";
    names[22] = "SHORT";
    for (int i = 0; i < 10; i++) begin
      names[12+i] = $sformatf("DAC[%0d]", i);
      names[2+i]  = $sformatf("DOUT[%0d]", i);
    end
    names[1] = "DVALID";
    names[0] = "OVR";
  end

  task automatic check(string phase);
    for (int i = 0; i < Outputs; i++) begin
      if ((observed[i] === 1'bx || observed[i] === 1'bz) && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("UNKNOWN %0.1f ns: %s is %b %s", $realtime, names[i], observed[i], phase);
      end
    end
  endtask

  int seed = 11;
  int cycles;
  int valid_frames = 0;
  int power_downs = 0;

  always @(posedge dvalid) valid_frames++;
  always @(posedge pd) power_downs++;

  // PD at a random point of the cycle, for a random number of cycles
  task automatic power_down();
    #(0.3 + ($unsigned($random(seed)) % 700) / 100.0);
    pd = 1'b1;
    repeat (3 + $unsigned($random(seed)) % 200) @(posedge clk);
    #(0.3 + ($unsigned($random(seed)) % 1500) / 100.0);
    pd = 1'b0;
  endtask

  initial begin
    // Reset asserted while the clock and every input but PD are unknown. PD must
    // be driven, because it masks the analog controls at once.
    #20 rst_n = 1'b0;
    #5 check("in reset with the clock unknown");

    // clock running, the other inputs still unknown
    clk = 1'b0;
    repeat (8) begin
      #(ClockPeriod / 2) clk = ~clk;
      #1 check("in reset with the inputs unknown");
    end

    // released with random inputs, CAL and PD rarely, through the discarded and
    // offset frames and into normal ones
    for (cycles = 0; cycles < 32 * 80; cycles++) begin
      #(ClockPeriod / 2 - 1) clk = 1'b1;
      #1 check("after reset");
      swp = $random(seed);
      cmp = $random(seed);
      #(ClockPeriod / 2 - 1) clk = 1'b0;
      #1 check("after reset");
      if (cycles == 0) rst_n = 1'b1;
      cal = ($random(seed) & 1023) == 0;
      if (cycles > 32 * 40 && !pd && ($random(seed) & 511) == 0) fork power_down(); join_none
    end

    $display("%0d frames after reset, %0d of them with DVALID, %0d power-downs", cycles / 32, valid_frames,
             power_downs);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
