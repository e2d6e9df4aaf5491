* fagus-swap converter core: analog blocks and estimated wire loads
.subckt fs_adc VINP VINN VREF TRK SMP CKS CKC SHORT PD DAC9 DAC8 DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 SWP CMP VCM VDD VSS

* bias and common-mode taps
* VCM is the driver's common-mode target. The replica gates and the offset-frame
* ties take the input's own common mode from CMS, so that the followers see the
* same gate common mode in offset and normal frames.
xiref IBN IBP VCM VCMT VREF PD VDD VSS fs_iref
xcmsense VINP VINN CMS VSS fs_cmsense

* swap decision and routing
* The swap comparator only needs the sign, so its pair is a third of the main one,
* which still holds its offset sigma near 2 mV at 0.6 V. Its gates leave the
* inputs about 3 ns into each strobe, because the last strobe is held high past
* the sampling edge and its pair drains would otherwise pull on the 5 kOhm inputs
* until then.
xswapiso VINP VINN CKS SINP SINN VDD VSS fs_swapiso
xswapcmp SINP SINN CKS SWPB SWP VDD VSS fs_strongarm
+ w_in=32u l_in=0.4u ng_in=16 w_tail=1u l_tail=1u w_cap=3u
xswap VINP VINN CMS GN GP SWP TRK SHORT VDD VSS fs_swap

* buffer pair and replicas
xfollow GN GP CMS FN FP RN RP IBN IBP PD VDD VSS fs_followers

* sampling DAC
xcdac FN FP RN RP VCMT VREF TOPP TOPN TRK SMP DAC9 DAC8 DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 VDD VSS fs_cdac

* main comparator
xmain TOPP TOPN CKC CMP CMPB VDD VSS fs_strongarm

* estimated wire loads
* The follower outputs run the length of the CDAC, so they carry the most wire.
* GN and GP lie inside the drawn swap switches and followers, whose extraction
* carries them.
cw_fn FN VSS 40f
cw_fp FP VSS 40f
cw_rn RN VSS 40f
cw_rp RP VSS 40f
cw_topp TOPP VSS 15f
cw_topn TOPN VSS 15f
cw_vcm VCM VSS 20f
cw_cms CMS VSS 20f
cw_vcmt VCMT VSS 30f
cw_sinp SINP VSS 5f
cw_sinn SINN VSS 5f
cw_swp SWP VSS 10f
cw_cmp CMP VSS 5f
cw_cks CKS VSS 10f
cw_ckc CKC VSS 10f
cw_trk TRK VSS 30f
cw_smp SMP VSS 20f
cw_short SHORT VSS 10f
.ends fs_adc
