* tail mirror, start-up pull-up and hand-over switch

.subckt rhoca_bias ibias vtail vbias vref pd done vdd vss vvar vlow band0 band1 band2 band2d

* control: startup = !(pd | done)
* small gates, they drive only the switches below; pfets off in power-down use l=0.18 for leakage
xnp1 startup_n1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp2 startup done startup_n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn1 startup pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnn2 startup done vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip startup_b startup vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin startup_b startup vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ibias input, open in power-down
* a pmos, because an nmos switch can't pass the diode level from a 1.62 V gate at ss, -40 C
* its gate sits at vss, so the pin sits a pmos threshold above vss, about 1.1 V at ss, -40 C;
* 120/0.18 keeps the overdrive small, and l=0.18 keeps its power-down leakage in the nA
xsw_in vtail pd ibias vdd sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
* mirror base, l=0.6 like the tail, whose output resistance holds the current at the class-c tail level
* the base alone is the diode in code 7; 31.4 um gives 3.86 mA there (tt), which keeps the tail
* 67 mV out of triode at ss, -40 C at vtune 0, the lowest frequency and the weakest tank
xmd vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=31.4 l=0.6 nf=3 ad=6.071 as=6.071 pd=43.03 ps=43.03
* holds the tail gate at vss in power-down
xpd_tail vtail pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.2 pF decouples the tail gate from the tail's drain swing
xcvt vtail vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* start-up bias: the gates are pulled to vdd, far above threshold at every corner
* the pair then reaches triode at the drain trough, so the start-up swing is set by the supply, and
* the class-c swing after the hand-over is set by the tail current and is the larger one
* 20/0.35 charges vbias and the hold capacitor in about 2 ns, and l=0.35 keeps its leakage into vref
* low at ff, 85 C, because it is off with vdd - vref across it in power-down and in class c
xpu vbias startup_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* hand-over switch from vref, on in power-down and after done
* lvt, because at ss, -40 C, 1.62 V standard devices both go weak with vbias between 0.7 and 0.9 V,
* which stretched the settling after the hand-over to a 40 ns time constant
* they leak only in start-up, with vdd across them, so no static current reaches vref
xtg_n vbias startup_b vref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xtg_p vbias startup vref vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* hold capacitor against the gate-feed charge at the hand-over, 1 pF keeps the start-up ramp short
xch vbias vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* band segments of the mirror diode
* a segment joins the diode while its band bit is low, so a higher code leaves a smaller diode and
* a larger tail current; the switch sits in the drain and the gate stays on vtail, because a gate
* switched onto vtail dumps its charge there and cuts the tail for several ns
* one minimum unit a step adds about 1.1 % of tail current a code, which holds the swing at mid tune
* within 1 % from code 0 to 7; the bits repeat the unit, so their narrow-width error is the same
xmb0 seg0 vtail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1a seg1 vtail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1b seg1 vtail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2a seg2 vtail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2b seg2 vtail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2c seg2 vtail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2d seg2 vtail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a few uA flow through each switch, so a minimum device drops only mV; its gate from vdd clears
* vtail by a threshold at ss, -40 C, 1.62 V
xsb0 vtail band0_b seg0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1 vtail band1_b seg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2 vtail band2_b seg2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverters of minimum size drive only the switch gates; l=0.18 keeps the pfet leakage low
xib0p band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib0n band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib1p band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib1n band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib2p band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib2n band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* late half of band bit 2: band2d = band2 and band2 delayed, so it rises 10 to 18 ns after band2
* (bandlate bench at ff, tt, ss) and falls with it; switching in four bank units at once takes a
* fifth of the class-c swing, which the weakest state at ss, -40 C can't ride out, while after two
* units it recovers within about 5 ns
* 77 squares of high_po against 0.45 pF of mim set the delay
xrd2 band2_b band2_r vss sky130_fd_pr__res_high_po w=0.35 l=27
xcd2 band2_r vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* the inverter squares the slow ramp, so the late switch's gate still rises in well under a period
xid2p band2_late band2_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xid2n band2_late band2_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nand of band2 and its late copy, then a driver for the late half's switch and pull gates, about
* 60 fF with the wire; 4/2 um gives a rising edge of 0.3 to 0.5 ns (bandlate bench)
xnd2pa band2_n band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2pb band2_n band2_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2na band2_n band2 nd2_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2nb nd2_mid band2_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdd2p band2d band2_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdd2n band2d band2_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimates
cwvb vbias vss 10f
cwd2 band2d vss 20f
cwvt vtail vss 20f

* lower varactor level, a source follower from vvar, so the pin sees a gate only
* lvt and 20/0.5 bring the level to about 0.6 V under vvar despite the body effect
* the sink mirrors the tail gate, about 10 uA, and stops in power-down with vtail at vss
* the supply switch keeps the follower from drawing current into the pull-down in power-down
xlow_sw low_drain pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_follow low_drain vvar vlow vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xlow_sink vlow vtail vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.6 ad=1.131 as=1.131 pd=8.38 ps=8.38
xlow_pd vlow pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 pF holds the level against the charge that vtune steps and the 2f0 ripple push through the gate resistors
xlow_cap vlow vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
cwlow vlow vss 10f
.ends rhoca_bias
