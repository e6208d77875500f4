* behavioural bank_driver: every line follows its t input at once, and at_rail stays high
* A loop run lasts microseconds, so the 10 ms ramp of tracking never shows in it.
.subckt bank_driver vdd vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 dir vbn
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 at_rail
eg1 g1 vss t1 vss 1
eg2 g2 vss t2 vss 1
eg3 g3 vss t3 vss 1
eg4 g4 vss t4 vss 1
eg5 g5 vss t5 vss 1
eg6 g6 vss t6 vss 1
eg7 g7 vss t7 vss 1
eg8 g8 vss t8 vss 1
eg9 g9 vss t9 vss 1
eg10 g10 vss t10 vss 1
eg11 g11 vss t11 vss 1
eg12 g12 vss t12 vss 1
eg13 g13 vss t13 vss 1
eg14 g14 vss t14 vss 1
eg15 g15 vss t15 vss 1
erail at_rail vss vdd vss 1
.ends bank_driver
