.subckt rhoca_restart clock done_b restart vdd vss

* local inverse of the clock
xclock_p clock_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on outp, l=0.18 for power-down leakage
xclock_n clock_b clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on outp

* switched capacitor from idle to vss
* a stopped clock leaves one of the two switches open at either level, so idle
* charges whichever way outp settles
xshare_in idle clock share vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles the share capacitor within a tank half period
xshare_out share clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles the share capacitor within a tank half period
xcshare share vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 50 kohm at 2.5 ghz, holds idle below 0.1 V against the charge current

* timing node, charged only after the hand-over
xcharge idle done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long gate sets about 1 uA
xclear idle done_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears idle within a ns of done falling
xcidle idle vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 8 to 40 ns from rest to the trip point over the corners

* trigger
xtrig_p idle_b idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, l=0.18 for power-down leakage
xtrig_n idle_b idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, crowbar only while idle crosses
xdrive_p restart idle_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 5 um reset gate in the delay generator
xdrive_n restart idle_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds restart low

* wire estimates
cw_idle idle vss 2f
cw_restart restart vss 5f

.ends rhoca_restart
