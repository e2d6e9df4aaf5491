fagus-swap startup: reference with the followers as load, fast and slow supply ramps

* Two copies of the front end. Copy 1 sees a 10 ns supply ramp, copy 2 a 20 us ramp,
* and VREF rises with VDD in both.
.param tfast=10n tslow=20u
vdd1 vdd1src 0 pwl(0 0 {tfast} {vdd})
vdd2 vdd2src 0 pwl(0 0 {tslow} {vdd})
rvdd1 vdd1src vdd1 1
rvdd2 vdd2src vdd2 1
vref1 vref1src 0 pwl(0 0 {tfast} {vref})
vref2 vref2src 0 pwl(0 0 {tslow} {vref})
rvref1 vref1src vref1 10
rvref2 vref2src vref2 10

* Reference and follower supplies, metered separately
viref1 vdd1 viref1 0
viref2 vdd2 viref2 0
vfol1 vdd1 vfol1 0
vfol2 vdd2 vfol2 0

* Inputs at zero difference, 5k per side
vin insrc 0 0.6
rgn1 insrc gn1 5k
rgp1 insrc gp1 5k
rgn2 insrc gn2 5k
rgp2 insrc gp2 5k

xref1 ibn1 ibp1 vcm1 vcmt1 vref1 0 viref1 0 fs_iref
xdut1 gn1 gp1 vcm1 fn1 fp1 rn1 rp1 ibn1 ibp1 0 vfol1 0 fs_followers
xcmn1 fn1 0 cap_cmim w=31.6u l=31.6u
xcmp1 fp1 0 cap_cmim w=31.6u l=31.6u
xcxn1 rn1 0 cap_cmim w=31.6u l=31.6u
xcxp1 rp1 0 cap_cmim w=31.6u l=31.6u

xref2 ibn2 ibp2 vcm2 vcmt2 vref2 0 viref2 0 fs_iref
xdut2 gn2 gp2 vcm2 fn2 fp2 rn2 rp2 ibn2 ibp2 0 vfol2 0 fs_followers
xcmn2 fn2 0 cap_cmim w=31.6u l=31.6u
xcmp2 fp2 0 cap_cmim w=31.6u l=31.6u
xcxn2 rn2 0 cap_cmim w=31.6u l=31.6u
xcxp2 rp2 0 cap_cmim w=31.6u l=31.6u

.save i(viref1) i(viref2) i(vfol1) i(vfol2)

.control
* settle_us follows the supply current of fs_iref itself
tran 5n 28u 0 20n uic
let ref1 = i(viref1)
let ref2 = i(viref2)
let bias1 = i(vfol1)
let bias2 = i(vfol2)

* Final values from the last 0.5 us
meas tran reffinal1 avg ref1 from=27.5u to=28u
meas tran reffinal2 avg ref2 from=27.5u to=28u
meas tran biasfinal1 avg bias1 from=27.5u to=28u
meas tran biasfinal2 avg bias2 from=27.5u to=28u

* Last exit from the 1% band. A current that never enters the band leaves these
* measures unset, and the lines below then stop the run.
let out1 = abs(ref1 - reffinal1) gt 0.01*reffinal1
let out2 = abs(ref2 - reffinal2) gt 0.01*reffinal2
meas tran reflast1 when out1=0.5 cross=last
meas tran reflast2 when out2=0.5 cross=last
let settle1 = (reflast1 - 10n)*1e6
let settle2 = (reflast2 - 20u)*1e6
let settle1 = (settle1 + abs(settle1))/2
let settle2 = (settle2 + abs(settle2))/2
let settle = (settle1 + settle2 + abs(settle1 - settle2))/2

* The followers' bias also waits for VCM, whose divider sees the VCMT capacitor
let out1 = abs(bias1 - biasfinal1) gt 0.01*biasfinal1
let out2 = abs(bias2 - biasfinal2) gt 0.01*biasfinal2
meas tran biaslast1 when out1=0.5 cross=last
meas tran biaslast2 when out2=0.5 cross=last
let bias_settle1 = (biaslast1 - 10n)*1e6
let bias_settle2 = (biaslast2 - 20u)*1e6
let bias_settle1 = (bias_settle1 + abs(bias_settle1))/2
let bias_settle2 = (bias_settle2 + abs(bias_settle2))/2
let bias_settle = (bias_settle1 + bias_settle2 + abs(bias_settle1 - bias_settle2))/2

let ref1_ua = reffinal1*1e6
let ref2_ua = reffinal2*1e6
let bias1_ua = biasfinal1*1e6
let bias2_ua = biasfinal2*1e6
echo "ref_fast_ua = $&ref1_ua"
echo "ref_slow_ua = $&ref2_ua"
echo "bias_fast_ua = $&bias1_ua"
echo "bias_slow_ua = $&bias2_ua"
echo "settle_fast_us = $&settle1"
echo "settle_slow_us = $&settle2"
echo "bias_settle_us = $&bias_settle"

* A reference that stays off is quiet and flat, which the band test alone would
* take for settled. Such a run reports the whole 28 us window instead.
if biasfinal1 < 75e-6
  echo "fast ramp: reference did not start"
  let settle = 28
end
if biasfinal2 < 75e-6
  echo "slow ramp: reference did not start"
  let settle = 28
end
echo "settle_us = $&settle"
.endc

.end
