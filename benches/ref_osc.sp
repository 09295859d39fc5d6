reference start margin and bias power-down
vdd vdd 0 {vdd}
vgm vddgm 0 {vdd}
ven enable 0 {vdd}
ren enable en 10k
vpo vpo 0 {vpo}
xbias vdd 0 en vbp vbn vb_po vb_inj bias_ok bias

* CIRCUIT SEEN BY THE MOTIONAL BRANCH
xref vdd 0 xin xout vbp vbn pierce
c0 xin xout 0.5p
itest xin xout dc 0 ac 1
xcin xin gin cap_cmim w=5.7u l=5.7u m=1
xrin gin vb_inj 0 rhigh w=0.5u l=6.8u m=1 b=0
xmin vpo gin 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xcout xout gout cap_cmim w=5.7u l=5.7u m=1
xrout gout vb_inj 0 rhigh w=0.5u l=6.8u m=1 b=0
xmout vpo gout 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xcpre xout npre cap_cmim w=3.6u l=3.6u m=1
cpre npre 0 10f
rpre npre 0 1meg
xrefdet vdd 0 en xout vbp ref_ok refdet

* INVERTER TRANSCONDUCTANCE
* A second copy on its own supply, so that i(vdd) stays the current of one reference.
xgm vddgm 0 gin2 gout2 vbp vbn pierce
cdrive drive gin2 1
vdrive drive 0 dc 0 ac 1
cshort gout2 sense 1
vsense sense 0 dc 0

.control
set num_threads=1

* ENABLED
op
let idd_on_ua = -i(vdd)*1e6
let vb_po_on = v(vb_po)
let vb_inj_on = v(vb_inj)
echo "idd_on_ua = $&idd_on_ua"
echo "vb_po_on = $&vb_po_on"
echo "vb_inj_on = $&vb_inj_on"

* START MARGIN
ac lin 11 1.85g 1.95g
let z = v(xout) - v(xin)
let rneg = -real(z)
let gm = mag(i(vsense))
meas ac rneg_ohm find rneg at=1.9g
meas ac gm_s find gm at=1.9g
let margin = rneg_ohm/3.2
let gm_ms = gm_s*1e3
let gmcrit_ms = gm_ms/margin
echo "margin = $&margin"
echo "gm_ms = $&gm_ms"
echo "gmcrit_ms = $&gmcrit_ms"

* POWERED DOWN
alter ven dc=0
op
let idd_off_na = -(i(vdd) + i(vgm))*1e9
let vb_po_off = v(vb_po)
let vb_inj_off = v(vb_inj)
echo "idd_off_na = $&idd_off_na"
echo "vb_po_off = $&vb_po_off"
echo "vb_inj_off = $&vb_inj_off"
.endc
.end
