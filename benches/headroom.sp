fagus-swap headroom: followers and reference at zero input and at -RNEG

* Supplies
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rvref vrefsrc vref 10

* Inputs, 5k per side
vgn gnsrc 0 0.6
vgp gpsrc 0 0.6
rgn gnsrc gn 5k
rgp gpsrc gp 5k

xdut gn gp vcm fn fp rn rp ibn ibp 0 vdd 0 fs_followers
xref ibn ibp vcm vcmt vref 0 vdd 0 fs_iref

* CM on FN and FP, CX on RN and RP
xcmn fn 0 cap_cmim w=31.6u l=31.6u
xcmp fp 0 cap_cmim w=31.6u l=31.6u
xcxn rn 0 cap_cmim w=31.6u l=31.6u
xcxp rp 0 cap_cmim w=31.6u l=31.6u

* Steer the operating point to the running state of the reference
.nodeset v(ibn)=0.25 v(ibp)=0.8

.control
* Every operating point starts from an empty plot list, so a point that fails to
* converge leaves no vectors behind and any later use of them stops the run.

* Zero input
destroy all
op
let isink = @n.xdut.xsn1.nsg13_lv_nmos[ids] + @n.xdut.xsn2.nsg13_lv_nmos[ids] + @n.xdut.xsn3.nsg13_lv_nmos[ids] + @n.xdut.xsn4.nsg13_lv_nmos[ids] + @n.xdut.xsn5.nsg13_lv_nmos[ids] + @n.xdut.xsn6.nsg13_lv_nmos[ids] + @n.xdut.xsn7.nsg13_lv_nmos[ids] + @n.xdut.xsn8.nsg13_lv_nmos[ids]
let isource = @n.xdut.xsp1.nsg13_lv_pmos[ids] + @n.xdut.xsp2.nsg13_lv_pmos[ids] + @n.xdut.xsp3.nsg13_lv_pmos[ids] + @n.xdut.xsp4.nsg13_lv_pmos[ids] + @n.xdut.xsp5.nsg13_lv_pmos[ids] + @n.xdut.xsp6.nsg13_lv_pmos[ids] + @n.xdut.xsp7.nsg13_lv_pmos[ids] + @n.xdut.xsp8.nsg13_lv_pmos[ids]

* Largest vdss over the eight units of each current source
* vdss is the saturation voltage that PSP103 reports for each instance.
let a = @n.xdut.xsn1.nsg13_lv_nmos[vdss]
let b = @n.xdut.xsn2.nsg13_lv_nmos[vdss]
let a = (a + b + abs(a - b))/2
let b = @n.xdut.xsn3.nsg13_lv_nmos[vdss]
let a = (a + b + abs(a - b))/2
let b = @n.xdut.xsn4.nsg13_lv_nmos[vdss]
let a = (a + b + abs(a - b))/2
let b = @n.xdut.xsn5.nsg13_lv_nmos[vdss]
let a = (a + b + abs(a - b))/2
let b = @n.xdut.xsn6.nsg13_lv_nmos[vdss]
let a = (a + b + abs(a - b))/2
let b = @n.xdut.xsn7.nsg13_lv_nmos[vdss]
let a = (a + b + abs(a - b))/2
let b = @n.xdut.xsn8.nsg13_lv_nmos[vdss]
let vdsat_n = (a + b + abs(a - b))/2
let a = @n.xdut.xsp1.nsg13_lv_pmos[vdss]
let b = @n.xdut.xsp2.nsg13_lv_pmos[vdss]
let a = (a + b + abs(a - b))/2
let b = @n.xdut.xsp3.nsg13_lv_pmos[vdss]
let a = (a + b + abs(a - b))/2
let b = @n.xdut.xsp4.nsg13_lv_pmos[vdss]
let a = (a + b + abs(a - b))/2
let b = @n.xdut.xsp5.nsg13_lv_pmos[vdss]
let a = (a + b + abs(a - b))/2
let b = @n.xdut.xsp6.nsg13_lv_pmos[vdss]
let a = (a + b + abs(a - b))/2
let b = @n.xdut.xsp7.nsg13_lv_pmos[vdss]
let a = (a + b + abs(a - b))/2
let b = @n.xdut.xsp8.nsg13_lv_pmos[vdss]
let vdsat_p = (a + b + abs(a - b))/2

let head_n = v(gn) - v(fn) + vdsat_n
let head_p = v(fp) - v(gp) + vdsat_p
let head = (head_n + head_p + abs(head_n - head_p))/2
let offset = 1e3*((v(fn) - v(fp)) - (v(rn) - v(rp)))
let main_n_ua = 1e6*isink
let main_p_ua = 1e6*isource
echo "main_n_ua = $&main_n_ua"
echo "main_p_ua = $&main_p_ua"
echo "head_n_v = $&head_n"
echo "head_p_v = $&head_p"

* A reference left at zero current would pass the headroom row, so the figures
* are printed only with both main currents above 20u.
if isink > 20e-6
  if isource > 20e-6
    echo "vgs_vdsat_v = $&head"
    echo "pair_offset_mv = $&offset"
  else
    echo "PMOS source current too low, reference not running"
  end
else
  echo "NMOS sink current too low, reference not running"
end

* Transfer at small positive inputs, VD = +10 mV and +60 mV
destroy all
alter vgn dc=0.605
alter vgp dc=0.595
op
let d = v(fn) - v(fp)
set diff10 = "$&d"
destroy all
alter vgn dc=0.630
alter vgp dc=0.570
op
let d = v(fn) - v(fp)
set diff60 = "$&d"

* -RNEG with the routing held wrong, VD = -110 mV
destroy all
alter vgn dc=0.545
alter vgp dc=0.655
op
let slope = ($diff60 - $diff10)/0.05
let expected = $diff10 + slope*(-0.120)
let error = 1e3*((v(fn) - v(fp)) - expected)
echo "neg_error_mv = $&error"
.endc

.end
