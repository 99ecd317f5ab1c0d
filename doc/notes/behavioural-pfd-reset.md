# Behavioural pfd: reset pulse short of 150 ps

The first cell check (tt) gave up and dn pulses of 132 ps when ref and fb were aligned, against the 150 ps reset delay of the interface. The pump current in the same run was 234 uA instead of 240 uA.

The reset pulse is the sum of the flop's clock-to-output delay, the AND gate, the OR gate and the flop's reset delay, and the AND gate had been set to 110 ps as if it were the whole reset delay. The pump current was low because the reference diode's linear term (1 uS) took part of the 24 uA from the square-law branch that the mirror copies.

We set the AND gate to 128 ps and cut the linear term to 0.1 uS. The same check then gave 150 ps pulses and 240.0 uA each way.
