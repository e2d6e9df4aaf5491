fagus-swap dip: reference restart after supply dips to 0 V and to 0.6 V

* The supply and VREF rise in 10 ns, dip to 0 V from 8 us to 10 us, and to
* 0.6 V from 18 us to 19 us, with 10 ns edges.
vdd1 vddsrc 0 pwl(0 0 10n {vdd} 8u {vdd} 8.01u 0 10u 0 10.01u {vdd} 18u {vdd} 18.01u 0.6 19u 0.6 19.01u {vdd})
rvdd1 vddsrc vdd 1
vref1 vrefsrc 0 pwl(0 0 10n {vref} 8u {vref} 8.01u 0 10u 0 10.01u {vref} 18u {vref} 18.01u 0.6 19u 0.6 19.01u {vref})
rvref1 vrefsrc vref 10

* reference supply, metered on its own
viref vdd viref 0
vfol vdd vfol 0

* inputs at zero difference, 5k per side
vin insrc 0 0.6
rgn insrc gn 5k
rgp insrc gp 5k

xref ibn ibp vcm vcmt vref 0 viref 0 fs_iref
xdut gn gp vcm fn fp rn rp ibn ibp 0 vfol 0 fs_followers
xcmn fn 0 cap_cmim w=31.6u l=31.6u
xcmp fp 0 cap_cmim w=31.6u l=31.6u
xcxn rn 0 cap_cmim w=31.6u l=31.6u
xcxp rp 0 cap_cmim w=31.6u l=31.6u

.save i(viref) i(vfol)

.control
tran 5n 27u 0 20n uic
let ref = i(viref)

* running values before the first dip and at the end
meas tran before avg ref from=7.5u to=8u
meas tran after avg ref from=26.5u to=27u

* Last exit from the 1% band after each dip, counted from the supply's return.
* A reference that stays off never enters the band, and is reported as the
* whole 8 us that follows the dip.
let band = 0.01*after
let out = abs(ref - after) gt band
let late = out*(time gt 8u)*(time lt 18u)
let restart_zero = 8
if mean(late) gt 0
  meas tran lastzero when late=0.5 cross=last
  if lastzero lt 17.9u
    let restart_zero = (lastzero - 10u)*1e6
  end
end
let late = out*(time gt 18u)*(time lt 26.9u)
let restart_half = 0
if mean(late) gt 0
  let restart_half = 7.9
  meas tran lasthalf when late=0.5 cross=last
  if lasthalf lt 26.8u
    let restart_half = (lasthalf - 19u)*1e6
  end
end
let restart_zero = (restart_zero + abs(restart_zero))/2
let restart_half = (restart_half + abs(restart_half))/2
let restart = (restart_zero + restart_half + abs(restart_zero - restart_half))/2
let before_ua = before*1e6
let after_ua = after*1e6
echo "ref_before_ua = $&before_ua"
echo "ref_after_ua = $&after_ua"
echo "restart_zero_us = $&restart_zero"
echo "restart_half_us = $&restart_half"

* A reference left off after the dips would be flat and quiet, so the run is
* judged only with the final current within 5% of the first.
if abs(after - before) gt 0.05*abs(before)
  echo "reference current after the dips differs from before them"
  let restart = 8
end
echo "restart_us = $&restart"
.endc

.end
