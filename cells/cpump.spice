.subckt cpump up dn pre ibias vc vdd vss

* REFERENCE
* The pin current is one finger of the steered source (1:48).
xpdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one source finger
xptailref nb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 0.3 of reference
xntailref nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail diode

* STEERED SOURCE AND SINK
xpsource ps ibias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=48 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 48 source fingers, gm/ID 11, pfet table at L 0.5
xpout vc upb ps vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gate, drop tracked by replica
xpdummy dummy upt ps vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to xpout
xnout vc dnt ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gate, drop tracked by replica
xndummy dummy dnb ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to xnout
xnsink ns nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=48 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 48 trimmed sink fingers, gm/ID 12, nfet table at L 0.5
cwps ps vss 2f $ wire load
cwns ns vss 2f $ wire load
cwdummy dummy vss 1f $ wire load
cwvc vc vss 2f $ wire load

* MATCHING REPLICA
* One source finger and one sink finger, each with a quarter of a switch finger
* (four in series) held on. The matching amplifier moves nbias until rep sits at
* vc, so the sink equals the source at the present vc even where the source has
* left saturation. rep is tied to vc through xrtie so that it follows a vc move
* at once and nbias need not swing to move it. The amplifier sees vc through
* xrtievc, an equal resistor, so that both of its inputs lag a vc move alike and
* a move leaves no differential error to slew nbias.
* Below about 0.1 V the replica sink runs out of drain voltage and the amplifier
* would drive nbias to its rail, where it sat for some 50 ns after the preset
* opened. xfloorrep and xfloorvc hold rep and vcf up to about nbias - 0.7 V, so
* nbias stays within 90 mV of its working value with vc at vss.
xprsource rp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source finger
xprswitch1 rp1 vss rp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four in series, a quarter finger
xprswitch2 rp2 vss rp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xprswitch1
xprswitch3 rp3 vss rp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xprswitch1
xprswitch4 rep vss rp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xprswitch1
xnrswitch1 rep vdd rn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four in series, a quarter finger
xnrswitch2 rn1 vdd rn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnrswitch1
xnrswitch3 rn2 vdd rn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnrswitch1
xnrswitch4 rn3 vdd rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnrswitch1
xnrsink rn nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink finger
* xrtie and xrtievc are high_po units. With xhigh_po the DC sweep at ss_rclow found a state
* with vcf at about 2 MV, where that model's resistance turns negative.
xrtie rep vc vss sky130_fd_pr__res_high_po_0p35 l=147 $ 147 kohm at tt, trades rep lag against mismatch
xrtievc vcf vc vss sky130_fd_pr__res_high_po_0p35 l=147 $ equal to xrtie
xfloorrep vdd nbias rep vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off above vc 0.3 V
xfloorvc vdd nbias vcf vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to xfloorrep
cwrep rep vss 1f $ wire load
cwvcf vcf vss 1f $ wire load
cwnbias nbias vss 2f $ wire load
xcnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, dominant pole; holds nbias against vc and switch coupling
* With 0.2 pF and no fixed sink the dummy and the matching loop swung together in the
* wide setting at ff_cold.

* KNEE REFERENCE
* Above the window the source loses its current, and a matching loop that followed vc there
* would turn the sink off with it. knee is the vc at which a copy of the replica's up path,
* a source finger behind four series switches, still carries a quarter of a finger. The
* amplifier's second pair sees the lower of vc and knee, so above knee the sink stays matched
* to the source at knee, and the tie current into rep adds to it as vc rises. Nothing of this
* touches ps, ns or vc, and it is idle inside the window.
* The pair picks the lower input softly, so knee sits 0.15 to 0.2 V above the window. A lower
* knee moved the match at vc 1.4 V, and a higher one lost the rail rows at ff_cold.
xpknee kp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source finger
xpkswitch1 kp1 vss kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xprswitch1
xpkswitch2 kp2 vss kp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xprswitch1
xpkswitch3 kp3 vss kp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xprswitch1
xpkswitch4 knee vss kp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xprswitch1
xpkneeref nknee ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 0.3 of a source finger's width, about 0.45 of its current
xnkneediode nknee nknee vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to a sink finger
xnkneeload knee nknee vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of xnkneediode's width
cwknee knee vss 1f $ wire load

* MATCHING AMPLIFIER
* Two PMOS pairs share the output. The first sees rep and vc directly and covers
* vc up to about 0.7 V, the second sees them shifted down by matched source
* followers and covers the rest. xmpinknee beside xmpin4 makes the second pair's vc
* side follow the lower of vc and knee. An NMOS pair is not used, because its tail would
* rise above nbias at the top of the range.
xmptail mtp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ tail
xmpin1 mpd rep mtp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 17, pfet table at L 0.5
xmpin2 nbias vcf mtp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 17, pfet table at L 0.5
xmnload1 mpd mpd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xmnload2 nbias mpd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xmfollowrep vdd rep repshift vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ level shift, about 0.7 V
xmfollowvc vdd vcf vcshift vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to xmfollowrep
xmsinkrep repshift nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the tail current
xmsinkvc vcshift nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the tail current
xmptail2 mtp2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ tail
xmpin3 mpd2 repshift mtp2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 17, pfet table at L 0.5
xmpin4 nbias vcshift mtp2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 17, pfet table at L 0.5
xmnload3 mpd2 mpd2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xmnload4 nbias mpd2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xmfollowknee vdd knee kneeshift vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to xmfollowrep
xmsinkknee kneeshift nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the tail current
xmpinknee nbias kneeshift mtp2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ beside xmpin4, takes the tail above knee

* DUMMY BUFFER
* Two stages. Complementary input pairs, because neither pair alone covers vc
* 0 to 1.4 V at 1.71 V, drive one high-impedance node, and an inverter on that
* node drives dummy. The inverter is class AB, so it returns the lone-pulse
* charge (224 uA for the width of the lone pulse) within the cycle. Its idle
* current of about 6 uA and the 0.5 pF Miller capacitor place the follower at
* 1.4e8 to 2.5e8 rad/s with damping 0.2 to 0.3; with 2 uA and 0.17 pF it rang
* at 1.0e8 to 1.7e8 rad/s with damping near 0.01. A larger output stage damped
* it further in the lock setting, but then the buffer and the matching loop
* oscillated together in the wide setting at ff_cold.
* The buffer follows vcb, which xfloorbuf holds above 0.10 to 0.17 V. With vc
* near vss the sink cannot take the source current, and holding dummy at vc
* would leave the drive node at its rail when the preset opens.
* xbpout runs at the current density of the pfet loads, so drive idles near bnd and the nfet
* pair's drains sit alike at the top of the window, where that pair alone carries the loop.
* With drive 70 to 115 mV under bnd the pair took 12 to 23 mV of offset at vc 1.4 V. The long
* nfet mirror does the same for the pfet pair at the bottom of the window.
xbntail btn nb vss vss sky130_fd_pr__nfet_01v8 w=8.1 l=1 ad=2.349 as=2.349 pd=16.78 ps=16.78 $ 6 uA tail
xbnin1 bnd dummy btn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 22, nfet table at L 0.5
xbnin2 drive vcb btn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 22, nfet table at L 0.5
xbpload1 bnd bnd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, keeps the pair saturated to 1.4 V
xbpload2 drive bnd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, keeps the pair saturated to 1.4 V
xbptail btp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ 6 uA tail
xbpin1 bpd dummy btp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 17, pfet table at L 0.5
xbpin2 drive vcb btp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 17, pfet table at L 0.5
xbnload1 bpd bpd vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ mirror load, long so that bpd sits near drive
xbnload2 drive bpd vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ mirror load
xbnout dummy drive vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ class AB, about 6 uA idle at vc 0.9 V
xbpout dummy drive vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.5 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ current density of xbpload1 at idle, so drive sits near bnd
xcc ccz drive sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.51 pF
* xrz and xrbuf are high_po, not xhigh_po. ccz and vcb reach DC only through them, and the
* xhigh_po model turns negative past about 20 V across a short unit, where the operating point settled.
xrz dummy ccz vss sky130_fd_pr__res_high_po_0p35 l=12 $ 12 kohm, zero near the follower's crossover
xcdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF, keeps dummy ripple small
xrbuf vcb vc vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, 1 ns against the pair gates
xfloorbuf vdd nbias vcb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off above vc 0.3 V
cwdrive drive vss 1f $ wire load
cwvcb vcb vss 1f $ wire load

* SWITCH DRIVERS
* True phases pass two inverters and complements a gate plus one inverter, so
* both phases of a pair switch together. The last inverters are skewed so that
* each switch pair makes before it breaks. A pair that is briefly off lets ps or
* ns run away from vc and returns that charge to vc.
xnupa upa up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light pump input
xpupa upa up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light pump input
xnupt upt upa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives xpdummy
xpupt upt upa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, slow release
xnupg upg vdd up vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matching gate, always on
xpupg upg vss up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matching gate, always on
xnupb upb upg vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives xpout
xpupb upb upg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, slow release; L 0.19 brings the lock setting's charge at zero error from -3 fC to under 1 fC
xndna dna dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light pump input
xpdna dna dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light pump input
xndnt dnt dna vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives xnout
xpdnt dnt dna vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ strong, fast turn-on
xndng dng vdd dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matching gate, always on
xpdng dng vss dn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matching gate, always on
xndnb dnb dng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives xndummy
xpdnb dnb dng vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ strong, fast turn-on
cwupt upt vss 1f $ wire load
cwupb upb vss 1f $ wire load
cwdnt dnt vss 1f $ wire load
cwdnb dnb vss 1f $ wire load

* PRESET
xnpre vc pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for low leakage

.ends cpump
