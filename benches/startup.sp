reference start-up from a supply ramp and from an enable edge
* The Pierce runs about 26 MHz above series resonance with its loads, so fser sits below 1.9 GHz.
.param fser = 1.874e9
.param cmotion = 26f
.param lmotion = {1/(4*3.14159265*3.14159265*fser*fser*cmotion)}

* ramp = 1: vdd ramps over 1 us with en tied to it.
* ramp = 0: vdd settled and the bias running, en low from toff to ton.
* rmotion = 1G opens the motional arm, so the Pierce cannot oscillate.
.param ramp = 1
.param rmotion = 3.2
.param toff = 1
.param ton = 2

* SUPPLY AND ENABLE
vdd vdd 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
vbias_meas vdd vdd_bias 0
vpierce_meas vdd vdd_pierce 0
vdet_meas vdd vdd_det 0
ven_supply en_supply 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
ven_pulse en_source en_supply pwl(0 0 {toff} 0 {toff+100p} {-vdd*(1-ramp)} {ton} {-vdd*(1-ramp)} {ton+100p} 0)
ren en_source en 10k
vpo vpo 0 {vpo}

* REFERENCE
xbias vdd_bias 0 en vbp vbn vb_po vb_inj bias_ok bias
xref vdd_pierce 0 xin xout vbp vbn pierce

* RESONATOR
c0 xin xout 0.5p
lm xin nm1 {lmotion}
cm nm1 nm2 {cmotion}
rm nm2 xout {rmotion}

* AMPLITUDE DETECTOR
* The kit and2 stands for the controller's gate, ref_ps_on = en and ref_ok and not ready.
xdet vdd_det 0 en xout vbp ref_ok refdet
xgate ref_ps_on en ref_ok vdd 0 sg13g2_and2_1

* LOADS
* The injection pair is on, as in transmit. The reference prescaler runs from ref_ps_on, as it
* does from the release until calibration ends.
xinj vpo vpo 0 vb_inj xin xout en inj
xcref xout ref_tap cap_cmim w=3.65u l=3.65u m=1
xps vdd 0 ref_ps_on ref_tap ref_div prescaler
cdiv ref_div 0 5f

* A fixed 50 ps trapezoidal step: trap keeps the resonator's energy, and about 10 points a cycle are
* enough for the envelope. The frequency reads about 3% low at this step and is not a figure here.
.option method=trap trtol=1000
.control
set num_threads=1
save v(vdd) v(en) v(xout) v(ref_div) v(vbn) v(vbp) v(bias_ok) v(ref_ok) i(vdd) i(vbias_meas) i(vpierce_meas) i(vdet_meas)

* Each run is paused every 25 ns and stops once the amplitude of the last chunk is within 0.5%
* of the one before, so the final amplitude is a settled one without a fixed long run.
* Results are kept in variables, because every analysis starts a plot of its own.
set worst_div_mhz = 0

* CASE 1 SUPPLY RAMP, CASE 2 ENABLE EDGE
let case = 1
while case <= 2
  if case eq 2
    alterparam ramp = 0
    alterparam toff = 10n
    alterparam ton = 40n
    reset
  end
  let chunk_length = 25n
  let window = 20n
  delete all
  stop when time > 25n
  tran 50p 8u 0 50p

  * RUN UNTIL SETTLED, AT MOST 8 US
  let chunk = 1
  let settled = 0
  let aprev1 = 0
  while chunk < 320
    let tend = chunk*chunk_length
    let tbegin = tend - 20n
    meas tran hi max v(xout) from=$&tbegin to=$&tend
    meas tran lo min v(xout) from=$&tbegin to=$&tend
    let a = (hi - lo)/2
    if a > 0.05
      if abs(a - aprev1) < 0.005*a
        let settled = 1
        break
      end
    end
    let aprev1 = a
    let chunk = chunk + 1
    let tpause = chunk*chunk_length
    delete all
    stop when time > $&tpause
    resume
  end
  let tfinal = tend - 2*chunk_length
  let tstop = tend
  let iunit = @n.xbias.x1.xmn1.nsg13_lv_nmos[ids]

  meas tran vsupply avg v(vdd) from=$&tfinal to=$&tstop
  let half = vsupply/2
  let tstart = 0
  if case eq 2
    meas tran tstart when v(en)=$&half rise=1 from=20n
    meas tran vbn_at_on find v(vbn) at=$&tstart
    meas tran vbp_at_on find v(vbp) at=$&tstart
  end

  * BIAS_OK RISE, FROM THE START OF THE RAMP OR THE ENABLE EDGE
  let ok_at_start = 0
  if case eq 2
    meas tran ok_at_start find v(bias_ok) at=$&tstart
  end
  meas tran tok when v(bias_ok)=$&half rise=1 from=$&tstart
  let ok_us = (tok - tstart)*1e6

  * FINAL AMPLITUDE AND CURRENTS
  meas tran vtop max v(xout) from=$&tfinal to=$&tstop
  meas tran vbot min v(xout) from=$&tfinal to=$&tstop
  meas tran ivdd avg i(vdd) from=$&tfinal to=$&tstop
  meas tran ibias_all avg i(vbias_meas) from=$&tfinal to=$&tstop
  meas tran ipierce avg i(vpierce_meas) from=$&tfinal to=$&tstop
  meas tran idet avg i(vdet_meas) from=$&tfinal to=$&tstop
  let amp_final = (vtop - vbot)/2
  let target = 0.9*amp_final

  * COARSE CROSSING, THEN THE ENVELOPE IN 20 NS WINDOWS BEFORE IT
  * The first peak above vbot + 1.9 amp_final is at most a cycle after the envelope's 90% point.
  let level = vbot + 1.9*amp_final
  let tcoarse = tstart
  meas tran tcoarse when v(xout)=$&level rise=1 from=$&tstart
  let count = 0
  let tcross = -1
  let aprev = 0
  let t0 = tcoarse - 20*window
  if t0 < tstart
    let t0 = tstart
  end
  while count < 60
    let t1 = t0 + window
    meas tran hi max v(xout) from=$&t0 to=$&t1
    meas tran lo min v(xout) from=$&t0 to=$&t1
    let a = (hi - lo)/2
    if a >= target
      if count eq 0
        let tcross = t0
      else
        let tcross = t0 - window/2 + window*(target - aprev)/(a - aprev)
      end
      break
    end
    let aprev = a
    let t0 = t1
    let count = count + 1
  end
  let start_us = (tcross - tstart)*1e6

  * RELEASE
  * The amplitude at the release is the envelope over the 10 ns before the rise of ref_ok.
  let ref_ok_at_start = 0
  if case eq 2
    meas tran ref_ok_at_start find v(ref_ok) at=$&tstart
  end
  let trelease = -1
  meas tran trelease when v(ref_ok)=$&half rise=1 from=$&tstart
  let released = 0
  if trelease > tstart
    let released = 1
    let release_us = (trelease - tstart)*1e6
    let ta = trelease - 10n
    meas tran hi max v(xout) from=$&ta to=$&trelease
    meas tran lo min v(xout) from=$&ta to=$&trelease
    let release_amp = (hi - lo)/2
    let release_fraction = release_amp/amp_final
    let release_lead_us = start_us - release_us
    let tquiet = trelease - 1n
    meas tran ref_ok_quiet max v(ref_ok) from=$&tstart to=$&tquiet
  end

  * FASTEST REF_DIV RATE BEFORE THE 90% POINT
  * An edge is a fall below 30% of the settled vdd followed by a rise above 70%, so that a slow
  * output near mid-rail during the ramp counts no edges. Four periods at a time, at most 2000 edges.
  * The 50 ps step does not resolve a self-oscillating TSPC stage, which then reads far too fast
  * (fast_hot, first 1.1 us of the ramp: 2222 MHz against 362 MHz at 25 ps), so size nothing on it alone.
  * Edges are taken up to the 90% point or the release, whichever is later, and those before the
  * release are counted.
  let low = 0.3*vsupply
  let high = 0.7*vsupply
  let tlimit = tcross
  if trelease > tlimit
    let tlimit = trelease
  end
  let edges = vector(2000)
  let n = 0
  let tedge = tstart
  while n < 2000
    let tlow = -1
    meas tran tlow when v(ref_div)=$&low fall=1 from=$&tedge
    if tlow <= tedge
      break
    end
    let tnext = -1
    meas tran tnext when v(ref_div)=$&high rise=1 from=$&tlow
    if tnext <= tlow
      break
    end
    if tnext > tlimit
      break
    end
    let edges[n] = tnext
    let tedge = tnext
    let n = n + 1
  end
  let worst = $worst_div_mhz
  let k = 0
  while k < n - 4
    let rate_mhz = 4/(edges[k+4] - edges[k])/1e6
    if rate_mhz > worst
      let worst = rate_mhz
    end
    let k = k + 1
  end
  set worst_div_mhz = "$&worst"
  let early_edges = 0
  let k = 0
  while k < n
    if edges[k] < trelease
      let early_edges = early_edges + 1
    end
    let k = k + 1
  end
  if released eq 0
    let early_edges = n
  end
  let run_us = tstop*1e6

  if released eq 1
    if case eq 1
      set ramp_release_us = "$&release_us"
      set ramp_release_fraction = "$&release_fraction"
      set ramp_release_amp_v = "$&release_amp"
      set ramp_release_lead_us = "$&release_lead_us"
      set ramp_ref_ok_quiet_v = "$&ref_ok_quiet"
    else
      set enable_release_us = "$&release_us"
      set enable_release_fraction = "$&release_fraction"
      set enable_release_amp_v = "$&release_amp"
      set enable_release_lead_us = "$&release_lead_us"
      set enable_ref_ok_quiet_v = "$&ref_ok_quiet"
    end
  end
  if case eq 1
    set ramp_released = "$&released"
    set ramp_early_edges = "$&early_edges"
    set ramp_us = "$&start_us"
    set ramp_amp_v = "$&amp_final"
    set ramp_settled = "$&settled"
    set ramp_run_us = "$&run_us"
    set ramp_bias_ok_us = "$&ok_us"
  else
    let idd_ua = -ivdd*1e6
    let ibias_ua = iunit*1e6
    let ibias_block_ua = ibias_all*1e6
    let ipierce_ua = ipierce*1e6
    let vbn_off_mv = vbn_at_on*1e3
    let vbp_off_mv = (vsupply - vbp_at_on)*1e3
    let idet_ua = idet*1e6
    set enable_released = "$&released"
    set enable_early_edges = "$&early_edges"
    set ref_ok_at_enable_v = "$&ref_ok_at_start"
    set idet_ua = "$&idet_ua"
    set enable_us = "$&start_us"
    set amp_v = "$&amp_final"
    set enable_settled = "$&settled"
    set enable_run_us = "$&run_us"
    set enable_bias_ok_us = "$&ok_us"
    set bias_ok_at_enable_v = "$&ok_at_start"
    set idd_ua = "$&idd_ua"
    set ibias_ua = "$&ibias_ua"
    set ibias_block_ua = "$&ibias_block_ua"
    set ipierce_ua = "$&ipierce_ua"
    set vbn_off_mv = "$&vbn_off_mv"
    set vbp_off_mv = "$&vbp_off_mv"
  end
  let case = case + 1
end

* CASE 3 SUPPLY RAMP WITH NO OSCILLATION
* Only the ramp and the bias start reach xout, so ref_ok must stay low. Nothing runs at 1.9 GHz,
* so a 200 ps step is enough.
alterparam ramp = 1
alterparam rmotion = 1G
reset
delete all
tran 200p 1.6u 0 200p
meas tran dead_ref_ok_max max v(ref_ok) from=0 to=1.6u
set dead_ref_ok_max_v = "$&dead_ref_ok_max"

let time_us = $ramp_us
if $enable_us > time_us
  let time_us = $enable_us
end

let bias_ok_us = $ramp_bias_ok_us
if $enable_bias_ok_us > bias_ok_us
  let bias_ok_us = $enable_bias_ok_us
end

* A run that never settled prints no time_us, so the row fails.
if $ramp_settled * $enable_settled > 0
  echo "time_us = $&time_us"
end

* RELEASE FIGURES
* A case without a release prints none of its figures, so its rows fail.
let early_edges = $ramp_early_edges + $enable_early_edges
echo "early_edges = $&early_edges"
echo "ramp_early_edges = $ramp_early_edges"
echo "enable_early_edges = $enable_early_edges"
echo "ref_ok_at_enable_v = $ref_ok_at_enable_v"
echo "dead_ref_ok_max_v = $dead_ref_ok_max_v"
echo "idet_ua = $idet_ua"
if $ramp_released * $enable_released > 0
  let release_us = $ramp_release_us
  if $enable_release_us > release_us
    let release_us = $enable_release_us
  end
  let release_fraction_min = $ramp_release_fraction
  let release_fraction_max = $enable_release_fraction
  if $enable_release_fraction < release_fraction_min
    let release_fraction_min = $enable_release_fraction
  end
  if $ramp_release_fraction > release_fraction_max
    let release_fraction_max = $ramp_release_fraction
  end
  let release_amp_min_v = $ramp_release_amp_v
  if $enable_release_amp_v < release_amp_min_v
    let release_amp_min_v = $enable_release_amp_v
  end
  let ref_ok_quiet_v = $ramp_ref_ok_quiet_v
  if $enable_ref_ok_quiet_v > ref_ok_quiet_v
    let ref_ok_quiet_v = $enable_ref_ok_quiet_v
  end
  if $dead_ref_ok_max_v > ref_ok_quiet_v
    let ref_ok_quiet_v = $dead_ref_ok_max_v
  end
  echo "release_us = $&release_us"
  echo "release_fraction_min = $&release_fraction_min"
  echo "release_fraction_max = $&release_fraction_max"
  echo "release_amp_min_v = $&release_amp_min_v"
  echo "ref_ok_quiet_v = $&ref_ok_quiet_v"
  echo "ramp_release_us = $ramp_release_us"
  echo "enable_release_us = $enable_release_us"
  echo "ramp_release_fraction = $ramp_release_fraction"
  echo "enable_release_fraction = $enable_release_fraction"
  echo "ramp_release_amp_v = $ramp_release_amp_v"
  echo "enable_release_amp_v = $enable_release_amp_v"
  echo "ramp_release_lead_us = $ramp_release_lead_us"
  echo "enable_release_lead_us = $enable_release_lead_us"
end
echo "ramp_us = $ramp_us"
echo "enable_us = $enable_us"
echo "amp_v = $amp_v"
echo "ramp_amp_v = $ramp_amp_v"
echo "ramp_settled = $ramp_settled"
echo "enable_settled = $enable_settled"
echo "ramp_run_us = $ramp_run_us"
echo "enable_run_us = $enable_run_us"
echo "ibias_ua = $ibias_ua"
echo "ibias_block_ua = $ibias_block_ua"
echo "ipierce_ua = $ipierce_ua"
echo "idd_ua = $idd_ua"
echo "vbn_off_mv = $vbn_off_mv"
echo "vbp_off_mv = $vbp_off_mv"
echo "ref_div_max_mhz = $worst_div_mhz"
echo "bias_ok_us = $&bias_ok_us"
echo "ramp_bias_ok_us = $ramp_bias_ok_us"
echo "enable_bias_ok_us = $enable_bias_ok_us"
echo "bias_ok_at_enable_v = $bias_ok_at_enable_v"
* ngspice substitutes every $ in a shell line, so the run's CPU time is read from /proc in python.
shell python3 -c "import os;s=lambda p:open('/proc/%d/stat'%p).read().split();a=s(os.getppid());b=a if a[1]=='(ngspice)' else s(int(a[3]));print(chr(10)+'cpu_s'+chr(32)+'='+chr(32)+'%.1f'%((int(b[13])+int(b[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
