// Reset test of fs_sar with unknown and random inputs
`timescale 1ns / 1ps

module fs_sar_reset_tb;

  localparam real ClockPeriod = 15.625;
  localparam int Outputs = 26;

  logic clk, rst_n, cal, swp, cmp;
  logic trk, smp, cks, ckc, short, dvalid;
  logic [9:0] dac, dout;

  fs_sar dut (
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

  // every output bit, and the ones seen unknown
  logic [Outputs-1:0] observed;
  logic [Outputs-1:0] unknown = '0;
  string names[Outputs];

  assign observed = {trk, smp, cks, ckc, short, dac, dout, dvalid};

  initial begin
    names[25] = "TRK";
    names[24] = "SMP";
    names[23] = "CKS";
    names[22] = "CKC";
    names[21] = "SHORT";
    for (int i = 0; i < 10; i++) begin
      names[11+i] = $sformatf("DAC[%0d]", i);
      names[1+i]  = $sformatf("DOUT[%0d]", i);
    end
    names[0] = "DVALID";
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

  always @(posedge dvalid) valid_frames++;

  initial begin
    // reset asserted while the clock and every other input are unknown
    #20 rst_n = 1'b0;
    #5 check("in reset with the clock unknown");

    // clock running, the other inputs still unknown
    clk = 1'b0;
    repeat (8) begin
      #(ClockPeriod / 2) clk = ~clk;
      #1 check("in reset with the inputs unknown");
    end

    // released with random inputs, CAL rarely, through the discarded and offset
    // frames and into normal ones
    for (cycles = 0; cycles < 32 * 40; cycles++) begin
      #(ClockPeriod / 2 - 1) clk = 1'b1;
      #1 check("after reset");
      swp = $random(seed);
      cmp = $random(seed);
      #(ClockPeriod / 2 - 1) clk = 1'b0;
      #1 check("after reset");
      if (cycles == 0) rst_n = 1'b1;
      cal = ($random(seed) & 1023) == 0;
    end

    $display("%0d frames after reset, %0d of them with DVALID", cycles / 32, valid_frames);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
