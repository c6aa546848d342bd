Mauve LO buffer edges, crossing and supply current

.csparam vsup={vdd}
.param period=813.0081p ramp=62.5p

* supply and LO sources
Vdd vdd 0 {vdd}
Vlop lo_p_src 0 pulse(0 {vdd} 0 {ramp} {ramp} {period/2-ramp} {period})
Vlon lo_n_src 0 pulse({vdd} 0 0 {ramp} {ramp} {period/2-ramp} {period})
Rlop lo_p_src lo_p 50
Rlon lo_n_src lo_n 50

* buffer under test
Xbuf lo_p lo_n loq_p loq_n vdd 0 mauve_lo_buffer

* quad gate and wire loads
* The quad switches' sources and drains sit at their 1.1 V bias, so only the gate charge is seen.
Vquad quad 0 1.1
XQP1 quad loq_p quad 0 sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3
XQP2 quad loq_p quad 0 sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3
XQN1 quad loq_n quad 0 sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3
XQN2 quad loq_n quad 0 sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3
CWP loq_p 0 20f
CWN loq_n 0 20f

.options reltol=1e-4

.control
set num_threads=1
* simulate twenty LO periods
save loq_p loq_n vdd#branch
tran 1p 16.2602n 0 2p

* set the window to the last four LO periods
echo "LO buffer: measuring periods 17 to 20"
let period = 813.0081e-12
let start = 16*period
let stop = 20*period
let low = 0.1*vsup
let high = 0.9*vsup
let failed = 0
let rise_p = 0
let fall_p = 0
let rise_n = 0
let fall_n = 0
let cross_low = vsup
let cross_high = 0

* keep the worst of three edges of each kind
* Each measure starts from -1 because a failed meas leaves the vector unchanged.
let k = 1
while k <= 3
  let edge = -1
  meas tran edge trig v(loq_p) val=$&low rise=$&k td=$&start targ v(loq_p) val=$&high rise=$&k td=$&start > /dev/null
  if edge > rise_p
    let rise_p = edge
  end
  if edge <= 0
    let failed = failed + 1
  end

  let edge = -1
  meas tran edge trig v(loq_p) val=$&high fall=$&k td=$&start targ v(loq_p) val=$&low fall=$&k td=$&start > /dev/null
  if edge > fall_p
    let fall_p = edge
  end
  if edge <= 0
    let failed = failed + 1
  end

  let edge = -1
  meas tran edge trig v(loq_n) val=$&low rise=$&k td=$&start targ v(loq_n) val=$&high rise=$&k td=$&start > /dev/null
  if edge > rise_n
    let rise_n = edge
  end
  if edge <= 0
    let failed = failed + 1
  end

  let edge = -1
  meas tran edge trig v(loq_n) val=$&high fall=$&k td=$&start targ v(loq_n) val=$&low fall=$&k td=$&start > /dev/null
  if edge > fall_n
    let fall_n = edge
  end
  if edge <= 0
    let failed = failed + 1
  end

  * find both crossings of the two phases
  let cross = -1
  meas tran cross find v(loq_p) when v(loq_p)=v(loq_n) rise=$&k td=$&start > /dev/null
  if cross <= 0
    let failed = failed + 1
  end
  if cross < cross_low
    let cross_low = cross
  end
  if cross > cross_high
    let cross_high = cross
  end

  let cross = -1
  meas tran cross find v(loq_p) when v(loq_p)=v(loq_n) fall=$&k td=$&start > /dev/null
  if cross <= 0
    let failed = failed + 1
  end
  if cross < cross_low
    let cross_low = cross
  end
  if cross > cross_high
    let cross_high = cross
  end

  let k = k + 1
end

* average the supply current over whole periods
let supply = 1
meas tran supply avg vdd#branch from=$&start to=$&stop > /dev/null
if supply >= 0
  let failed = failed + 1
end

* report, or stop without figures if any measure failed
if failed > 0
  echo "ERROR: $&failed LO buffer measures failed"
  quit 1
end

* take the worst edges of the two phases
let rise = rise_p
if rise_n > rise
  let rise = rise_n
end
let fall = fall_p
if fall_n > fall
  let fall = fall_n
end
let worst = rise
if fall > worst
  let worst = fall
end

* print the figures in ps, V and mA
let lo_rise_ps = rise*1e12
let lo_fall_ps = fall*1e12
let lo_edge_max_ps = worst*1e12
let lo_rise_p_ps = rise_p*1e12
let lo_fall_p_ps = fall_p*1e12
let lo_rise_n_ps = rise_n*1e12
let lo_fall_n_ps = fall_n*1e12
let lo_idd_ma = -supply*1e3
echo "lo_rise_p_ps = $&lo_rise_p_ps"
echo "lo_fall_p_ps = $&lo_fall_p_ps"
echo "lo_rise_n_ps = $&lo_rise_n_ps"
echo "lo_fall_n_ps = $&lo_fall_n_ps"
echo "lo_rise_ps = $&lo_rise_ps"
echo "lo_fall_ps = $&lo_fall_ps"
echo "lo_edge_max_ps = $&lo_edge_max_ps"
echo "lo_cross_v = $&cross_low"
echo "lo_cross_high_v = $&cross_high"
echo "lo_idd_ma = $&lo_idd_ma"
.endc
.end
