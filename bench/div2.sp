Divide-by-2 ratio over input frequency
.param fin=1g
.param tedge={0.15/fin}

vdd vdd 0 {vdd}

* ring node and its tap inverter
vring ring 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {0.5/fin - tedge} {1/fin})
xtn ck ring 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp ck ring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut vdd 0 ck q div2

* div58 on q, dividing by 8
xdiv vdd 0 q vdd vdd fb div58

* fb loads, PFD and logic, about 40 fF
xlfn 0 fb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlfp vdd fb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1

* ratio from the period of q over six cycles, after two to settle
foreach freq_ghz 0.15 1.0 2.2
  let fin = $freq_ghz*1e9
  alterparam fin = $&fin
  reset
  let tstop = 0.2n + 18/fin
  let tstep = 0.02/fin
  tran $&tstep $&tstop
  let half = v(vdd)[0]/2
  meas tran q_first when v(q)=$&half rise=2
  meas tran q_last when v(q)=$&half rise=8
  let ratio = (q_last - q_first)/6*fin
  let mhz = fin/1e6
  set tag = "$&mhz"
  echo "ratio_{$tag}mhz = $&ratio"
  destroy all
end

* higher steps count edges instead, so a failing divider gives a count and not a failed measure
set fmax = 2.2
set chain = 1
foreach freq_ghz 2.6 3.0 3.5 4.0 4.5 5.0
  let fin = $freq_ghz*1e9
  alterparam fin = $&fin
  reset
  let tstop = 0.2n + 26/fin
  let tstep = 0.02/fin
  tran $&tstep $&tstop
  let half = v(vdd)[0]/2
  let late = time gt (0.2n + 6/fin)
  let ck_up = (v(ck) gt half)*late
  let q_up = (v(q) gt half)*late
  let n = length(ck_up)
  let ck_rise = ck_up[1,n-1] gt ck_up[0,n-2]
  let q_rise = q_up[1,n-1] gt q_up[0,n-2]
  let ck_count = mean(ck_rise)*length(ck_rise)
  let q_count = mean(q_rise)*length(q_rise)
  if (ck_count lt 19) or (abs(ck_count - 2*q_count) gt 1.5)
    set chain = 0
  end
  if $chain eq 1
    set fmax = $freq_ghz
  end
  destroy all
end
echo "fmax_ghz = $fmax"
.endc
.end
