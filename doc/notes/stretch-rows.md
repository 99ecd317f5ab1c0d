# Stretch rows

The specification sets two stretch targets beside its rows: supply-induced jitter of at most 6 ps peak-to-peak for 20 mV peak-to-peak at 2 MHz on vddl, and random jitter of at most 2 ps rms. They gate nothing, and signoff prints them.

## Random jitter

Met at every corner. The estimate (model bench, .noise of the delay cell inside the extracted line and of the pump, shaped by the loop's transfers) was 0.55, 0.63 and 0.60 ps rms at tt, ss_hot and ff_cold in the sign-off run of commit 1f41ed6, with more than a factor of three to the stretch target. It is an estimate, and the note on the noise estimate lists what it leaves out.

## Supply-induced jitter

Missed at tt after the margin work (model bench, `signoff sim signoff/sirdll.toml model --corner X` on
commit 11feb6e: 7.31 ps at tt, 4.60 ps at ss_hot and 5.65 ps at ff_cold against 6 ps). Before it, the
sign-off run of commit 1f41ed6 gave 3.45, 6.26 and 4.38 ps. Two changes moved the figure, each
measured apart by the runs in the notes named:

- The model's dummy follower, which replaced the fitted lag (the note on supply ripple below fn). On
  the cells of commit f6b1de5 it took tt from 3.45 to 5.34 ps, and the transistor loop at 2 MHz gave
  6.18 ps there, so the old figure was low and the new one is 14% under the transistors.
- The lvt line (the note on the delay cell with lvt NMOS). With the old model it took tt from 3.45 to
  5.42 ps. Its lock point at tt sits at vc1 1.12 V in band 2, where the half gains are 14% lower than
  before, and the delay's supply sensitivity there is higher.

The 10 ps row holds at every corner with 2.7 ps to spare at tt.

Cause. vddl moves the delay of both halves alike. Loop two corrects the second half's share and passes the rest to loop one, so that share falls at 40 dB per decade below fn. The first half's share is corrected by loop one alone and falls at only 20 dB per decade below WN1. This is the three-terminal behaviour of "A Comprehensive Phase-Transfer Model for Delay-Locked Loops" (Model Topology). At 2 MHz the first half sets almost the whole figure: at ss_hot the model gives 6.39 ps with ripple on the first half alone and 0.53 ps on the second half alone. ss_hot is the worst corner because the line's delay is most sensitive to its supply there (slow devices at 1.71 V, working closer to their threshold), while WN1 is about the same as at tt (4.26e7 against 4.06e7 rad/s).

What would meet it:

- A larger WN1 in lock. The first half's share scales as 1/WN1 at 2 MHz. The wide setting, forced by the control register, doubles the pump reference and gives 4.14 ps at ss_hot (1.82 ps at tt, 2.16 ps at ff_cold) with Q 0.71 to 0.73 and fn 16.1 to 18.4 MHz, inside both loop rows at the three corners. It leaves less margin to the 20 MHz edge of the natural-frequency row at ff_cold and passes more of the pumps' noise, which is why the lock setting stays the default. On the figures of commit 11feb6e a lock setting of about 1.25 times the present pump current would bring tt to about 6 ps, with fn near 10.8 MHz and Q unchanged, because the first half's share scales as 1/WN1. It was not built, because the pump's charge after a move and the model's small-signal WN2 are still open, and a new pump current would move both before either is understood.
- A line supply with less ripple on it, for example a replica-biased regulator for vddl. That also lowers the random jitter and is outside this design.

doc/plots/ripple.png shows the model's jitter against ripple frequency for both settings and the first-order loop at the three corners, and the split by half at tt.
