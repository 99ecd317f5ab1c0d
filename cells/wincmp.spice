.subckt wincmp vc1 vc2 clk mhi mcen mlo v1hi v1lo v2hi v2lo vdd vss

* CLOCK BUFFER
xpck1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges
xnck1 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xpck2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives four tails
xnck2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives four tails
cwckb ckb vss 2f $ wire load
cwck ck vss 2.5f $ wire load

* REFERENCE LADDER
* Eighteen equal units from vdd to vss put the taps at 4, 5, 11, 13 and 14 eighteenths of vdd
* (0.4, 0.5, 1.1, 1.3 and 1.4 V at 1.8 V).
xr00 l01 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ unit about 44 kOhm, 2.3 uA string
xr01 l02 l01 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ equal unit
xr02 l03 l02 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ equal unit
xr03 r04 l03 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ equal unit
xr04 r05 r04 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ equal unit
xr05 l06 r05 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ equal unit
xr06 l07 l06 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ equal unit
xr07 l08 l07 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ equal unit
xr08 l09 l08 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ equal unit
xr09 l10 l09 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ equal unit
xr10 r11 l10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ equal unit
xr11 l12 r11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ equal unit
xr12 r13 l12 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ equal unit
xr13 r14 r13 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ equal unit
xr14 l15 r14 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ equal unit
xr15 l16 l15 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ equal unit
xr16 l17 l16 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ equal unit
xr17 vdd l17 vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ equal unit
xcr04 r04 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF holds the tap against kickback
xcr05 r05 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF holds the tap against kickback
xcr11 r11 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF holds the tap against kickback
xcr13 r13 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF holds the tap against kickback
xcr14 r14 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF holds the tap against kickback

* COMPARATORS
* Each is a StrongARM stage followed by a set-reset latch, so a flag holds for the whole clk period.
* The NMOS-input stages reach their latch through inverters. Driving the latch gates directly gave
* their outputs a load that depended on the stored flag, and about 20 mV of hysteresis.
* The three mean comparators put about 20 kOhm of poly under every input device. The pair currents then add linearly,
* and vc1 = 1.5 V with vc2 = 0.9 V no longer reads as a mean above 1.3 V.

* MEAN ABOVE 1.3 V
* The degeneration is high_po poly, not xhigh_po. The xhigh_po model's body resistance turns
* negative past about 20 V across a short unit, and with the tails open the loop's operating
* point settled there.
xntmh tmh ck vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked tail
xnilmh1 dlmh vc1 slmh1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input, small for low kickback, lvt for the slow cold corner
xrslmh1 slmh1 tmh vss sky130_fd_pr__res_high_po w=0.35 l=17 $ degeneration, about 20 kOhm
xnilmh2 dlmh vc2 slmh2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input, small for low kickback, lvt for the slow cold corner
xrslmh2 slmh2 tmh vss sky130_fd_pr__res_high_po w=0.35 l=17 $ degeneration, about 20 kOhm
xnirmh1 drmh r13 srmh1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reference input, matched, lvt for the slow cold corner
xrsrmh1 srmh1 tmh vss sky130_fd_pr__res_high_po w=0.35 l=17 $ degeneration, matched
xnirmh2 drmh r13 srmh2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reference input, matched, lvt for the slow cold corner
xrsrmh2 srmh2 tmh vss sky130_fd_pr__res_high_po w=0.35 l=17 $ degeneration, matched
xnllmh olmh ormh dlmh vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xnlrmh ormh olmh drmh vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xpllmh olmh ormh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xplrmh ormh olmh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xprolmh olmh ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xprormh ormh ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xprxlmh dlmh ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xprxrmh drmh ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xpblmh blmh olmh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fixed load on the latch node
xnblmh blmh olmh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed load on the latch node
xpbrmh brmh ormh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fixed load on the latch node
xnbrmh brmh ormh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed load on the latch node
xpsamh samh brmh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set-reset latch, series pair
xpsbmh mhil qbmh samh vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xnsamh mhil brmh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xnsbmh mhil qbmh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xpramh ramh blmh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xprbmh qbmh mhil ramh vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xnramh qbmh blmh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xnrbmh qbmh mhil vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
cwblmh blmh vss 0.5f $ wire load
cwbrmh brmh vss 0.5f $ wire load
cwdlmh dlmh vss 0.5f $ wire load
cwdrmh drmh vss 0.5f $ wire load
cwolmh olmh vss 0.5f $ wire load
cwormh ormh vss 0.5f $ wire load
cwmhil mhil vss 0.5f $ wire load
cwqbmh qbmh vss 0.5f $ wire load

* MEAN ABOVE 1.1 V
* The centring threshold sits on 11/18 of vdd, 0.2 V above the window's centre. That is half the
* band step at tt (0.36 V) to within a tap, between half the step at ff_cold (0.3 V) and at ss_hot
* (0.45 V). A band step down from just above it lands at 0.65 V or more, still inside the window.
* Same stage as the 1.3 V comparator, degeneration included.
xntmc tmc ck vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked tail
xnilmc1 dlmc vc1 slmc1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input, small for low kickback, lvt for the slow cold corner
xrslmc1 slmc1 tmc vss sky130_fd_pr__res_high_po w=0.35 l=17 $ degeneration, about 20 kOhm
xnilmc2 dlmc vc2 slmc2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input, small for low kickback, lvt for the slow cold corner
xrslmc2 slmc2 tmc vss sky130_fd_pr__res_high_po w=0.35 l=17 $ degeneration, about 20 kOhm
xnirmc1 drmc r11 srmc1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reference input, matched, lvt for the slow cold corner
xrsrmc1 srmc1 tmc vss sky130_fd_pr__res_high_po w=0.35 l=17 $ degeneration, matched
xnirmc2 drmc r11 srmc2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reference input, matched, lvt for the slow cold corner
xrsrmc2 srmc2 tmc vss sky130_fd_pr__res_high_po w=0.35 l=17 $ degeneration, matched
xnllmc olmc ormc dlmc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xnlrmc ormc olmc drmc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xpllmc olmc ormc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xplrmc ormc olmc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xprolmc olmc ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xprormc ormc ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xprxlmc dlmc ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xprxrmc drmc ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xpblmc blmc olmc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fixed load on the latch node
xnblmc blmc olmc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed load on the latch node
xpbrmc brmc ormc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fixed load on the latch node
xnbrmc brmc ormc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed load on the latch node
xpsamc samc brmc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set-reset latch, series pair
xpsbmc mcenl qbmc samc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xnsamc mcenl brmc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xnsbmc mcenl qbmc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xpramc ramc blmc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xprbmc qbmc mcenl ramc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xnramc qbmc blmc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xnrbmc qbmc mcenl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
cwblmc blmc vss 0.5f $ wire load
cwbrmc brmc vss 0.5f $ wire load
cwdlmc dlmc vss 0.5f $ wire load
cwdrmc drmc vss 0.5f $ wire load
cwolmc olmc vss 0.5f $ wire load
cwormc ormc vss 0.5f $ wire load
cwmcenl mcenl vss 0.5f $ wire load
cwqbmc qbmc vss 0.5f $ wire load

* VC1 ABOVE 1.4 V
xnt1h t1h ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked tail
xnil1h1 dl1h vc1 t1h vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input, small for low kickback
xnir1h1 dr1h r14 t1h vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reference input, matched
xnll1h ol1h or1h dl1h vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xnlr1h or1h ol1h dr1h vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xpll1h ol1h or1h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xplr1h or1h ol1h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xprol1h ol1h ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xpror1h or1h ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xprxl1h dl1h ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xprxr1h dr1h ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xpbl1h bl1h ol1h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fixed load on the latch node
xnbl1h bl1h ol1h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed load on the latch node
xpbr1h br1h or1h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fixed load on the latch node
xnbr1h br1h or1h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed load on the latch node
xpsa1h sa1h br1h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set-reset latch, series pair
xpsb1h v1hi qb1h sa1h vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xnsa1h v1hi br1h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xnsb1h v1hi qb1h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xpra1h ra1h bl1h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xprb1h qb1h v1hi ra1h vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xnra1h qb1h bl1h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xnrb1h qb1h v1hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
cwbl1h bl1h vss 0.5f $ wire load
cwbr1h br1h vss 0.5f $ wire load
cwdl1h dl1h vss 0.5f $ wire load
cwdr1h dr1h vss 0.5f $ wire load
cwol1h ol1h vss 0.5f $ wire load
cwor1h or1h vss 0.5f $ wire load
cwv1hi v1hi vss 1f $ wire load
cwqb1h qb1h vss 0.5f $ wire load

* VC2 ABOVE 1.4 V
xnt2h t2h ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked tail
xnil2h1 dl2h vc2 t2h vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input, small for low kickback
xnir2h1 dr2h r14 t2h vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reference input, matched
xnll2h ol2h or2h dl2h vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xnlr2h or2h ol2h dr2h vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xpll2h ol2h or2h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xplr2h or2h ol2h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xprol2h ol2h ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xpror2h or2h ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xprxl2h dl2h ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xprxr2h dr2h ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xpbl2h bl2h ol2h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fixed load on the latch node
xnbl2h bl2h ol2h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed load on the latch node
xpbr2h br2h or2h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fixed load on the latch node
xnbr2h br2h or2h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed load on the latch node
xpsa2h sa2h br2h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set-reset latch, series pair
xpsb2h v2hi qb2h sa2h vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xnsa2h v2hi br2h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xnsb2h v2hi qb2h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xpra2h ra2h bl2h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xprb2h qb2h v2hi ra2h vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xnra2h qb2h bl2h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xnrb2h qb2h v2hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
cwbl2h bl2h vss 0.5f $ wire load
cwbr2h br2h vss 0.5f $ wire load
cwdl2h dl2h vss 0.5f $ wire load
cwdr2h dr2h vss 0.5f $ wire load
cwol2h ol2h vss 0.5f $ wire load
cwor2h or2h vss 0.5f $ wire load
cwv2hi v2hi vss 1f $ wire load
cwqb2h qb2h vss 0.5f $ wire load

* MEAN BELOW 0.5 V
xptml tml ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ clocked tail
xpilml1 dlml vc1 slml1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same area as the NMOS inputs
xrslml1 tml slml1 vss sky130_fd_pr__res_high_po w=0.35 l=17 $ degeneration, about 20 kOhm
xpilml2 dlml vc2 slml2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same area as the NMOS inputs
xrslml2 tml slml2 vss sky130_fd_pr__res_high_po w=0.35 l=17 $ degeneration, about 20 kOhm
xpirml1 drml r05 srml1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reference input, matched
xrsrml1 tml srml1 vss sky130_fd_pr__res_high_po w=0.35 l=17 $ degeneration, matched
xpirml2 drml r05 srml2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reference input, matched
xrsrml2 tml srml2 vss sky130_fd_pr__res_high_po w=0.35 l=17 $ degeneration, matched
xpllml olml orml dlml vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xplrml orml olml drml vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xnllml olml orml vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch pair
xnlrml orml olml vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch pair
xnrolml olml ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xnrorml orml ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xnrylml dlml ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xnryrml drml ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xpsaml saml orml vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set-reset latch, series pair
xpsbml mlol qbml saml vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xnsaml mlol orml vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xnsbml mlol qbml vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xpraml raml olml vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xprbml qbml mlol raml vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xnraml qbml olml vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xnrbml qbml mlol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
cwdlml dlml vss 0.5f $ wire load
cwdrml drml vss 0.5f $ wire load
cwolml olml vss 0.5f $ wire load
cworml orml vss 0.5f $ wire load
cwmlol mlol vss 0.5f $ wire load
cwqbml qbml vss 0.5f $ wire load

* VC1 BELOW 0.4 V
xpt1l t1l ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clocked tail
xpil1l1 dl1l vc1 t1l vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same area as the NMOS inputs
xpir1l1 dr1l r04 t1l vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reference input, matched
xpll1l ol1l or1l dl1l vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xplr1l or1l ol1l dr1l vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xnll1l ol1l or1l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch pair
xnlr1l or1l ol1l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch pair
xnrol1l ol1l ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xnror1l or1l ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xnryl1l dl1l ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xnryr1l dr1l ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xpsa1l sa1l or1l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set-reset latch, series pair
xpsb1l v1lo qb1l sa1l vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xnsa1l v1lo or1l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xnsb1l v1lo qb1l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xpra1l ra1l ol1l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xprb1l qb1l v1lo ra1l vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xnra1l qb1l ol1l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xnrb1l qb1l v1lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
cwdl1l dl1l vss 0.5f $ wire load
cwdr1l dr1l vss 0.5f $ wire load
cwol1l ol1l vss 0.5f $ wire load
cwor1l or1l vss 0.5f $ wire load
cwv1lo v1lo vss 1f $ wire load
cwqb1l qb1l vss 0.5f $ wire load

* VC2 BELOW 0.4 V
xpt2l t2l ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clocked tail
xpil2l1 dl2l vc2 t2l vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same area as the NMOS inputs
xpir2l1 dr2l r04 t2l vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reference input, matched
xpll2l ol2l or2l dl2l vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xplr2l or2l ol2l dr2l vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair
xnll2l ol2l or2l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch pair
xnlr2l or2l ol2l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch pair
xnrol2l ol2l ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xnror2l or2l ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xnryl2l dl2l ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xnryr2l dr2l ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xpsa2l sa2l or2l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set-reset latch, series pair
xpsb2l v2lo qb2l sa2l vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xnsa2l v2lo or2l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xnsb2l v2lo qb2l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xpra2l ra2l ol2l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xprb2l qb2l v2lo ra2l vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x minimum
xnra2l qb2l ol2l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xnrb2l qb2l v2lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
cwdl2l dl2l vss 0.5f $ wire load
cwdr2l dr2l vss 0.5f $ wire load
cwol2l ol2l vss 0.5f $ wire load
cwor2l or2l vss 0.5f $ wire load
cwv2lo v2lo vss 1f $ wire load
cwqb2l qb2l vss 0.5f $ wire load

* MEAN FLAGS QUALIFIED BY THE SINGLE-INPUT FLAGS
* A mean stage loses its linearity once one input cuts its device off. With vc1 at vdd and
* vc2 at 0 V, mcen read a mean above 1.1 V at every corner, mlo a mean below 0.5 V at
* ff_cold and mhi a mean above 1.3 V at ss_cold. An input below 0.4 V caps the mean at
* 11/18 of vdd, so mhi and mcen are cleared by v1lo or v2lo. An input above 1.4 V puts the
* mean above 0.7 V, so mlo is cleared by v1hi or v2hi.
xphi1 phi1 v1lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x minimum
xphi2 phi2 v2lo phi1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x minimum
xphi3 mhi qbmh phi2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x minimum
xnhi1 mhi v1lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xnhi2 mhi v2lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xnhi3 mhi qbmh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xpcen1 pcen1 v1lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x minimum
xpcen2 pcen2 v2lo pcen1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x minimum
xpcen3 mcen qbmc pcen2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x minimum
xncen1 mcen v1lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xncen2 mcen v2lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xncen3 mcen qbmc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xplo1 plo1 v1hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x minimum
xplo2 plo2 v2hi plo1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x minimum
xplo3 mlo qbml plo2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x minimum
xnlo1 mlo v1hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xnlo2 mlo v2hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xnlo3 mlo qbml vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
cwmhi mhi vss 1f $ wire load
cwmcen mcen vss 1f $ wire load
cwmlo mlo vss 1f $ wire load

.ends wincmp
