# clkrx: operating point against input common mode

With DC-coupled inputs the complementary receiver still missed the duty limit at the ends of the common
mode range. On bench/clkrx.sp at tt the current of one amplifier half was 13 uA at 0.6 V and 7 uA at
1.2 V, against 61 uA at 0.9 V. The amplifier delay rose from 120 ps to 400 to 500 ps and ref duty fell to
48.4% at 1.2 V. A cross-coupled pair strong enough to correct it drew 662 uW at 1.2 V.

The amplifier is a series stack, so its current is set by whichever input pair is near cut-off. At
1.2 V the PMOS pair has about 0.6 V of gate drive, and at 0.6 V the NMOS pair has about the same.
Widening the devices raised the current at 0.9 V far more than at the ends.

We now AC couple the inputs (100 fF MIM capacitors) and return both amplifier inputs through 100 kOhm
xhigh_po resistors to vbias. vbias comes from one amplifier half at a third of the width with its gate,
drain and tails tied together, which is the amplifiers' own trip point. The operating point no longer
depends on the common mode. Results of bench/clkrx.sp:

| corner | duty at 0.6 V | duty at 0.9 V | duty at 1.2 V | power |
|---|---|---|---|---|
| tt | 49.99% | 49.99% | 49.99% | 445 uW |
| ss_hot | 50.16% | 50.16% | 50.16% | 442 uW |
| ff_cold | 50.03% | 50.03% | 50.03% | 532 uW |

The power includes the ref load of 15 fF and two dcells. These figures are for the final sizes, after
the amplifiers were widened for mismatch (clkrx-mismatch.md).

## Start-up

The coupling time constant is about 10 ns. A clock that starts from one of its levels leaves the
coupling capacitors off centre by half the swing, and it takes about 30 ns to settle. In the first
AC-coupled run (time constant 20 ns, clock starting low) ref duty was 71% over the first few cycles at
tt. The receiver benches and bench/duty.py therefore start the clock from its midpoint. A loop bench
that starts the clock from a level must allow 30 ns before it judges phase or duty.

The two self-biased amplifiers were later replaced by one complementary pair with triode tails, which
keeps the AC coupling and the replica. clkrx-slow-cold.md gives the reason and the present figures.
