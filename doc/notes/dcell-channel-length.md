# Delay cell channel length

We first drew the two inverters at L 0.3 um to lower their flicker noise. With NMOS 0.84 um and PMOS 1.68 um, the line delay table at tt gave a band 0 cell delay of 248 ps at vc 0.4 V. Band 0 at vc 0.4 V must stay under 208 ps at ss_hot, which runs about 1.4 times slower than tt here, so this was far too slow. The gate load of the next cell and the drive both scale with W, so widening the devices did not help.

At L 0.15 um the same run gave 105 ps, and the finished cell gives 137 ps at tt and 189 ps at ss_hot. The inverters therefore stay at minimum length. The jitter estimate must take the flicker noise of minimum-length devices into account, and the range is set by the bands as planned, with the inverters not starved.
