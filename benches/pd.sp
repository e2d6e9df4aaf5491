fagus-swap pd: supply and reference current of the converter core in power-down

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/fs_adc.spice
.param cm=0.6

* PD high and every control low, as the logic holds them in power-down
vpd pd_source 0 {vdd}
rpd pd_source pd 100
vidle idle_source 0 0
ridle idle_source idle 100

* Three cores, at zero input and at +0.8 V and -0.8 V, each with its own supply,
* reference and inputs, so that each current is read on its own meter.
vsupply0 vdd0 0 {vdd}
vsupply1 vdd1 0 {vdd}
vsupply2 vdd2 0 {vdd}
vreference0 vref0_source 0 {vref}
vreference1 vref1_source 0 {vref}
vreference2 vref2_source 0 {vref}
rreference0 vref0_source vref0 2
rreference1 vref1_source vref1 2
rreference2 vref2_source vref2 2

vplus0 vinp0_source 0 {cm}
vminus0 vinn0_source 0 {cm}
vplus1 vinp1_source 0 {cm+0.4}
vminus1 vinn1_source 0 {cm-0.4}
vplus2 vinp2_source 0 {cm-0.4}
vminus2 vinn2_source 0 {cm+0.4}
rplus0 vinp0_source vinp0 5k
rminus0 vinn0_source vinn0 5k
rplus1 vinp1_source vinp1 5k
rminus1 vinn1_source vinn1 5k
rplus2 vinp2_source vinp2 5k
rminus2 vinn2_source vinn2 5k

xadc0 vinp0 vinn0 vref0 idle idle idle idle idle pd idle idle idle idle idle idle idle idle idle idle swp0 cmp0 vcm0 vdd0 0 fs_adc
xadc1 vinp1 vinn1 vref1 idle idle idle idle idle pd idle idle idle idle idle idle idle idle idle idle swp1 cmp1 vcm1 vdd1 0 fs_adc
xadc2 vinp2 vinn2 vref2 idle idle idle idle idle pd idle idle idle idle idle idle idle idle idle idle swp2 cmp2 vcm2 vdd2 0 fs_adc

* Reference with the followers as its load, as in the startup bench, leaving
* power-down at 1 us, and a 5 ns runt pulse on PD at 5 us
vwake wake_source 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 5u 0 5.0001u {vdd} 5.005u {vdd} 5.0051u 0)
rwake wake_source wake 100
vsupply3 vdd3 0 {vdd}
vreference3 vref3 0 {vref}
vbias vdd3 vbias 0
vin insrc 0 {cm}
rgn insrc gn 5k
rgp insrc gp 5k
xref ibn ibp vcm3 vcmt3 vref3 wake vdd3 0 fs_iref
xdut gn gp vcm3 fn fp rn rp ibn ibp wake vbias 0 fs_followers
xcmn fn 0 cap_cmim w=31.6u l=31.6u
xcmp fp 0 cap_cmim w=31.6u l=31.6u
xcxn rn 0 cap_cmim w=31.6u l=31.6u
xcxp rp 0 cap_cmim w=31.6u l=31.6u

* Both comparator latches start from a definite state, since a balanced latch
* would draw crowbar current that no idle core has.
.ic v(cmp0)=0 v(xadc0.cmpb)={vdd} v(xadc0.swpb)=0 v(swp0)={vdd}
.ic v(cmp1)=0 v(xadc1.cmpb)={vdd} v(xadc1.swpb)=0 v(swp1)={vdd}
.ic v(cmp2)=0 v(xadc2.cmpb)={vdd} v(xadc2.swpb)=0 v(swp2)={vdd}

.control
set num_threads=1
save i(vsupply0) i(vsupply1) i(vsupply2) i(vreference0) i(vreference1) i(vreference2)
+ i(vplus0) i(vplus1) i(vplus2) i(vsupply3) i(vbias)

* The cores start in power-down from the operating point, which is the state that
* leakage reaches after a long power-down, and the transient shows that they stay
* there.
tran 5n 12u 0 20n
meas tran supply0 avg i(vsupply0) from=0.5u to=1u
meas tran supply1 avg i(vsupply1) from=0.5u to=1u
meas tran supply2 avg i(vsupply2) from=0.5u to=1u
meas tran reference0 avg i(vreference0) from=0.5u to=1u
meas tran reference1 avg i(vreference1) from=0.5u to=1u
meas tran reference2 avg i(vreference2) from=0.5u to=1u
meas tran input1 avg i(vplus1) from=0.5u to=1u
meas tran input2 avg i(vplus2) from=0.5u to=1u

* Restart: last exit from the 1% band of the current before the runt pulse,
* counted from PD's fall
let ref = -i(vsupply3) - i(vbias)
let bias = i(vbias)
meas tran refpd avg ref from=0.5u to=1u
meas tran refrun avg ref from=4.5u to=5u
meas tran biasrun avg bias from=4.5u to=5u
meas tran refend avg ref from=11.5u to=12u
let out = (abs(ref - refrun) gt 0.01*abs(refrun))*(time gt 1u)*(time lt 4.9u)
meas tran reflast when out=0.5 cross=last
let restart = (reflast - 1u)*1e6
let restart = (restart + abs(restart))/2

* A reference that stays off is quiet and flat, and one that a runt pulse leaves
* off ends away from its running current. Either reports the whole 11 us.
if abs(biasrun) < 75e-6
  echo "reference did not start after power-down"
  let restart = 11
end
if abs(refend - refrun) gt 0.01*abs(refrun)
  echo "reference did not come back after the runt pulse"
  let restart = 11
end
let ref_pd_ua = 1e6*refpd
let ref_run_ua = 1e6*refrun
let bias_run_ua = 1e6*biasrun
echo "ref_pd_ua = $&ref_pd_ua"
echo "ref_run_ua = $&ref_run_ua"
echo "bias_run_ua = $&bias_run_ua"
echo "restart_us = $&restart"

* source currents in ngspice's sign, negative while a source delivers
let zero_supply_ua = 1e6*supply0
let plus_supply_ua = 1e6*supply1
let minus_supply_ua = 1e6*supply2
let zero_reference_ua = 1e6*reference0
let plus_reference_ua = 1e6*reference1
let minus_reference_ua = 1e6*reference2
let plus_input_ua = 1e6*input1
let minus_input_ua = 1e6*input2
echo "zero_supply_ua = $&zero_supply_ua"
echo "plus_supply_ua = $&plus_supply_ua"
echo "minus_supply_ua = $&minus_supply_ua"
echo "zero_reference_ua = $&zero_reference_ua"
echo "plus_reference_ua = $&plus_reference_ua"
echo "minus_reference_ua = $&minus_reference_ua"
echo "plus_input_ua = $&plus_input_ua"
echo "minus_input_ua = $&minus_input_ua"
.endc

.end
