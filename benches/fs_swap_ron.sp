fs_swap routing on-resistance at 0.6 V

.param swap=0
vdd vdd 0 {vdd}

* inputs at 0.6 V from 5 kOhm per side, the tie node from the reference divider
vinp inp0 0 0.6
vinn inn0 0 0.6
rinp inp0 vinp 5k
rinn inn0 vinn 5k
vmid mid0 0 0.6
rmid mid0 midref 2k

* controls from the logic through 200 Ohm, tracking with the ties open
vswp swp0 0 {vdd*swap}
rswp swp0 swp 200
vtrk trk0 0 {vdd}
rtrk trk0 trk 200
vshort short0 0 0
rshort short0 short 200

* Follower gate loads, from an AC run of the extracted fs_followers at 1 to 10 GHz,
* where their outputs no longer follow. At 1 MHz the gates show about half.
xdut vinp vinn midref gn gp swp trk short vdd 0 fs_swap
cgaten gn 0 190f
cgatep gp 0 220f

* small-signal test currents, so no DC current moves the level
itestn 0 gn dc 0 ac 1
itestp 0 gp dc 0 ac 1

.control
set num_threads=1
let ronmax = 0
foreach state 0 1
  alterparam swap=$state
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
.endc
.end
