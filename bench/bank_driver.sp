* bank_driver: fast switching, then six slewed moves, two of them in the same direction as the one before
vdd vdd 0 {vdd}

* pump bias line from its own block
xbias vdd 0 vbn vbp vcn vcp vmid cp_bias

* logic outputs through 1 kohm with 100 ps edges, in the controller's order
* Band 1: line 2 switches fast up and down. Then, slewed, line 2 up and line 3 up (two moves
* up, the ramp preset back to vss between them), line 3 down and line 2 down (two moves down).
* Band 14 is then set fast, and line 14 moves down and back up. Each move sets s at least
* 0.9 ms after any change of dir, moves t 22 ms after s rises and clears s 1 us later.
vdir dirs 0 pwl(0 {vdd} 45.1m {vdd} 45100.0001u 0 114.1m 0 114100.0001u {vdd})
vs2 s2s 0 pwl(0 0 0.1m 0 100.0001u {vdd} 22.101m {vdd} 22101.0001u 0 69m 0 69000.0001u {vdd} 91.001m {vdd} 91001.0001u 0)
vs3 s3s 0 pwl(0 0 23m 0 23000.0001u {vdd} 45.001m {vdd} 45001.0001u 0 46m 0 46000.0001u {vdd} 68.001m {vdd} 68001.0001u 0)
vs14 s14s 0 pwl(0 0 92m 0 92000.0001u {vdd} 114.001m {vdd} 114001.0001u 0 115m 0 115000.0001u {vdd} 137.001m {vdd} 137001.0001u 0)
vt1 t1s 0 {vdd}
vt2 t2s 0 pwl(0 0 0.002m 0 2.0001u {vdd} 0.003m {vdd} 3.0001u 0 22.1m 0 22100.0001u {vdd} 91m {vdd} 91000.0001u 0 91.5m 0 91500.0001u {vdd})
vt3 t3s 0 pwl(0 0 45m 0 45000.0001u {vdd} 68m {vdd} 68000.0001u 0 91.5m 0 91500.0001u {vdd})
vt4 t4s 0 pwl(0 0 91.5m 0 91500.0001u {vdd})
vt5 t5s 0 pwl(0 0 91.5m 0 91500.0001u {vdd})
vt6 t6s 0 pwl(0 0 91.5m 0 91500.0001u {vdd})
vt7 t7s 0 pwl(0 0 91.5m 0 91500.0001u {vdd})
vt8 t8s 0 pwl(0 0 91.5m 0 91500.0001u {vdd})
vt9 t9s 0 pwl(0 0 91.5m 0 91500.0001u {vdd})
vt10 t10s 0 pwl(0 0 91.5m 0 91500.0001u {vdd})
vt11 t11s 0 pwl(0 0 91.5m 0 91500.0001u {vdd})
vt12 t12s 0 pwl(0 0 91.5m 0 91500.0001u {vdd})
vt13 t13s 0 pwl(0 0 91.5m 0 91500.0001u {vdd})
vt14 t14s 0 pwl(0 0 91.5m 0 91500.0001u {vdd} 114m {vdd} 114000.0001u 0 137m 0 137000.0001u {vdd})
rdir dirs dir 1k
rs2 s2s s2 1k
rs3 s3s s3 1k
rs14 s14s s14 1k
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
rt15 t15 0 1k
rs1 s1 0 1k
rs4 s4 0 1k
rs5 s5 0 1k
rs6 s6 0 1k
rs7 s7 0 1k
rs8 s8 0 1k
rs9 s9 0 1k
rs10 s10 0 1k
rs11 s11 0 1k
rs12 s12 0 1k
rs13 s13 0 1k
rs15 s15 0 1k

xbank vdd 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 dir vbn
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 at_rail bank_driver

* next stages: the ring's switches, the line wiring of pll_core, and a logic input on at_rail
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
cw_rail at_rail 0 5f
xring 0 0 0 0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 ck ckb ringosc

.control
set num_threads=1
* 1 Tohm from every node keeps the matrix well conditioned; it leaks 2 pA from the
* nanoampere nodes.
option rshunt=1e12
option method=trap xmu=0.45
tran 1u 138m 0 50u
let v = v(vdd)[0]
let lo = 0.05*v
let hi = 0.95*v
let half = 0.5*v
let ten = 0.1*v
let ninety = 0.9*v

* A measure that finds nothing keeps its old value, so each one starts at -1 and is
* checked. A move that never crosses a level or whose end flag is not seen reads as 999.
let big = 999

* The controller hands the line back 2 ms after it sees at_rail high again, so the
* hand-back jump is also read as the line's distance from its rail at that time.
let handback = 2m

* fast switching with s low, t edge to 90% of the line, both ways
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

* move 1: line 2 up from band 1, s from 0.1 ms, hand-back at 22.1 ms
let m_a = -1
let m_b = -1
let m_f0 = -1
let m_f1 = -1
meas tran m_a when v(g2)=$&lo rise=1 from=0.1m to=22.1m
meas tran m_b when v(g2)=$&hi rise=1 from=0.1m to=22.1m
meas tran m_f0 when v(at_rail)=$&half fall=1 from=0.1m to=22.1m
meas tran m_f1 when v(at_rail)=$&half rise=1 from=0.1m to=22.1m
meas tran m_s0 find v(g2) at=99u
meas tran m_s1 max v(g2) from=102u to=120u
meas tran m_s2 min v(g2) from=102u to=120u
let start_1_mv = max(abs(m_s1 - m_s0), abs(m_s2 - m_s0))*1e3
let ramp_1_ms = big
let jump_1_mv = big
if m_a > 0 & m_b > m_a & m_f0 > 0 & m_f1 > m_f0 & m_f1 + handback < 22.1m
  let ramp_1_ms = (m_b - m_a)*1e3
  let m_c = m_f1 + handback
  meas tran m_j find v(g2) at=$&m_c
  meas tran m_j0 find v(g2) at=22098u
  meas tran m_j1 find v(g2) at=22121u
  let jump_1_mv = max(abs(v - m_j), abs(m_j1 - m_j0))*1e3
  let moves_done = moves_done + 1
end

* move 2: line 3 up from band 2, the same direction, s from 23 ms, hand-back at 45 ms
let m_a = -1
let m_b = -1
let m_f0 = -1
let m_f1 = -1
meas tran m_a when v(g3)=$&lo rise=1 from=23m to=45m
meas tran m_b when v(g3)=$&hi rise=1 from=23m to=45m
meas tran m_f0 when v(at_rail)=$&half fall=1 from=23m to=45m
meas tran m_f1 when v(at_rail)=$&half rise=1 from=23m to=45m
meas tran m_s0 find v(g3) at=22999u
meas tran m_s1 max v(g3) from=23002u to=23020u
meas tran m_s2 min v(g3) from=23002u to=23020u
let start_2_mv = max(abs(m_s1 - m_s0), abs(m_s2 - m_s0))*1e3
let ramp_2_ms = big
let jump_2_mv = big
if m_a > 0 & m_b > m_a & m_f0 > 0 & m_f1 > m_f0 & m_f1 + handback < 45m
  let ramp_2_ms = (m_b - m_a)*1e3
  let m_c = m_f1 + handback
  meas tran m_j find v(g3) at=$&m_c
  meas tran m_j0 find v(g3) at=44998u
  meas tran m_j1 find v(g3) at=45021u
  let jump_2_mv = max(abs(v - m_j), abs(m_j1 - m_j0))*1e3
  let moves_done = moves_done + 1
end

* move 3: line 3 down from band 3, dir low from 45.1m, s from 46 ms, hand-back at 68 ms
let m_a = -1
let m_b = -1
let m_f0 = -1
let m_f1 = -1
meas tran m_a when v(g3)=$&hi fall=1 from=46m to=68m
meas tran m_b when v(g3)=$&lo fall=1 from=46m to=68m
meas tran m_f0 when v(at_rail)=$&half fall=1 from=46m to=68m
meas tran m_f1 when v(at_rail)=$&half rise=1 from=46m to=68m
meas tran m_s0 find v(g3) at=45999u
meas tran m_s1 max v(g3) from=46002u to=46020u
meas tran m_s2 min v(g3) from=46002u to=46020u
let start_3_mv = max(abs(m_s1 - m_s0), abs(m_s2 - m_s0))*1e3
let ramp_3_ms = big
let jump_3_mv = big
if m_a > 0 & m_b > m_a & m_f0 > 0 & m_f1 > m_f0 & m_f1 + handback < 68m
  let ramp_3_ms = (m_b - m_a)*1e3
  let m_c = m_f1 + handback
  meas tran m_j find v(g3) at=$&m_c
  meas tran m_j0 find v(g3) at=67998u
  meas tran m_j1 find v(g3) at=68021u
  let jump_3_mv = max(abs(m_j), abs(m_j1 - m_j0))*1e3
  let moves_done = moves_done + 1
end

* move 4: line 2 down from band 2, the same direction, s from 69 ms, hand-back at 91 ms
let m_a = -1
let m_b = -1
let m_f0 = -1
let m_f1 = -1
meas tran m_a when v(g2)=$&hi fall=1 from=69m to=91m
meas tran m_b when v(g2)=$&lo fall=1 from=69m to=91m
meas tran m_f0 when v(at_rail)=$&half fall=1 from=69m to=91m
meas tran m_f1 when v(at_rail)=$&half rise=1 from=69m to=91m
meas tran m_s0 find v(g2) at=68999u
meas tran m_s1 max v(g2) from=69002u to=69020u
meas tran m_s2 min v(g2) from=69002u to=69020u
let start_4_mv = max(abs(m_s1 - m_s0), abs(m_s2 - m_s0))*1e3
let ramp_4_ms = big
let jump_4_mv = big
if m_a > 0 & m_b > m_a & m_f0 > 0 & m_f1 > m_f0 & m_f1 + handback < 91m
  let ramp_4_ms = (m_b - m_a)*1e3
  let m_c = m_f1 + handback
  meas tran m_j find v(g2) at=$&m_c
  meas tran m_j0 find v(g2) at=90998u
  meas tran m_j1 find v(g2) at=91021u
  let jump_4_mv = max(abs(m_j), abs(m_j1 - m_j0))*1e3
  let moves_done = moves_done + 1
end

* move 5: line 14 down from band 14, s from 92 ms, hand-back at 114 ms
let m_a = -1
let m_b = -1
let m_f0 = -1
let m_f1 = -1
meas tran m_a when v(g14)=$&hi fall=1 from=92m to=114m
meas tran m_b when v(g14)=$&lo fall=1 from=92m to=114m
meas tran m_f0 when v(at_rail)=$&half fall=1 from=92m to=114m
meas tran m_f1 when v(at_rail)=$&half rise=1 from=92m to=114m
meas tran m_s0 find v(g14) at=91999u
meas tran m_s1 max v(g14) from=92002u to=92020u
meas tran m_s2 min v(g14) from=92002u to=92020u
let start_5_mv = max(abs(m_s1 - m_s0), abs(m_s2 - m_s0))*1e3
let ramp_5_ms = big
let jump_5_mv = big
if m_a > 0 & m_b > m_a & m_f0 > 0 & m_f1 > m_f0 & m_f1 + handback < 114m
  let ramp_5_ms = (m_b - m_a)*1e3
  let m_c = m_f1 + handback
  meas tran m_j find v(g14) at=$&m_c
  meas tran m_j0 find v(g14) at=113998u
  meas tran m_j1 find v(g14) at=114021u
  let jump_5_mv = max(abs(m_j), abs(m_j1 - m_j0))*1e3
  let moves_done = moves_done + 1
end

* move 6: line 14 up from band 13, dir high from 114.1m, s from 115 ms, hand-back at 137 ms
let m_a = -1
let m_b = -1
let m_f0 = -1
let m_f1 = -1
meas tran m_a when v(g14)=$&lo rise=1 from=115m to=137m
meas tran m_b when v(g14)=$&hi rise=1 from=115m to=137m
meas tran m_f0 when v(at_rail)=$&half fall=1 from=115m to=137m
meas tran m_f1 when v(at_rail)=$&half rise=1 from=115m to=137m
meas tran m_s0 find v(g14) at=114999u
meas tran m_s1 max v(g14) from=115002u to=115020u
meas tran m_s2 min v(g14) from=115002u to=115020u
let start_6_mv = max(abs(m_s1 - m_s0), abs(m_s2 - m_s0))*1e3
let ramp_6_ms = big
let jump_6_mv = big
if m_a > 0 & m_b > m_a & m_f0 > 0 & m_f1 > m_f0 & m_f1 + handback < 137m
  let ramp_6_ms = (m_b - m_a)*1e3
  let m_c = m_f1 + handback
  meas tran m_j find v(g14) at=$&m_c
  meas tran m_j0 find v(g14) at=136998u
  meas tran m_j1 find v(g14) at=137021u
  let jump_6_mv = max(abs(v - m_j), abs(m_j1 - m_j0))*1e3
  let moves_done = moves_done + 1
end

* every other line stays on its rail throughout the slewed moves
meas tran i1 min v(g1) from=6u to=91.4m
meas tran i4 max v(g4) from=6u to=91.4m
meas tran i13 min v(g13) from=91.6m to=138m
meas tran i15 max v(g15) from=6u to=138m
let idle_dev_mv = max(max(v - i1, i4), max(v - i13, i15))*1e3

* worst of the six moves
let ramp_min_ms = min(min(min(ramp_1_ms, ramp_2_ms), min(ramp_3_ms, ramp_4_ms)), min(ramp_5_ms, ramp_6_ms))
let ramp_max_ms = max(max(max(ramp_1_ms, ramp_2_ms), max(ramp_3_ms, ramp_4_ms)), max(ramp_5_ms, ramp_6_ms))
let jump_max_mv = max(max(max(jump_1_mv, jump_2_mv), max(jump_3_mv, jump_4_mv)), max(jump_5_mv, jump_6_mv))
let start_max_mv = max(max(max(start_1_mv, start_2_mv), max(start_3_mv, start_4_mv)), max(start_5_mv, start_6_mv))
* an unfinished move also takes the shortest ramp off the scale
if moves_done < 6
  let ramp_min_ms = 0
end

echo "ramp_1_ms = $&ramp_1_ms"
echo "ramp_2_ms = $&ramp_2_ms"
echo "ramp_3_ms = $&ramp_3_ms"
echo "ramp_4_ms = $&ramp_4_ms"
echo "ramp_5_ms = $&ramp_5_ms"
echo "ramp_6_ms = $&ramp_6_ms"
echo "jump_1_mv = $&jump_1_mv"
echo "jump_2_mv = $&jump_2_mv"
echo "jump_3_mv = $&jump_3_mv"
echo "jump_4_mv = $&jump_4_mv"
echo "jump_5_mv = $&jump_5_mv"
echo "jump_6_mv = $&jump_6_mv"
echo "start_1_mv = $&start_1_mv"
echo "start_2_mv = $&start_2_mv"
echo "start_3_mv = $&start_3_mv"
echo "start_4_mv = $&start_4_mv"
echo "start_5_mv = $&start_5_mv"
echo "start_6_mv = $&start_6_mv"
echo "moves_done = $&moves_done"
echo "ramp_min_ms = $&ramp_min_ms"
echo "ramp_max_ms = $&ramp_max_ms"
echo "jump_max_mv = $&jump_max_mv"
echo "start_max_mv = $&start_max_mv"
echo "fast_switch_ns = $&fast_switch_ns"
echo "idle_dev_mv = $&idle_dev_mv"
.endc
.end
