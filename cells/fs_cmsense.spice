* fs_cmsense: input common-mode sense for the replica gates and the offset-frame ties
.subckt fs_cmsense VINP VINN CMS VSS

* sense string, about 310k a side
* High-ohmic, so the 5k source loses about 1.6% of the differential gain, which is
* linear and fitted with the rest of the gain. Long units, because their mismatch
* lets a little of the differential input through to CMS.
xrp1 VINP SP VSS rppd w=0.5u l=300u
xrp2 SP CMS VSS rppd w=0.5u l=300u
xrn1 VINN SN VSS rppd w=0.5u l=300u
xrn2 SN CMS VSS rppd w=0.5u l=300u

* filter
* 4 pF against 155k is about 0.6 us, which takes the near-Nyquist residue that the
* string's mismatch leaves down by more than ten, and holds CMS while the ties share
* the gate charge of the followers at the start of an offset frame.
xcf1 CMS VSS cap_cmim w=36.5u l=36.5u
xcf2 CMS VSS cap_cmim w=36.5u l=36.5u
.ends fs_cmsense
