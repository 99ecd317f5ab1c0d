.subckt vcdl in mid out vc1 vc2 b0 b1 b2 vddl vss

* FIRST HALF, LOOP ONE
x1 in n1 vc1 b0 b1 b2 vddl vss dcell
x2 n1 n2 vc1 b0 b1 b2 vddl vss dcell
x3 n2 n3 vc1 b0 b1 b2 vddl vss dcell
x4 n3 mid vc1 b0 b1 b2 vddl vss dcell

* SECOND HALF, LOOP TWO
x5 mid n5 vc2 b0 b1 b2 vddl vss dcell
x6 n5 n6 vc2 b0 b1 b2 vddl vss dcell
x7 n6 n7 vc2 b0 b1 b2 vddl vss dcell
x8 n7 out vc2 b0 b1 b2 vddl vss dcell

.ends vcdl
