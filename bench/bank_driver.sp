* bank_driver: fast switching, then slewed moves up and down with the other lines as in bands 1 and 14
vdd vdd 0 {vdd}

* pump bias line from its own block
xbias vdd 0 vbn vbp vcn vcp vmid cp_bias

* logic outputs through 1 kohm with 100 ps edges
* Band 1 first: line 2 switches fast up and down, then slow is set and line 2 moves up
* and back down. Then band 14 is set fast, and line 14 moves down and back up.
vslow slows 0 pwl(0 0 5u 0 5.0001u {vdd} 48m {vdd} 48000.0001u 0 48.02m 0 48020.0001u {vdd})
vt1 t1s 0 {vdd}
vt2 t2s 0 pwl(0 0 2u 0 2.0001u {vdd} 3u {vdd} 3.0001u 0 10u 0 10.0001u {vdd} 25m {vdd} 25000.0001u 0 48.01m 0 48010.0001u {vdd})
vt3 t3s 0 pwl(0 0 48.01m 0 48010.0001u {vdd})
vt4 t4s 0 pwl(0 0 48.01m 0 48010.0001u {vdd})
vt5 t5s 0 pwl(0 0 48.01m 0 48010.0001u {vdd})
vt6 t6s 0 pwl(0 0 48.01m 0 48010.0001u {vdd})
vt7 t7s 0 pwl(0 0 48.01m 0 48010.0001u {vdd})
vt8 t8s 0 pwl(0 0 48.01m 0 48010.0001u {vdd})
vt9 t9s 0 pwl(0 0 48.01m 0 48010.0001u {vdd})
vt10 t10s 0 pwl(0 0 48.01m 0 48010.0001u {vdd})
vt11 t11s 0 pwl(0 0 48.01m 0 48010.0001u {vdd})
vt12 t12s 0 pwl(0 0 48.01m 0 48010.0001u {vdd})
vt13 t13s 0 pwl(0 0 48.01m 0 48010.0001u {vdd})
vt14 t14s 0 pwl(0 0 48.01m 0 48010.0001u {vdd} 48.03m {vdd} 48030.0001u 0 73m 0 73000.0001u {vdd})
vt15 t15s 0 0
rslow slows slow 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k
rt6 t6s t6 1k
rt7 t7s t7 1k
rt8 t8s t8 1k
rt9 t9s t9 1k
rt10 t10s t10 1k
rt11 t11s t11 1k
rt12 t12s t12 1k
rt13 t13s t13 1k
rt14 t14s t14 1k
rt15 t15s t15 1k

xbank vdd 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 slow vbn
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 bank_driver

* next stage: the ring's switches and the line wiring of pll_core
* The ring is left unpowered so that its gate load is there without its 800 MHz.
cw_g1 g1 0 15f
cw_g2 g2 0 15f
cw_g3 g3 0 15f
cw_g4 g4 0 15f
cw_g5 g5 0 15f
cw_g6 g6 0 15f
cw_g7 g7 0 15f
cw_g8 g8 0 15f
cw_g9 g9 0 15f
cw_g10 g10 0 15f
cw_g11 g11 0 15f
cw_g12 g12 0 15f
cw_g13 g13 0 15f
cw_g14 g14 0 15f
cw_g15 g15 0 15f
xring 0 0 0 0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 ck ckb ringosc

.control
set num_threads=1
* 1 Tohm from every node keeps the matrix well conditioned. With 100 Tohm a latch
* far from any event now and then flipped for one step. It leaks 2 pA from the
* nanoampere nodes.
option rshunt=1e12
* Trap rings on latch nodes at 5 us steps, and a little damping stops it.
option method=trap xmu=0.45
* The hand-over is a latch flip within a slow ramp, so the step is held to 5 us.
tran 1u 96m 0 5u
let v = v(vdd)[0]
let lo = 0.05*v
let hi = 0.95*v
let half = 0.5*v
let ten = 0.1*v
let ninety = 0.9*v

* A measure that finds nothing keeps its old value, so each one starts at -1 and is
* checked. A move that never crosses a level or is never handed back reads as 999.
let big = 999

* fast switching with slow low, t edge to 90% of the line, both ways
let f_t1 = -1
let f_g1 = -1
let f_t2 = -1
let f_g2 = -1
meas tran f_t1 when v(t2)=$&half rise=1 from=1u to=4u
meas tran f_g1 when v(g2)=$&ninety rise=1 from=1u to=4u
meas tran f_t2 when v(t2)=$&half fall=1 from=1u to=4u
meas tran f_g2 when v(g2)=$&ten fall=1 from=1u to=4u
let fast_switch_ns = big
if f_t1 > 0 & f_g1 > f_t1 & f_t2 > 0 & f_g2 > f_t2
  let fast_switch_ns = max(f_g1 - f_t1, f_g2 - f_t2)*1e9
end
let moves_done = 0

* line 2 up in band 1, from 10u
let m_a = -1
let m_b = -1
let m_h = -1
meas tran m_a when v(g2)=$&lo rise=1 from=9.9u to=24.9m
meas tran m_b when v(g2)=$&hi rise=1 from=9.9u to=24.9m
meas tran m_h when v(xbank.w)=$&half rise=1 from=20u to=24.9m
meas tran m_s0 find v(g2) at=9.9u
meas tran m_s1 max v(g2) from=12u to=30u
meas tran m_s2 min v(g2) from=12u to=30u
let start_up_band1_mv = max(abs(m_s1 - m_s0), abs(m_s2 - m_s0))*1e3
let ramp_up_band1_ms = big
let jump_up_band1_mv = big
if m_a > 0 & m_b > m_a & m_h > m_b
  let ramp_up_band1_ms = (m_b - m_a)*1e3
  let m_h0 = m_h - 2u
  let m_h1 = m_h + 20u
  meas tran m_j0 find v(g2) at=$&m_h0
  meas tran m_j1 find v(g2) at=$&m_h1
  let jump_up_band1_mv = abs(m_j1 - m_j0)*1e3
  let moves_done = moves_done + 1
end

* line 2 down to band 1, from 25m
let m_a = -1
let m_b = -1
let m_h = -1
meas tran m_a when v(g2)=$&hi fall=1 from=24.99m to=47.9m
meas tran m_b when v(g2)=$&lo fall=1 from=24.99m to=47.9m
meas tran m_h when v(xbank.w)=$&half rise=1 from=25010u to=47.9m
meas tran m_s0 find v(g2) at=24.99m
meas tran m_s1 max v(g2) from=25002u to=25020u
meas tran m_s2 min v(g2) from=25002u to=25020u
let start_dn_band1_mv = max(abs(m_s1 - m_s0), abs(m_s2 - m_s0))*1e3
let ramp_dn_band1_ms = big
let jump_dn_band1_mv = big
if m_a > 0 & m_b > m_a & m_h > m_b
  let ramp_dn_band1_ms = (m_b - m_a)*1e3
  let m_h0 = m_h - 2u
  let m_h1 = m_h + 20u
  meas tran m_j0 find v(g2) at=$&m_h0
  meas tran m_j1 find v(g2) at=$&m_h1
  let jump_dn_band1_mv = abs(m_j1 - m_j0)*1e3
  let moves_done = moves_done + 1
end

* line 14 down in band 14, from 48.03m
let m_a = -1
let m_b = -1
let m_h = -1
meas tran m_a when v(g14)=$&hi fall=1 from=48.02m to=72.9m
meas tran m_b when v(g14)=$&lo fall=1 from=48.02m to=72.9m
meas tran m_h when v(xbank.w)=$&half rise=1 from=48040u to=72.9m
meas tran m_s0 find v(g14) at=48.02m
meas tran m_s1 max v(g14) from=48032u to=48050u
meas tran m_s2 min v(g14) from=48032u to=48050u
let start_dn_band14_mv = max(abs(m_s1 - m_s0), abs(m_s2 - m_s0))*1e3
let ramp_dn_band14_ms = big
let jump_dn_band14_mv = big
if m_a > 0 & m_b > m_a & m_h > m_b
  let ramp_dn_band14_ms = (m_b - m_a)*1e3
  let m_h0 = m_h - 2u
  let m_h1 = m_h + 20u
  meas tran m_j0 find v(g14) at=$&m_h0
  meas tran m_j1 find v(g14) at=$&m_h1
  let jump_dn_band14_mv = abs(m_j1 - m_j0)*1e3
  let moves_done = moves_done + 1
end

* line 14 up to band 14, from 73m
let m_a = -1
let m_b = -1
let m_h = -1
meas tran m_a when v(g14)=$&lo rise=1 from=72.99m to=95.9m
meas tran m_b when v(g14)=$&hi rise=1 from=72.99m to=95.9m
meas tran m_h when v(xbank.w)=$&half rise=1 from=73010u to=95.9m
meas tran m_s0 find v(g14) at=72.99m
meas tran m_s1 max v(g14) from=73002u to=73020u
meas tran m_s2 min v(g14) from=73002u to=73020u
let start_up_band14_mv = max(abs(m_s1 - m_s0), abs(m_s2 - m_s0))*1e3
let ramp_up_band14_ms = big
let jump_up_band14_mv = big
if m_a > 0 & m_b > m_a & m_h > m_b
  let ramp_up_band14_ms = (m_b - m_a)*1e3
  let m_h0 = m_h - 2u
  let m_h1 = m_h + 20u
  meas tran m_j0 find v(g14) at=$&m_h0
  meas tran m_j1 find v(g14) at=$&m_h1
  let jump_up_band14_mv = abs(m_j1 - m_j0)*1e3
  let moves_done = moves_done + 1
end

* every other line stays on its rail throughout the slow section
meas tran i1 min v(g1) from=6u to=47.9m
meas tran i3 max v(g3) from=6u to=47.9m
meas tran i13 min v(g13) from=48.1m to=96m
meas tran i15 max v(g15) from=48.1m to=96m
let idle_dev_mv = max(max(v - i1, i3), max(v - i13, i15))*1e3

* worst of the four moves
let ramp_min_ms = min(min(ramp_up_band1_ms, ramp_dn_band1_ms), min(ramp_dn_band14_ms, ramp_up_band14_ms))
let ramp_max_ms = max(max(ramp_up_band1_ms, ramp_dn_band1_ms), max(ramp_dn_band14_ms, ramp_up_band14_ms))
let jump_max_mv = max(max(jump_up_band1_mv, jump_dn_band1_mv), max(jump_dn_band14_mv, jump_up_band14_mv))
let start_max_mv = max(max(start_up_band1_mv, start_dn_band1_mv), max(start_dn_band14_mv, start_up_band14_mv))
* an unfinished move also takes the shortest ramp off the scale
if moves_done < 4
  let ramp_min_ms = 0
end

echo "ramp_up_band1_ms = $&ramp_up_band1_ms"
echo "ramp_dn_band1_ms = $&ramp_dn_band1_ms"
echo "ramp_dn_band14_ms = $&ramp_dn_band14_ms"
echo "ramp_up_band14_ms = $&ramp_up_band14_ms"
echo "jump_up_band1_mv = $&jump_up_band1_mv"
echo "jump_dn_band1_mv = $&jump_dn_band1_mv"
echo "jump_dn_band14_mv = $&jump_dn_band14_mv"
echo "jump_up_band14_mv = $&jump_up_band14_mv"
echo "start_up_band1_mv = $&start_up_band1_mv"
echo "start_dn_band1_mv = $&start_dn_band1_mv"
echo "start_dn_band14_mv = $&start_dn_band14_mv"
echo "start_up_band14_mv = $&start_up_band14_mv"
echo "moves_done = $&moves_done"
echo "ramp_min_ms = $&ramp_min_ms"
echo "ramp_max_ms = $&ramp_max_ms"
echo "jump_max_mv = $&jump_max_mv"
echo "start_max_mv = $&start_max_mv"
echo "fast_switch_ns = $&fast_switch_ns"
echo "idle_dev_mv = $&idle_dev_mv"
.endc
.end
