# fagus-swap

fagus-swap is a 10-bit, 2 MS/s SAR ADC with its own input buffer, for the I and Q
baseband of a narrowband IoT receiver on IHP SG13G2. Buffer and converter share
one rail of 1.14 to 1.32 V over 0 to 85 C, and the input is 1.6 Vpp
differential around 0.6 V.

The buffer is a pair of deliberately unlike source followers. A StrongARM swap
comparator decides which input is higher, and CMOS switches route that input to
an NMOS follower and the lower one to a PMOS follower, so each follower covers
only half the range. The pair's level shift of about 0.8 V is cancelled in the
CDAC by a replica pair on VCM that drives a level-shift section of the same size
as the signal section. SWAP is the sign bit, the SAR resolves the magnitude in
nine bits and a half-LSB step, and the conversion control removes the residual
offset, measured in offset frames with the follower gates on VCM, before it
applies the sign.

```
 VINP, VINN ─┬─► fs_swap ── GN, GP ──► fs_followers ── FN, FP ──► fs_cdac ── TOPP, TOPN ──► fs_strongarm (main) ── CMP
             │     ▲ SWP                  ▲ VCM      └─ RP, RN ──►   ▲                                            │
             └─► fs_strongarm (swap)      fs_iref ── IBN, IBP, VCM, VCMT                                          ▼
                        ▲ CKS        CLK 64 MHz, RST_N, CAL ──► fs_sar ── TRK SMP SHORT DAC[9:0] CKC ──► DOUT[9:0], DVALID
```

## Results

Every figure below is from the schematic (no block is drawn yet), simulated
with `signoff sim` on the named bench, by the runs that went into this version.
The extracted-core rows (offset, settling) still stand on the schematic, and
the layout of the swap switches and the follower pair is an open item. CI's own
`signoff run` repeats every row, with mismatch where the row asks for it, and
its report in `build/signoff/fagus_swap/report.json` is the one that counts.

| Row | Limit | tt | ss_cold | ff_hot | Bench, run |
|---|---|---|---|---|---|
| Code error, eight DC inputs, transistors | 2 LSB (tt), 4 LSB | 1.19 | 0.81 | 0.83 | dc, nominal at each corner |
| Codes at +/-0.80 V against the fitted gain (own row) | 4 LSB | 0.01 | 0.41 | 0.17 | dc, nominal at each corner |
| Residual pair offset, sigma | 5 mV (stretch 2.5 mV) | 1.62 mV | | | offset, 30 samples at tt |
| Follower settling, full-scale and swap-flip steps | 0.5 LSB | 0.069 | 0.011 | 0.052 | settle |
| Follower VGS + VDSAT at zero input | 0.54 V | 0.439 | 0.517 | 0.356 | headroom |
| Reference start-up to 1% | 2 us | 0.79 | 0.96 | 0.62 | startup, fast and slow ramps |
| Total power, 2 MS/s | 400 uW | not measured | | | power: its operating point with the logic as standard-cell transistors does not converge |
| SNDR, SFDR, model agreement | 50 dB, 56 dB, 1 LSB | open | | | the model is not built yet |

Gain error against the nominal 1.85 mV LSB is +1.1% at tt (dc bench),
reported and not judged. The power bench has not yet given a figure, because
ngspice finds no operating point for the converter with its 485 standard cells
as transistors, and the row stays open. Once it runs, it measures a discarded
frame after reset, in which the swap comparator is idle, since the standard
cells are too slow to simulate up to the first normal frame. The comparator
figures that `make comparator` records are in `doc/comparator.rst`.


## Use

The project needs `signoff`, the sign-off command installed on the design
machine, besides ngspice 45 with XSPICE and Icarus (for d_cosim), Icarus
Verilog, Yosys with read_slang, and the IHP SG13G2 kit under `$PDK_ROOT`.
`signoff run` prints a verdict as its last line, and only `SIGNOFF PASS` is
signed off. Until every row is met, the run ends in `SIGNOFF OPEN` with the open
items listed in `signoff/pending`.

Hold RST_N low until the supply is valid. After reset the converter discards
eight frames while the bias settles, then averages eight offset frames, so the
first DVALID comes about 8.5 us after RST_N rises, at the end of the seventeenth
frame. CAL, seen by cycle 30 of a frame, repeats the offset frames (without the
discarded ones) from the frame after.

Two commands do all the set-up on a fresh machine:

```
make dc      # converts the eight DC inputs at the typical corner and prints the codes
make test    # measurement tests, signoff run on each configuration, the open items
```

`.ci/run` installs what CI needs and calls `make test`.

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block, and the top level `fs_adc` with its estimated wire loads |
| `rtl/fs_sar.sv` | conversion control |
| `benches/` | ngspice decks, one for each bench in `signoff/fagus_swap.toml` |
| `measure/` | figures computed from what the decks write (code error, settling error, offset referral, power) |
| `budget/budget.py` | noise and distortion budget against the SNDR row |
| `scripts/` | synthesis onto the kit's standard cells for the power bench |
| `signoff/` | configuration, the copy of the locked limits, the open items |
| `doc/` | design review and design failures |
