fagus-swap model_comparator: main comparator offset and noise estimate, swap comparator offset

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vcm=0.62 level=0 mainon=0
.param scm=0.6 slevel=0 swapon=0
.param noiseon=0 chokeres=1e15 source=500

vddm vddm 0 {vdd}
vdds vdds 0 {vdd}

* main comparator on top-plate stand-ins
vckm ckm0 0 pulse(0 {vdd*mainon} 2n 100p 100p 7.7n 15.625n)
vckh ckm1 ckm0 {vdd*noiseon}
rckm ckm1 ckm 200
vtpl tp0 0 {vcm+level/2}
vtps tp1 tp0 dc 0 ac 1
vtnl tn0 0 {vcm-level/2}
rtp tp1 topp {source}
rtn tn0 topn {source}
xtopp topp 0 cap_cmim w=44u l=44u
xtopn topn 0 cap_cmim w=44u l=44u
xmain topp topn ckm cmp cmpn vddm 0 fs_strongarm
xloadp cmp 0 cap_cmim w=1.8u l=1.8u
xloadn cmpn 0 cap_cmim w=1.8u l=1.8u

* Inductors hold the pair drains 0.2 V below the supply and p, q at the supply
* for .noise, so it sees the integration phase with the latch still off. Their
* series resistors open them in the transients.
vhold hold 0 {vdd-0.2}
lxp hold chokexp 1
lxn hold chokexn 1
lp vddm chokep 1
lq vddm chokeq 1
rxp chokexp xmain.xp {chokeres}
rxn chokexn xmain.xn {chokeres}
rp chokep xmain.p {chokeres}
rq chokeq xmain.q {chokeres}

* swap comparator with its input switches behind the 5 kOhm sources
vcks cks0 0 pulse(0 {vdd*swapon} 2n 100p 100p 7.7n 15.625n)
rcks cks0 cks 200
vsp sp0 0 {scm+slevel/2}
vsn sn0 0 {scm-slevel/2}
rsp sp0 vinp 5k
rsn sn0 vinn 5k
xswapiso vinp vinn cks sinp sinn vdds 0 fs_swapiso
xswap sinp sinn cks swapp swp vdds 0 fs_strongarm
+ w_in=32u l_in=0.4u ng_in=16 w_tail=1u l_tail=1u w_cap=3u
xgaten vinp 0 cap_cmim w=5.2u l=5.2u
xgatep vinn 0 cap_cmim w=5.2u l=5.2u

.nodeset v(cmp)=0 v(cmpn)={vdd} v(swapp)=0 v(swp)={vdd}

.control
set num_threads=1
let half = @vddm[dc]/2
let low = 0
let high = 0
let trial = 0
let window = 1n
let noiseuv = 0

* main trip point by bisection over +-6 mV at two top-plate levels, one strobe a trial
alterparam mainon=1
foreach level 0.55 0.72
  alterparam vcm=$level
  let low = -6m
  let high = 6m
  repeat 11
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
  let offsetmv = 1000*(low + high)/2
  echo "main_offset_mv = $&offsetmv at $level V"
end

* integration window at 0.62 V and the second strobe, for the noise weight
alterparam vcm=0.62
alterparam level=0
reset
tran 0.05n 26n
let drains = (v(xmain.xp) + v(xmain.xn))/2
let latch = (v(xmain.p) + v(xmain.q))/2
let drainlevel = @vddm[dc] - 0.02
let latchlevel = @vddm[dc] - 0.05
meas tran integstart when drains=$&drainlevel fall=1 td=17.625n
meas tran integend when latch=$&latchlevel fall=1 td=17.625n
let window = integend - integstart
let windowns = 1e9*window
echo "integration_ns = $&windowns"

* .noise estimate: the input pair's noise, referred to the input with the latch
* held off, averaged over the integration window with a sinc squared weight
alterparam noiseon=1
alterparam chokeres=1m
alterparam source=1m
reset
noise v(xmain.xp, xmain.xn) vtps dec 20 100k 10g
setplot previous
let weight = (sin(pi*frequency*window)/(pi*frequency*window))^2
let total = integ(inoise_spectrum^2*weight)
let noiseuv = 1e6*sqrt(total[length(total) - 1])
echo "main_noise_uv = $&noiseuv"
alterparam noiseon=0
alterparam chokeres=1e15
alterparam source=500
alterparam mainon=0

* swap trip point at 0.6 V
alterparam swapon=1
let low = -8m
let high = 8m
repeat 11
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
let offsetmv = 1000*(low + high)/2
echo "swap_offset_mv = $&offsetmv"
.endc
.end
