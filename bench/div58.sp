Divide by 5 to 8 at 1.1 GHz, ratio for each select and start from unused states
.param fin=2.2g
.param sel0=0 sel1=0
.param z1=0 z2=0 z3=0 preset=0

vdd vdd 0 {vdd}

* ring node, tap inverter and div2 in front
vring ring 0 pulse(0 {vdd} 0.2n {0.15/fin} {0.15/fin} {0.35/fin} {1/fin})
xtn ck ring 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp ck ring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiv2 vdd 0 ck q div2

* select lines from register outputs
vs0 s0_src 0 {vdd*(1 - sel0)}
vs1 s1_src 0 {vdd*(1 - sel1)}
xs0n s0 s0_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0p s0 s0_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n s1 s1_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1p s1 s1_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdut vdd 0 q s0 s1 fb div58

* PFD, lock window and about 30 fF of logic on fb
xpfd vdd 0 0 fb vdd up upb dn dnb pfd
xwin vdd 0 0 fb up dn early late lockwin
xlfn 0 fb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlfp vdd fb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ic v(xdut.st1)={preset*z1*vdd} v(xdut.st2)={preset*z2*vdd} v(xdut.st3)={preset*z3*vdd}

.control
set num_threads=1
set bad_starts = 0

* ratio over three output periods for each select
foreach select 0 1 2 3
  let value = $select
  let b0 = value - 2*floor(value/2)
  let b1 = floor(value/2)
  alterparam sel0 = $&b0
  alterparam sel1 = $&b1
  reset
  let n = 5 + value
  let tstop = 0.5n + (n*5 + 2)/1.1e9
  tran 20p $&tstop
  let half = v(vdd)[0]/2
  meas tran q_a when v(q)=$&half rise=5
  meas tran q_b when v(q)=$&half rise=15
  meas tran out_a when v(fb)=$&half rise=2
  meas tran out_b when v(fb)=$&half rise=5
  let ratio = (out_b - out_a)/3/((q_b - q_a)/10)
  echo "ratio_s$select = $&ratio"
  destroy all
end

* start from the states outside the divide-by-5 cycle
alterparam sel0 = 0
alterparam sel1 = 0
alterparam preset = 1
foreach start 1 3 5
  let state = $start
  let b0 = state - 2*floor(state/2)
  let b1 = floor(state/2) - 2*floor(state/4)
  let b2 = floor(state/4)
  alterparam z1 = $&b0
  alterparam z2 = $&b1
  alterparam z3 = $&b2
  reset
  tran 20p 14n
  let half = v(vdd)[0]/2
  meas tran q_a when v(q)=$&half rise=5
  meas tran q_b when v(q)=$&half rise=12
  meas tran out_a when v(fb)=$&half rise=1
  meas tran out_b when v(fb)=$&half rise=3
  let ratio = (out_b - out_a)/2/((q_b - q_a)/7)
  if abs(ratio - 5) gt 0.01
    let bad = $bad_starts + 1
    set bad_starts = "$&bad"
  end
  destroy all
end
echo "bad_starts = $bad_starts"
.endc
.end
