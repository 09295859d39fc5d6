* Core at pwr 7 in the calibration state, with the bias, the PO prescaler and the coil.
* Shared by the bank bench and the settling record. The bench defines lscale, vdd and vpo and
* drives the code nodes c0s to c6s.

xcore vdd 0 rfp rfn vb_po vb_inj xin xout fm f1 f2 f4 fi c6 c5 c4 c3 c2 c1 c0 po_tap core
xbias vdd 0 en vbp vbn vb_po vb_inj bias_ok bias
xps vdd 0 ps_on po_tap po_div prescaler
xcoil rfp rfn vpo coil lscale={lscale}
rload rfp rfn 200
cdiv po_div 0 5f

* SUPPLIES AND CONTROLS, 1 kohm source impedance
vdd vdd 0 {vdd}
vpo vpo 0 {vpo}
ven ens 0 {vdd}
ren ens en 1k
vps pss 0 0
rps pss ps_on 1k
vfoot foots 0 {vdd}
rfm foots fm 1k
rf1 foots f1 1k
rf2 foots f2 1k
rf4 foots f4 1k
vfi fis 0 0
rfi fis fi 1k
vx xs 0 0.6
rxin xs xin 1k
rxout xs xout 1k
rc6 c6s c6 1k
rc5 c5s c5 1k
rc4 c4s c4 1k
rc3 c3s c3 1k
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k

* PO START KICK
* About 1 pC across the tank starts the PO near its final swing, so a short dwell reads a
* settled frequency.
ikick rfn rfp pwl(0 0 20p 0 40p 10m 120p 10m 140p 0)
