* Reference alone with the loads it sees in the whole transmitter, for the Lm pre-runs.
* The deck sets: lm, im, inj_gain (injection foot switch) and prescalers (reference prescaler).
* The injection drains sit on vpo through ammeters, for the model bench's injection current.

xbias vdd 0 en vbp vbn vb_po vb_inj bias_ok bias
xpierce vdd 0 xin xout vbp vbn pierce
xrefdet vdd 0 en xout vbp ref_ok refdet
xinj injp injn 0 vb_inj xin xout foot inj
vinjp vpo injp 0
vinjn vpo injn 0
xcref xout ref_tap cap_cmim w=3.65u l=3.65u m=1
xps vdd 0 ps_on ref_tap ref_div prescaler
cdivr ref_div 0 5f
vdd vdd 0 {vdd}
vpo vpo 0 {vpo}
ven ens 0 {vdd}
ren ens en 1k
vfoot foots 0 {vdd*inj_gain}
rfoot foots foot 1k
vpson pss 0 pwl(0 0 1n 0 1.05n {vdd*prescalers})
rpson pss ps_on 1k

