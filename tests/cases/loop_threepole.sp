* threepole: a known feedback loop for the loop-gain test: T(s) = 1000 /
* ((1 + s/p1)(1 + s/p2)(1 + s/p3)), p1 1 kHz, p2 1 MHz, p3 5 MHz; node out
* closes the loop through a unity buffer and r3/c3 into gm1.
.subckt threepole out
g1 n1 0 in3 0 31.6228u
r1 n1 0 1meg
c1 n1 0 159.155p
g2 0 out n1 0 31.6228u
r2 out 0 1meg
c2 out 0 0.159155p
e3 b3 0 out 0 1
r3 b3 in3 1meg
c3 in3 0 31.831f
.ends threepole
