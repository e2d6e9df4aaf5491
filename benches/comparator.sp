fs_strongarm decision time, offset, noise estimate and power, main and swap sizes

.param tstart=2n period=15.625n
.param vcm=0.72 level=0 step=0 mainon=0
.param scm=0.6 slevel=0 sstep=0 swapon=0
.param noiseon=0 chokeres=1e15 source=500

* supplies
vddm vddm 0 {vdd}
vdds vdds 0 {vdd}
vddw vddw 0 {vdd}

* main comparator on top-plate stand-ins
* Each input is a DC level (trip point search) plus a square wave that changes
* sign half a cycle before each strobe (decision time).
vckm ckm0 0 pulse(0 {vdd*mainon} {tstart} 100p 100p 7.7n {period})
vckh ckm1 ckm0 {vdd*noiseon}
rckm ckm1 ckm 200
vtpl tp0 0 {vcm+level/2}
vtps tp1 tp0 dc 0 ac 1 pulse({-step/2} {step/2} {tstart+period/2} 100p 100p {period-100p} {2*period})
vtnl tn0 0 {vcm-level/2}
vtns tn1 tn0 pulse({step/2} {-step/2} {tstart+period/2} 100p 100p {period-100p} {2*period})
rtp tp1 topp {source}
rtn tn1 topn {source}
xtopp topp 0 cap_cmim w=44u l=44u
xtopn topn 0 cap_cmim w=44u l=44u
xmain topp topn ckm cmp cmpn vddm 0 fs_strongarm
xloadp cmp 0 cap_cmim w=1.8u l=1.8u
xloadn cmpn 0 cap_cmim w=1.8u l=1.8u

* chokes for the noise estimate
* They hold the pair drains 0.2 V below the supply and p, q at the supply, so
* .noise sees the integration phase with the latch still off. The series
* resistors open them during the transients.
vhold hold 0 {vdd-0.2}
lxp hold chokexp 1
lxn hold chokexn 1
lp vddm chokep 1
lq vddm chokeq 1
rxp chokexp xmain.xp {chokeres}
rxn chokexn xmain.xn {chokeres}
rp chokep xmain.p {chokeres}
rq chokeq xmain.q {chokeres}

* swap comparator behind its input switches, driving the swap switches
vcks cks0 0 pulse(0 {vdd*swapon} {tstart} 100p 100p 7.7n {period})
rcks cks0 cks 200
vspl sp0 0 {scm+slevel/2}
vsps sp1 sp0 pulse({-sstep/2} {sstep/2} {tstart+period/2} 100p 100p {period-100p} {2*period})
vsnl sn0 0 {scm-slevel/2}
vsns sn1 sn0 pulse({sstep/2} {-sstep/2} {tstart+period/2} 100p 100p {period-100p} {2*period})
rsp sp1 vinp 5k
rsn sn1 vinn 5k
xswapiso vinp vinn cks sinp sinn vdds 0 fs_swapiso
xswap sinp sinn cks swapp swp vdds 0 fs_strongarm
+ w_in=32u l_in=0.4u ng_in=16 w_tail=1u l_tail=1u w_cap=3u
vtrk trk0 0 {vdd}
rtrk trk0 trk 200
vshort short0 0 0
rshort short0 short 200
vmid mid0 0 0.6
rmid mid0 midref 2k
xswitch vinp vinn midref gn gp swp trk short vddw 0 fs_swap

* The followers load GN and GP, biased from the converter's own reference and
* loaded by one CDAC section each, as in the swap_ron bench.
vreference vref 0 {vref}
xiref ibn ibp vcm_tap vcmt vref 0 vddw 0 fs_iref
xfollow gn gp midref fn fp rn rp ibn ibp 0 vddw 0 fs_followers
xloadfn fn 0 cap_cmim w=31.95u l=31.95u
xloadfp fp 0 cap_cmim w=31.95u l=31.95u
xloadrn rn 0 cap_cmim w=31.95u l=31.95u
xloadrp rp 0 cap_cmim w=31.95u l=31.95u

* Both SR latches start from a definite state, because a DC solution with
* them balanced did not always converge under mismatch.
.nodeset v(cmp)=0 v(cmpn)={vdd} v(swapp)=0 v(swp)={vdd}
.nodeset v(ibn)=0.25 v(ibp)=0.8 v(vcm_tap)=0.6 v(vcmt)=0.7

.control
let vddv = @vddm[dc]
let half = vddv/2
let period = 15.625n
let tstart = 2n
let low = 0
let high = 0
let trial = 0
let window = 1n
let noisemax = 0
let mainenergy = 0
let swapenergy = 0
let swapoffset = 0

* main comparator at its common-mode ends and middle
* VCMT droops with the previous code, so the top plates reach 0.48 V at slow and cold.
set names = ( bottom low mid high )
set levels = ( 0.48 0.55 0.72 0.90 )
alterparam mainon=1
foreach index 1 2 3 4
  set name = $names[$index]
  set level = $levels[$index]
  alterparam vcm=$level

  * trip point by bisection over +-12 mV, one strobe a trial
  alterparam step=0
  let low = -12m
  let high = 12m
  repeat 12
    let trial = (low + high)/2
    alterparam level=$&trial
    reset
    tran 0.1n 9.6n
    let final = v(cmp)[length(v(cmp)) - 1]
    if final gt half
      let high = trial
    else
      let low = trial
    end
  end
  let offset = (low + high)/2
  if abs(offset) gt 11.9m
    echo "Error: main trip point outside the search range at $level V"
  end
  let offsetmv = 1000*offset
  echo "offset_mv_$name = $&offsetmv"

  * decision time for 0.4 mV either side of the trip point
  alterparam level=$&offset
  alterparam step=0.4m
  reset
  tran 0.05n 48.875n
  meas tran uptime trig v(ckm) val=$&half rise=2 targ v(cmp) val=$&half rise=1 td=17.625n > /dev/null
  meas tran downtime trig v(ckm) val=$&half rise=3 targ v(cmp) val=$&half fall=1 td=33.25n > /dev/null
  let decision = 1e9*uptime
  if downtime gt uptime
    let decision = 1e9*downtime
  end
  echo "decision_ns_$name = $&decision"

  * integration window: pair drains leave the supply until p and q start to fall
  let drains = (v(xmain.xp) + v(xmain.xn))/2
  let latch = (v(xmain.p) + v(xmain.q))/2
  let drainlevel = vddv - 0.02
  let latchlevel = vddv - 0.05
  meas tran integstart when drains=$&drainlevel fall=1 td=17.625n > /dev/null
  meas tran integend when latch=$&latchlevel fall=1 td=17.625n > /dev/null
  let window = integend - integstart
  if window le 0
    echo "Error: no integration window at $level V"
  end
  meas tran supply avg i(vddm) from=17.625n to=48.875n > /dev/null
  if $index = 3
    let mainenergy = -supply*vddv*period
  end

  * noise estimate
  * The input pair's noise, referred to the input by .noise with the latch
  * held off, is averaged over the integration window (sinc squared weight).
  * Later phases and the latch devices are not counted.
  alterparam step=0
  alterparam level=0
  alterparam noiseon=1
  alterparam chokeres=1m
  alterparam source=1m
  reset
  noise v(xmain.xp, xmain.xn) vtps dec 20 100k 10g
  setplot previous
  let weight = (sin(pi*frequency*window)/(pi*frequency*window))^2
  let density = inoise_spectrum^2*weight
  let total = integ(density)
  let noiseuv = 1e6*sqrt(total[length(total) - 1])
  if noiseuv gt noisemax
    let noisemax = noiseuv
  end
  alterparam noiseon=0
  alterparam chokeres=1e15
  alterparam source=500
end
echo "noise_uv = $&noisemax"
echo "noise_uv is a .noise estimate, input pair over the integration window, worst of the four levels"
alterparam mainon=0
alterparam step=0
alterparam level=0

* swap comparator
* The NMOS pair needs about 0.5 V of gate drive, so its trip point is taken
* at 0.6 V and 1.0 V common mode only. Both inputs sit near the 0.6 V common
* mode whenever the decision is close, and an input at 0.2 V only occurs with
* the other near 1.0 V, which the full-scale case covers.
alterparam swapon=1
set names = ( mid high )
set levels = ( 0.6 1.0 )
foreach index 1 2
  set name = $names[$index]
  set level = $levels[$index]
  alterparam scm=$level
  alterparam sstep=0
  let low = -15m
  let high = 15m
  repeat 12
    let trial = (low + high)/2
    alterparam slevel=$&trial
    reset
    tran 0.1n 9.6n
    let final = v(swapp)[length(v(swapp)) - 1]
    if final gt half
      let high = trial
    else
      let low = trial
    end
  end
  let offset = (low + high)/2
  if abs(offset) gt 14.9m
    echo "Error: swap trip point outside the search range at $level V"
  end
  let offsetmv = 1000*offset
  echo "swap_offset_mv_$name = $&offsetmv"
  if $index = 1
    let swapoffset = offset
  end
end

* swap decision for 5 mV either side of the trip point, then full scale
alterparam scm=0.6
alterparam slevel=$&swapoffset
alterparam sstep=5m
reset
tran 0.05n 48.875n
meas tran uptime trig v(cks) val=$&half rise=2 targ v(swp) val=$&half fall=1 td=17.625n > /dev/null
meas tran downtime trig v(cks) val=$&half rise=3 targ v(swp) val=$&half rise=1 td=33.25n > /dev/null
let decision = 1e9*uptime
if downtime gt uptime
  let decision = 1e9*downtime
end
echo "swap_decision_ns = $&decision"
meas tran supply avg i(vdds) from=17.625n to=48.875n > /dev/null
let swapenergy = -supply*vddv*period

* kickback: largest move of VINP from the strobe until SWP moves
meas tran before find v(vinp) at=17.5n > /dev/null
meas tran flipped when v(swp)=$&half fall=1 td=17.625n > /dev/null
let strobing = (time gt 17.5n)*(time lt flipped)
let kickmv = 1000*vecmax(abs(v(vinp) - before)*strobing)
echo "swap_kick_mv = $&kickmv"

alterparam slevel=0
alterparam sstep=0.8
reset
tran 0.05n 48.875n
meas tran uptime trig v(cks) val=$&half rise=2 targ v(swp) val=$&half fall=1 td=17.625n > /dev/null
meas tran downtime trig v(cks) val=$&half rise=3 targ v(swp) val=$&half rise=1 td=33.25n > /dev/null
let decision = 1e9*uptime
if downtime gt uptime
  let decision = 1e9*downtime
end
echo "swap_fullscale_ns = $&decision"

* power at 2 MS/s with ten main and eight swap strobes a conversion
let poweruw = 1e6*(mainenergy*20e6 + swapenergy*16e6)
echo "power_uw = $&poweruw"
.endc
.end
