# outbuf: duty spread under mismatch

With a 0.42/0.84 um input stage, bench/duty.py put 4 of 20 mismatch samples at tt outside 47 to 53%
(46.5% to 53.7%). The buffer's own shift, taken between the line end and clk_out, had a mean of 1.40%
and a standard deviation of 0.80%. A run of 20 copies of the last two line cells, tapmatch and outbuf
at tt gave 0.96%.

The input stage sees the slow line-end edge, which moves about 1.6 mV/ps, so 10 mV of threshold
mismatch shifts each edge by about 6 ps. At 0.42 um width the threshold spread of both devices is large.

A 0.84/1.68 um stage gave 0.31% on the same 20-copy run, and its shift moves less between corners.
It adds about 1.6 fF to the line end. Results of bench/outbuf.sp and of bench/duty.py under the same
20 samples:

| corner | duty shift | power | delay |
|---|---|---|---|
| tt | +0.91% | 210 uW | 193 ps |
| ss_hot | +1.15% | 192 uW | 253 ps |
| ff_cold | +0.89% | 231 uW | 149 ps |

| figure over 20 samples at tt | mean | standard deviation | range |
|---|---|---|---|
| outbuf shift | +0.90% | 0.25% | +0.51% to +1.43% |
| line end against ref | -0.99% | 1.23% | -3.75% to +0.87% |
| clk_out duty | 49.96% | 1.41% | 46.51% to 52.19% |

One sample (seed 15) is still below 47%. Its line contributes -3.75%, which the buffer cannot correct.
