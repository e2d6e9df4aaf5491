* fs_cdac: sampling CDAC with level-shift sections, bottom-plate switches and drivers
.subckt fs_cdac FN FP RN RP VCMT VREF TOPP TOPN TRK SMP DAC9 DAC8 DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 VDD VSS

* The bottom-plate switches and their drivers run from VREF. A rail PMOS then has its gate,
* source and n-well all at VREF when off, even with VDD at 1.14 V, and the track NMOS gates
* get VREF's overdrive. The VDD-level inputs are within 0.12 V of VREF at every corner.

* track and convert phases
* Each phase starts only after the other's enable has fallen, so track and rail switches never
* conduct together. The gap is about 0.4 ns at ff_hot.
XMtrkbp TRKB TRK VREF VREF sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small input load
XMtrkbn TRKB TRK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMtreqpa TREQ_S TRKB VREF VREF sg13_lv_pmos w=0.6u l=0.13u ng=1
XMtreqpb TREQ CONV TREQ_S VREF sg13_lv_pmos w=0.6u l=0.13u ng=1
XMtreqna TREQ TRKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMtreqnb TREQ CONV VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMcreqpa CREQ_S TRK VREF VREF sg13_lv_pmos w=0.6u l=0.13u ng=1
XMcreqpb CREQ TRACK CREQ_S VREF sg13_lv_pmos w=0.6u l=0.13u ng=1
XMcreqna CREQ TRK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMcreqnb CREQ TRACK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMtdly0ap TDLY0A TREQ VREF VREF sg13_lv_pmos w=0.3u l=0.5u ng=1 $ long channel sets the gap
XMtdly0an TDLY0A TREQ VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XMtdly0bp TDLY0B TDLY0A VREF VREF sg13_lv_pmos w=0.3u l=0.5u ng=1
XMtdly0bn TDLY0B TDLY0A VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XMtbuf1p TBUF1 TDLY0B VREF VREF sg13_lv_pmos w=1u l=0.13u ng=1
XMtbuf1n TBUF1 TDLY0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMtbuf2p TBUF2 TBUF1 VREF VREF sg13_lv_pmos w=4u l=0.13u ng=2
XMtbuf2n TBUF2 TBUF1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMtbuf3p TRACKB TBUF2 VREF VREF sg13_lv_pmos w=16u l=0.13u ng=8 $ 130 um of PMOS track gates
XMtbuf3n TRACKB TBUF2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMtbuf4p TRACK TRACKB VREF VREF sg13_lv_pmos w=16u l=0.13u ng=8 $ 120 um of NMOS track gates
XMtbuf4n TRACK TRACKB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMcdly0ap CDLY0A CREQ VREF VREF sg13_lv_pmos w=0.3u l=0.5u ng=1 $ long channel sets the gap
XMcdly0an CDLY0A CREQ VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XMcdly0bp CDLY0B CDLY0A VREF VREF sg13_lv_pmos w=0.3u l=0.5u ng=1
XMcdly0bn CDLY0B CDLY0A VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XMcbuf1p CBUF1 CDLY0B VREF VREF sg13_lv_pmos w=1u l=0.13u ng=1
XMcbuf1n CBUF1 CDLY0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcbuf2p CBUF2 CBUF1 VREF VREF sg13_lv_pmos w=2u l=0.13u ng=1
XMcbuf2n CBUF2 CBUF1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMcbuf3p CONVB CBUF2 VREF VREF sg13_lv_pmos w=6u l=0.13u ng=3 $ NOR inputs and 48 um of PMOS
XMcbuf3n CONVB CBUF2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMcbuf4p CONV CONVB VREF VREF sg13_lv_pmos w=4u l=0.13u ng=2 $ NAND inputs and 12 um of NMOS
XMcbuf4n CONV CONVB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* top-plate phase
XMsmp1p SMP1 SMP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ taper of about 5 to the top switches
XMsmp1n SMP1 SMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsmp2p SMP2 SMP1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
XMsmp2n SMP2 SMP1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMsmp3p SAMPB SMP2 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16 $ 256 um of top-switch PMOS
XMsmp3n SAMPB SMP2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XMsmp4p SAMP SAMPB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMsmp4n SAMP SAMPB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* bit drivers
* A one sends a + half bit to VREF and a - half bit to VSS, away from its reset rail.
XMgp9pa GP9 CONV VREF VREF sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives the rail PMOS, doubled for the larger bits
XMgp9pb GP9 DAC9 VREF VREF sg13_lv_pmos w=0.6u l=0.13u ng=1
XMgp9na GP9 CONV GP9_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMgp9nb GP9_S DAC9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMgn9pa GN9_S CONVB VREF VREF sg13_lv_pmos w=0.6u l=0.13u ng=1
XMgn9pb GN9 DAC9 GN9_S VREF sg13_lv_pmos w=0.6u l=0.13u ng=1
XMgn9na GN9 CONVB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMgn9nb GN9 DAC9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMdb8p DB8 DAC8 VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XMdb8n DB8 DAC8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgp8pa GP8 CONV VREF VREF sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives the rail PMOS, doubled for the larger bits
XMgp8pb GP8 DB8 VREF VREF sg13_lv_pmos w=0.6u l=0.13u ng=1
XMgp8na GP8 CONV GP8_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMgp8nb GP8_S DB8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMgn8pa GN8_S CONVB VREF VREF sg13_lv_pmos w=0.6u l=0.13u ng=1
XMgn8pb GN8 DB8 GN8_S VREF sg13_lv_pmos w=0.6u l=0.13u ng=1
XMgn8na GN8 CONVB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMgn8nb GN8 DB8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMgp7pa GP7 CONV VREF VREF sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives the rail PMOS, doubled for the larger bits
XMgp7pb GP7 DAC7 VREF VREF sg13_lv_pmos w=0.6u l=0.13u ng=1
XMgp7na GP7 CONV GP7_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMgp7nb GP7_S DAC7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMgn7pa GN7_S CONVB VREF VREF sg13_lv_pmos w=0.6u l=0.13u ng=1
XMgn7pb GN7 DAC7 GN7_S VREF sg13_lv_pmos w=0.6u l=0.13u ng=1
XMgn7na GN7 CONVB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMgn7nb GN7 DAC7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMdb6p DB6 DAC6 VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XMdb6n DB6 DAC6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgp6pa GP6 CONV VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1 $ drives the rail PMOS
XMgp6pb GP6 DB6 VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgp6na GP6 CONV GP6_S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgp6nb GP6_S DB6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgn6pa GN6_S CONVB VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgn6pb GN6 DB6 GN6_S VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgn6na GN6 CONVB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgn6nb GN6 DB6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgp5pa GP5 CONV VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1 $ drives the rail PMOS
XMgp5pb GP5 DAC5 VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgp5na GP5 CONV GP5_S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgp5nb GP5_S DAC5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgn5pa GN5_S CONVB VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgn5pb GN5 DAC5 GN5_S VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgn5na GN5 CONVB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgn5nb GN5 DAC5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMdb4p DB4 DAC4 VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XMdb4n DB4 DAC4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgp4pa GP4 CONV VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1 $ drives the rail PMOS
XMgp4pb GP4 DB4 VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgp4na GP4 CONV GP4_S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgp4nb GP4_S DB4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgn4pa GN4_S CONVB VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgn4pb GN4 DB4 GN4_S VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgn4na GN4 CONVB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgn4nb GN4 DB4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgp3pa GP3 CONV VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1 $ drives the rail PMOS
XMgp3pb GP3 DAC3 VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgp3na GP3 CONV GP3_S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgp3nb GP3_S DAC3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgn3pa GN3_S CONVB VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgn3pb GN3 DAC3 GN3_S VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgn3na GN3 CONVB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgn3nb GN3 DAC3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMdb2p DB2 DAC2 VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XMdb2n DB2 DAC2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgp2pa GP2 CONV VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1 $ drives the rail PMOS
XMgp2pb GP2 DB2 VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgp2na GP2 CONV GP2_S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgp2nb GP2_S DB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgn2pa GN2_S CONVB VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgn2pb GN2 DB2 GN2_S VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgn2na GN2 CONVB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgn2nb GN2 DB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgp1pa GP1 CONV VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1 $ drives the rail PMOS
XMgp1pb GP1 DAC1 VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgp1na GP1 CONV GP1_S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgp1nb GP1_S DAC1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgn1pa GN1_S CONVB VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgn1pb GN1 DAC1 GN1_S VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgn1na GN1 CONVB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgn1nb GN1 DAC1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMdb0p DB0 DAC0 VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XMdb0n DB0 DAC0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgp0pa GP0 CONV VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1 $ drives the rail PMOS
XMgp0pb GP0 DB0 VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgp0na GP0 CONV GP0_S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgp0nb GP0_S DB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgn0pa GN0_S CONVB VREF VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgn0pb GN0 DB0 GN0_S VREF sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgn0na GN0 CONVB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMgn0nb GN0 DB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* track switches
* Widths follow each node's share of a section: 64u NMOS and 16u PMOS on FN, 48u NMOS and
* 96u PMOS on FP. At ss_cold a section is 20 to 40 ohm near the swap point and about 300 ohm
* at full scale, where FN and FP both approach 0.6 V. Smaller switches add tracking distortion.
XMtn_bot9 BOT9 TRACK FN VSS sg13_lv_nmos w=22.75u l=0.13u ng=12 $ 256 units
XMtp_bot9 BOT9 TRACKB FN VREF sg13_lv_pmos w=5.7u l=0.13u ng=3
XMtn_bot7 BOT7 TRACK FN VSS sg13_lv_nmos w=5.7u l=0.13u ng=3 $ 64 units
XMtp_bot7 BOT7 TRACKB FN VREF sg13_lv_pmos w=1.4u l=0.13u ng=1
XMtn_bot5 BOT5 TRACK FN VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 $ 16 units
XMtp_bot5 BOT5 TRACKB FN VREF sg13_lv_pmos w=0.35u l=0.13u ng=1
XMtn_bot3 BOT3 TRACK FN VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 $ 4 units
XMtp_bot3 BOT3 TRACKB FN VREF sg13_lv_pmos w=0.15u l=0.13u ng=1
XMtn_bot1 BOT1 TRACK FN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ 1 unit
XMtp_bot1 BOT1 TRACKB FN VREF sg13_lv_pmos w=0.15u l=0.13u ng=1
XMtn_fixrp FIXRP TRACK FN VSS sg13_lv_nmos w=17.95u l=0.13u ng=9 $ 202 units
XMtp_fixrp FIXRP TRACKB FN VREF sg13_lv_pmos w=4.5u l=0.13u ng=3
XMtn_fixgp FIXGP TRACK FN VSS sg13_lv_nmos w=15.75u l=0.13u ng=8 $ 177 units
XMtp_fixgp FIXGP TRACKB FN VREF sg13_lv_pmos w=3.95u l=0.13u ng=2
XMtn_bot8 BOT8 TRACK FP VSS sg13_lv_nmos w=8.55u l=0.13u ng=5 $ 128 units
XMtp_bot8 BOT8 TRACKB FP VREF sg13_lv_pmos w=17.05u l=0.13u ng=9
XMtn_bot6 BOT6 TRACK FP VSS sg13_lv_nmos w=2.15u l=0.13u ng=2 $ 32 units
XMtp_bot6 BOT6 TRACKB FP VREF sg13_lv_pmos w=4.25u l=0.13u ng=3
XMtn_bot4 BOT4 TRACK FP VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 $ 8 units
XMtp_bot4 BOT4 TRACKB FP VREF sg13_lv_pmos w=1.05u l=0.13u ng=1
XMtn_bot2 BOT2 TRACK FP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ 2 units
XMtp_bot2 BOT2 TRACKB FP VREF sg13_lv_pmos w=0.25u l=0.13u ng=1
XMtn_bot0 BOT0 TRACK FP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ 0.5 units
XMtp_bot0 BOT0 TRACKB FP VREF sg13_lv_pmos w=0.15u l=0.13u ng=1
XMtn_fixrn FIXRN TRACK FP VSS sg13_lv_nmos w=6.05u l=0.13u ng=4 $ 91 units
XMtp_fixrn FIXRN TRACKB FP VREF sg13_lv_pmos w=12.15u l=0.13u ng=7
XMtn_fixgn FIXGN TRACK FP VSS sg13_lv_nmos w=30.55u l=0.13u ng=16 $ 458.5 units
XMtp_fixgn FIXGN TRACKB FP VREF sg13_lv_pmos w=61.15u l=0.13u ng=31

* rail switches
* Scaled to about 0.4 ns into the MSB at ss_cold
XMrp9 BOT9 GP9 VREF VREF sg13_lv_pmos w=3u l=0.13u ng=2 $ 256 units
XMrn9 BOT9 GN9 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMrp8 BOT8 GP8 VREF VREF sg13_lv_pmos w=1.5u l=0.13u ng=1 $ 128 units
XMrn8 BOT8 GN8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrp7 BOT7 GP7 VREF VREF sg13_lv_pmos w=0.75u l=0.13u ng=1 $ 64 units
XMrn7 BOT7 GN7 VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XMrp6 BOT6 GP6 VREF VREF sg13_lv_pmos w=0.4u l=0.13u ng=1 $ 32 units
XMrn6 BOT6 GN6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMrp5 BOT5 GP5 VREF VREF sg13_lv_pmos w=0.2u l=0.13u ng=1 $ 16 units
XMrn5 BOT5 GN5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMrp4 BOT4 GP4 VREF VREF sg13_lv_pmos w=0.15u l=0.13u ng=1 $ 8 units
XMrn4 BOT4 GN4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMrp3 BOT3 GP3 VREF VREF sg13_lv_pmos w=0.15u l=0.13u ng=1 $ 4 units
XMrn3 BOT3 GN3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMrp2 BOT2 GP2 VREF VREF sg13_lv_pmos w=0.15u l=0.13u ng=1 $ 2 units
XMrn2 BOT2 GN2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMrp1 BOT1 GP1 VREF VREF sg13_lv_pmos w=0.15u l=0.13u ng=1 $ 1 unit
XMrn1 BOT1 GN1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMrp0 BOT0 GP0 VREF VREF sg13_lv_pmos w=0.15u l=0.13u ng=1 $ 0.5 units
XMrn0 BOT0 GN0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMrailbp RAILB CONV VREF VREF sg13_lv_pmos w=0.6u l=0.13u ng=1 $ same depth as the bit gates
XMrailbn RAILB CONV VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrailp RAIL CONVB VREF VREF sg13_lv_pmos w=0.6u l=0.13u ng=1
XMrailn RAIL CONVB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrfixrp FIXRP RAILB VREF VREF sg13_lv_pmos w=2.35u l=0.13u ng=2 $ 202 units
XMrfixgp FIXGP RAIL VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 $ 177 units
XMrfixrn FIXRN RAILB VREF VREF sg13_lv_pmos w=1.05u l=0.13u ng=1 $ 91 units
XMrfixgn FIXGN RAIL VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 $ 458.5 units

* level-shift section switches
XMtxp CXBP TRACKB RP VREF sg13_lv_pmos w=20u l=0.13u ng=10 $ RP near 1 V
XMtxn CXBN TRACK RN VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ RN near 0.2 V
XMcxpp CXBP CONVB VCMT VREF sg13_lv_pmos w=16u l=0.13u ng=8 $ VCMT near 0.7 V
XMcxpn CXBP CONV VCMT VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMcxnp CXBN CONVB VCMT VREF sg13_lv_pmos w=16u l=0.13u ng=8
XMcxnn CXBN CONV VCMT VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMcxsp CXBP CONVB CXBN VREF sg13_lv_pmos w=16u l=0.13u ng=8 $ differential path between halves
XMcxsn CXBP CONV CXBN VSS sg13_lv_nmos w=4u l=0.13u ng=2

* top-plate switches
* A late swap flip kicks the top plates, and they must be back at VCMT within 12 ns. The PMOS
* has its n-well on VCMT, which removes the body effect, and is 65 ohm at 0.7 V and ss_cold.
* The plates stay less than 0.4 V above VCMT, and less than 0.25 V while they hold charge,
* so its junctions barely forward-bias.
* Charge injection is common mode.
XMspp TOPP SAMPB VCMT VCMT sg13_lv_pmos w=128u l=0.13u ng=64 $ VCMT near 0.7 V
XMspn TOPP SAMP VCMT VSS sg13_lv_nmos w=16u l=0.13u ng=8
XMsnp TOPN SAMPB VCMT VCMT sg13_lv_pmos w=128u l=0.13u ng=64
XMsnn TOPN SAMP VCMT VSS sg13_lv_nmos w=16u l=0.13u ng=8
* Half-unit midpoints are reset with the top plates. Their charge cancels within a frame,
* so the reset only gives them a defined voltage.
XMmid0 MID0 SAMPB VCMT VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum
XMmidgp MIDGP SAMPB VCMT VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* signal section, + half
* bit 9
XC9_1 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_2 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_3 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_4 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_5 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_6 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_7 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_8 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_9 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_10 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_11 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_12 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_13 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_14 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_15 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_16 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_17 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_18 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_19 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_20 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_21 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_22 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_23 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_24 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_25 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_26 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_27 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_28 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_29 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_30 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_31 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_32 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_33 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_34 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_35 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_36 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_37 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_38 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_39 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_40 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_41 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_42 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_43 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_44 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_45 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_46 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_47 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_48 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_49 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_50 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_51 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_52 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_53 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_54 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_55 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_56 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_57 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_58 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_59 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_60 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_61 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_62 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_63 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_64 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_65 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_66 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_67 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_68 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_69 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_70 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_71 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_72 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_73 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_74 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_75 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_76 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_77 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_78 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_79 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_80 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_81 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_82 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_83 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_84 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_85 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_86 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_87 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_88 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_89 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_90 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_91 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_92 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_93 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_94 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_95 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_96 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_97 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_98 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_99 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_100 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_101 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_102 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_103 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_104 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_105 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_106 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_107 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_108 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_109 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_110 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_111 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_112 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_113 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_114 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_115 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_116 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_117 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_118 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_119 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_120 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_121 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_122 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_123 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_124 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_125 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_126 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_127 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_128 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_129 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_130 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_131 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_132 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_133 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_134 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_135 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_136 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_137 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_138 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_139 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_140 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_141 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_142 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_143 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_144 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_145 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_146 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_147 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_148 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_149 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_150 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_151 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_152 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_153 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_154 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_155 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_156 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_157 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_158 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_159 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_160 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_161 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_162 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_163 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_164 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_165 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_166 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_167 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_168 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_169 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_170 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_171 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_172 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_173 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_174 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_175 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_176 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_177 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_178 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_179 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_180 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_181 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_182 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_183 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_184 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_185 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_186 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_187 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_188 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_189 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_190 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_191 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_192 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_193 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_194 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_195 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_196 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_197 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_198 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_199 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_200 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_201 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_202 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_203 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_204 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_205 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_206 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_207 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_208 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_209 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_210 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_211 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_212 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_213 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_214 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_215 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_216 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_217 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_218 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_219 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_220 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_221 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_222 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_223 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_224 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_225 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_226 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_227 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_228 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_229 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_230 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_231 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_232 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_233 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_234 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_235 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_236 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_237 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_238 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_239 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_240 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_241 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_242 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_243 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_244 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_245 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_246 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_247 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_248 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_249 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_250 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_251 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_252 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_253 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_254 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_255 TOPP BOT9 cap_cmim w=1.14u l=1.14u
XC9_256 TOPP BOT9 cap_cmim w=1.14u l=1.14u
* bit 7
XC7_1 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_2 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_3 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_4 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_5 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_6 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_7 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_8 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_9 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_10 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_11 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_12 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_13 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_14 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_15 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_16 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_17 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_18 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_19 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_20 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_21 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_22 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_23 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_24 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_25 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_26 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_27 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_28 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_29 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_30 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_31 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_32 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_33 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_34 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_35 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_36 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_37 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_38 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_39 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_40 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_41 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_42 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_43 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_44 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_45 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_46 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_47 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_48 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_49 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_50 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_51 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_52 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_53 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_54 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_55 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_56 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_57 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_58 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_59 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_60 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_61 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_62 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_63 TOPP BOT7 cap_cmim w=1.14u l=1.14u
XC7_64 TOPP BOT7 cap_cmim w=1.14u l=1.14u
* bit 5
XC5_1 TOPP BOT5 cap_cmim w=1.14u l=1.14u
XC5_2 TOPP BOT5 cap_cmim w=1.14u l=1.14u
XC5_3 TOPP BOT5 cap_cmim w=1.14u l=1.14u
XC5_4 TOPP BOT5 cap_cmim w=1.14u l=1.14u
XC5_5 TOPP BOT5 cap_cmim w=1.14u l=1.14u
XC5_6 TOPP BOT5 cap_cmim w=1.14u l=1.14u
XC5_7 TOPP BOT5 cap_cmim w=1.14u l=1.14u
XC5_8 TOPP BOT5 cap_cmim w=1.14u l=1.14u
XC5_9 TOPP BOT5 cap_cmim w=1.14u l=1.14u
XC5_10 TOPP BOT5 cap_cmim w=1.14u l=1.14u
XC5_11 TOPP BOT5 cap_cmim w=1.14u l=1.14u
XC5_12 TOPP BOT5 cap_cmim w=1.14u l=1.14u
XC5_13 TOPP BOT5 cap_cmim w=1.14u l=1.14u
XC5_14 TOPP BOT5 cap_cmim w=1.14u l=1.14u
XC5_15 TOPP BOT5 cap_cmim w=1.14u l=1.14u
XC5_16 TOPP BOT5 cap_cmim w=1.14u l=1.14u
* bit 3
XC3_1 TOPP BOT3 cap_cmim w=1.14u l=1.14u
XC3_2 TOPP BOT3 cap_cmim w=1.14u l=1.14u
XC3_3 TOPP BOT3 cap_cmim w=1.14u l=1.14u
XC3_4 TOPP BOT3 cap_cmim w=1.14u l=1.14u
* bit 1
XC1_1 TOPP BOT1 cap_cmim w=1.14u l=1.14u
* fixed, on VREF and VSS during conversion
* The fixed caps set the span against the follower pair's gain. XCS3P and XCS3N
* were cut by 26 units when the NMOS followers moved into their own wells and
* the pair's gain rose by about 4.5%, which keeps about 40 mV of range above
* full scale.
XCS1P TOPP FIXRP cap_cmim w=11.32u l=11.32u $ 91 units
XCS2P TOPP FIXRP cap_cmim w=12.505u l=12.505u $ 111 units
XCS3P TOPP FIXGP cap_cmim w=14.57u l=14.57u $ 150.5 units
XCHPA FIXGP MIDGP cap_cmim w=1.14u l=1.14u $ half unit, matches bit 0
XCHPB MIDGP TOPP cap_cmim w=1.14u l=1.14u

* signal section, - half
* bit 8
XC8_1 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_2 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_3 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_4 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_5 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_6 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_7 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_8 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_9 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_10 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_11 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_12 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_13 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_14 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_15 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_16 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_17 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_18 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_19 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_20 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_21 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_22 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_23 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_24 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_25 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_26 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_27 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_28 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_29 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_30 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_31 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_32 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_33 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_34 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_35 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_36 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_37 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_38 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_39 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_40 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_41 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_42 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_43 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_44 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_45 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_46 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_47 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_48 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_49 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_50 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_51 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_52 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_53 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_54 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_55 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_56 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_57 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_58 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_59 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_60 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_61 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_62 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_63 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_64 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_65 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_66 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_67 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_68 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_69 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_70 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_71 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_72 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_73 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_74 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_75 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_76 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_77 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_78 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_79 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_80 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_81 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_82 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_83 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_84 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_85 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_86 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_87 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_88 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_89 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_90 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_91 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_92 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_93 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_94 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_95 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_96 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_97 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_98 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_99 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_100 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_101 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_102 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_103 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_104 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_105 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_106 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_107 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_108 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_109 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_110 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_111 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_112 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_113 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_114 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_115 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_116 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_117 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_118 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_119 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_120 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_121 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_122 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_123 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_124 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_125 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_126 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_127 TOPN BOT8 cap_cmim w=1.14u l=1.14u
XC8_128 TOPN BOT8 cap_cmim w=1.14u l=1.14u
* bit 6
XC6_1 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_2 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_3 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_4 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_5 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_6 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_7 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_8 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_9 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_10 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_11 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_12 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_13 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_14 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_15 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_16 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_17 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_18 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_19 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_20 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_21 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_22 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_23 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_24 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_25 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_26 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_27 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_28 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_29 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_30 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_31 TOPN BOT6 cap_cmim w=1.14u l=1.14u
XC6_32 TOPN BOT6 cap_cmim w=1.14u l=1.14u
* bit 4
XC4_1 TOPN BOT4 cap_cmim w=1.14u l=1.14u
XC4_2 TOPN BOT4 cap_cmim w=1.14u l=1.14u
XC4_3 TOPN BOT4 cap_cmim w=1.14u l=1.14u
XC4_4 TOPN BOT4 cap_cmim w=1.14u l=1.14u
XC4_5 TOPN BOT4 cap_cmim w=1.14u l=1.14u
XC4_6 TOPN BOT4 cap_cmim w=1.14u l=1.14u
XC4_7 TOPN BOT4 cap_cmim w=1.14u l=1.14u
XC4_8 TOPN BOT4 cap_cmim w=1.14u l=1.14u
* bit 2
XC2_1 TOPN BOT2 cap_cmim w=1.14u l=1.14u
XC2_2 TOPN BOT2 cap_cmim w=1.14u l=1.14u
* bit 0, half unit
XCH0A BOT0 MID0 cap_cmim w=1.14u l=1.14u
XCH0B MID0 TOPN cap_cmim w=1.14u l=1.14u
* fixed, the same large instances as the + half, plus 171 units so that both halves
* hold the same instances
XCS1N TOPN FIXRN cap_cmim w=11.32u l=11.32u $ 91 units
XCS2N TOPN FIXGN cap_cmim w=12.505u l=12.505u $ 111 units
XCS3N TOPN FIXGN cap_cmim w=14.57u l=14.57u $ 150.5 units
XCFN_1 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_2 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_3 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_4 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_5 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_6 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_7 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_8 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_9 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_10 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_11 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_12 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_13 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_14 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_15 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_16 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_17 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_18 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_19 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_20 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_21 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_22 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_23 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_24 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_25 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_26 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_27 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_28 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_29 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_30 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_31 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_32 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_33 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_34 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_35 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_36 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_37 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_38 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_39 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_40 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_41 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_42 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_43 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_44 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_45 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_46 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_47 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_48 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_49 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_50 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_51 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_52 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_53 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_54 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_55 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_56 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_57 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_58 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_59 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_60 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_61 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_62 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_63 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_64 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_65 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_66 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_67 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_68 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_69 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_70 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_71 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_72 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_73 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_74 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_75 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_76 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_77 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_78 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_79 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_80 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_81 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_82 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_83 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_84 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_85 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_86 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_87 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_88 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_89 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_90 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_91 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_92 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_93 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_94 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_95 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_96 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_97 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_98 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_99 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_100 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_101 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_102 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_103 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_104 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_105 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_106 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_107 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_108 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_109 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_110 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_111 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_112 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_113 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_114 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_115 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_116 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_117 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_118 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_119 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_120 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_121 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_122 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_123 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_124 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_125 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_126 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_127 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_128 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_129 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_130 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_131 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_132 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_133 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_134 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_135 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_136 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_137 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_138 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_139 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_140 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_141 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_142 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_143 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_144 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_145 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_146 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_147 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_148 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_149 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_150 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_151 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_152 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_153 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_154 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_155 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_156 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_157 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_158 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_159 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_160 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_161 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_162 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_163 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_164 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_165 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_166 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_167 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_168 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_169 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_170 TOPN FIXGN cap_cmim w=1.14u l=1.14u
XCFN_171 TOPN FIXGN cap_cmim w=1.14u l=1.14u

* level-shift sections
* Ten strips of 1.155u by 81.625u match one signal section within 0.04% at every
* capacitor corner. The strips are at the MIM's minimum width and still have less
* perimeter than the unit array, so area and perimeter cannot both match.
XCXP_1 TOPP CXBP cap_cmim w=1.155u l=81.625u
XCXP_2 TOPP CXBP cap_cmim w=1.155u l=81.625u
XCXP_3 TOPP CXBP cap_cmim w=1.155u l=81.625u
XCXP_4 TOPP CXBP cap_cmim w=1.155u l=81.625u
XCXP_5 TOPP CXBP cap_cmim w=1.155u l=81.625u
XCXP_6 TOPP CXBP cap_cmim w=1.155u l=81.625u
XCXP_7 TOPP CXBP cap_cmim w=1.155u l=81.625u
XCXP_8 TOPP CXBP cap_cmim w=1.155u l=81.625u
XCXP_9 TOPP CXBP cap_cmim w=1.155u l=81.625u
XCXP_10 TOPP CXBP cap_cmim w=1.155u l=81.625u
XCXN_1 TOPN CXBN cap_cmim w=1.155u l=81.625u
XCXN_2 TOPN CXBN cap_cmim w=1.155u l=81.625u
XCXN_3 TOPN CXBN cap_cmim w=1.155u l=81.625u
XCXN_4 TOPN CXBN cap_cmim w=1.155u l=81.625u
XCXN_5 TOPN CXBN cap_cmim w=1.155u l=81.625u
XCXN_6 TOPN CXBN cap_cmim w=1.155u l=81.625u
XCXN_7 TOPN CXBN cap_cmim w=1.155u l=81.625u
XCXN_8 TOPN CXBN cap_cmim w=1.155u l=81.625u
XCXN_9 TOPN CXBN cap_cmim w=1.155u l=81.625u
XCXN_10 TOPN CXBN cap_cmim w=1.155u l=81.625u
.ends fs_cdac
