* two-pole return ratio for the stb post script
* fb = -A vin / ((1 + s/p1)(1 + s/p2)), with A = 1000, p1 = 1 kHz and p2 = 1 MHz set by RC sections
vinj fbin 0 dc 0 ac 1
e1 n1 0 fbin 0 -1000
r1 n1 n2 1k
c1 n2 0 159.1549n
e2 n3 0 n2 0 1
r2 n3 fb 1k
c2 fb 0 159.1549p
.control
ac dec 100 10 1g
write stb.raw v(fb) v(fbin)
.endc
.end
