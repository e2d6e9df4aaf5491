fs_swap on-resistance, break-before-make and settling after a swap flip

.param vd=0.083 swapstart=0 swapend=0 shortstart=0 shortend=0 trackon=1

* inputs 83 mV apart around 0.6 V, the largest difference at a late swap flip
vinp inp0 0 {0.6+vd/2}
vinn inn0 0 {0.6-vd/2}
rinp inp0 vinp 5k
rinn inn0 vinn 5k
vmid mid0 0 0.6
rmid mid0 midref 2k
vdd vdd 0 {vdd}

* controls, each a single edge at 5 ns
vswp swp0 0 pwl(0 {vdd*swapstart} 5n {vdd*swapstart} 5.1n {vdd*swapend})
rswp swp0 swp 200
vtrk trk0 0 {vdd*trackon}
rtrk trk0 trk 200
vshort short0 0 pwl(0 {vdd*shortstart} 5n {vdd*shortstart} 5.1n {vdd*shortend})
rshort short0 short 200

xdut vinp vinn midref gn gp swp trk short vdd 0 fs_swap

* The followers themselves load GN and GP, biased from the converter's own
* reference and loaded by one CDAC section each, because their gate charge
* during a flip (up to about 0.2 pF) depends on how fast their outputs follow.
vreference vref 0 {vref}
xiref ibn ibp vcm_tap vcmt vref 0 vdd 0 fs_iref
xfollow gn gp midref fn fp rn rp ibn ibp 0 vdd 0 fs_followers
xloadfn fn 0 cap_cmim w=31.95u l=31.95u
xloadfp fp 0 cap_cmim w=31.95u l=31.95u
xloadrn rn 0 cap_cmim w=31.95u l=31.95u
xloadrp rp 0 cap_cmim w=31.95u l=31.95u
.nodeset v(ibn)=0.25 v(ibp)=0.8 v(vcm_tap)=0.6 v(vcmt)=0.7

* AC test currents for the on-resistance
itestn 0 gn dc 0 ac 1
itestp 0 gp dc 0 ac 1

.control
let vddv = @vdd[dc]
let half = vddv/2
let ronmax = 0
let gapmin = 1
let routemax = 0
let settlemax = 0

* on-resistance at 0.6 V: small-signal, so no DC current moves the level
alterparam vd=0
foreach state 0 1
  alterparam swapstart=$state
  alterparam swapend=$state
  reset
  ac lin 1 1k 1k
  if $state = 0
    let rgn = mag(v(vinp) - v(gn))
    let rgp = mag(v(vinn) - v(gp))
  else
    let rgn = mag(v(vinn) - v(gn))
    let rgp = mag(v(vinp) - v(gp))
  end
  if rgn gt ronmax
    let ronmax = rgn
  end
  if rgp gt ronmax
    let ronmax = rgp
  end
end
let ronk = ronmax/1000
echo "ron_kohm = $&ronk"

alterparam swapstart=0
alterparam swapend=0
alterparam shortstart=1
alterparam shortend=1
reset
ac lin 1 1k 1k
let rtie = mag(v(midref) - v(gn))/1000
echo "ron_tie_kohm = $&rtie"

* TRK low opens every gate: impedance from each follower gate at 1 Hz
alterparam shortstart=0
alterparam shortend=0
alterparam trackon=0
reset
ac lin 1 1 1
let open = mag(v(gn))
if mag(v(gp)) lt open
  let open = mag(v(gp))
end
let opengohm = open/1e9
echo "open_gohm = $&opengohm"
alterparam trackon=1

* swap flips both ways: gap, routing delay and settling of GN
* A routing counts as open once its NMOS gate is below 0.3 V and its PMOS gate
* above VDD - 0.3 V, and as closing once either passes those levels.
alterparam vd=0.083
alterparam shortstart=0
alterparam shortend=0
foreach direction 1 0
  alterparam swapstart=$direction
  if $direction = 1
    alterparam swapend=0
  else
    alterparam swapend=1
  end
  reset
  tran 10p 25n
  if $direction = 1
    let oldn = v(xdut.cross)
    let oldp = v(xdut.crossb)
    let newn = v(xdut.straight)
    let newp = v(xdut.straightb)
  else
    let oldn = v(xdut.straight)
    let oldp = v(xdut.straightb)
    let newn = v(xdut.cross)
    let newp = v(xdut.crossb)
  end
  let offlevel = vddv - 0.3
  meas tran openn when oldn=0.3 fall=1 > /dev/null
  meas tran openp when oldp=$&offlevel rise=1 > /dev/null
  meas tran closen when newn=0.3 rise=1 > /dev/null
  meas tran closep when newp=$&offlevel fall=1 > /dev/null
  let open = openn
  if openp gt open
    let open = openp
  end
  let close = closen
  if closep lt close
    let close = closep
  end
  let gap = close - open
  if gap lt gapmin
    let gapmin = gap
  end
  meas tran edge when v(swp)=$&half cross=1 > /dev/null
  meas tran routed when newn=$&half rise=1 > /dev/null
  let route = routed - edge
  if route gt routemax
    let routemax = route
  end
  let final = v(gn)[length(v(gn)) - 1]
  let outside = abs(v(gn) - final) gt 1m
  let settle = vecmax(time*outside) - edge
  if settle gt settlemax
    let settlemax = settle
  end
end

* ties against routing, SHORT rising then falling
foreach direction 0 1
  alterparam swapstart=0
  alterparam swapend=0
  alterparam shortstart=$direction
  if $direction = 1
    alterparam shortend=0
  else
    alterparam shortend=1
  end
  reset
  tran 10p 15n
  if $direction = 0
    let oldn = v(xdut.straight)
    let oldp = v(xdut.straightb)
    let newn = v(xdut.tie)
    let newp = v(xdut.tieb)
  else
    let oldn = v(xdut.tie)
    let oldp = v(xdut.tieb)
    let newn = v(xdut.straight)
    let newp = v(xdut.straightb)
  end
  let offlevel = vddv - 0.3
  meas tran openn when oldn=0.3 fall=1 > /dev/null
  meas tran openp when oldp=$&offlevel rise=1 > /dev/null
  meas tran closen when newn=0.3 rise=1 > /dev/null
  meas tran closep when newp=$&offlevel fall=1 > /dev/null
  let open = openn
  if openp gt open
    let open = openp
  end
  let close = closen
  if closep lt close
    let close = closep
  end
  let gap = close - open
  if gap lt gapmin
    let gapmin = gap
  end
end

let gapps = 1e12*gapmin
let routens = 1e9*routemax
let settlens = 1e9*settlemax
echo "bbm_gap_ps = $&gapps"
echo "route_ns = $&routens"
echo "flip_settle_ns = $&settlens"
.endc
.end
