# outbuf: duty shift set by the input stage threshold

The first buffer had a 0.42/1.05 um input stage, chosen for equal rise and fall delay in the sizing
table. On bench/outbuf.sp it shifted the duty by -1.6% at ss_hot and +0.7% at ff_cold.

The line end has slow edges, so the input stage threshold sets most of the shift, while the output
stage adds little. An inverter threshold moves by about 115 mV between ss_hot and ff_cold whatever its
size. A copy of the dcell inverter (L 0.3 um, threshold about 150 mV below vdd/2) was also tried and
shifted the duty by +9.5% at ss_hot.

A 0.42/0.84 um stage kept the shift between +0.55% (ss_hot) and +1.69% (ff_cold), which offsets the
line's own loss of about 1% at every corner. It later failed the mismatch row and was replaced, as
described in outbuf-mismatch.md.
