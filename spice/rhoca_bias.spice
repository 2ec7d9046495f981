* tail mirror, start-up replica and hand-over switch

.subckt rhoca_bias ibias vtail vbias vref pd done vdd vss

* control: startup = !(pd | done)
* small gates, they drive only the switches below; pfets off in power-down use l=0.18 for leakage
xnp1 startup_n1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp2 startup done startup_n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn1 startup pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnn2 startup done vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip startup_b startup vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin startup_b startup vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ibias input, open in power-down
* a pmos, because an nmos switch can't pass the 0.78 V diode level from a 1.62 V gate at ss, -40 C
* its gate sits at vss, so the pin rises to about 1.17 V at ss, -40 C; 40/0.18 keeps that low and leaks little in power-down
xsw_in vtail pd ibias vdd sky130_fd_pr__pfet_01v8 w=40 l=0.18 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* mirror unit, l=0.3 like the tail
xmd vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.3 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
* holds the tail gate at vss in power-down
xpd_tail vtail pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.2 pF decouples the tail gate from the tail's drain swing
xcvt vtail vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* start-up current, 2 units of ibias into a pmos mirror, on only while startup is high
* 2 mirror units, 220 uA
xml1 nl1 vtail vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.3 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74
* cuts the pmos mirror's current after the hand-over
xsw_l nmir startup nl1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 80/0.5 keeps the diode near 0.9 V at ss, -40 C, so the leg below it stays saturated at 1.62 V
xmp1 nmir nmir vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* twice the diode, 360 to 445 uA over the corners, so vbias and the gate feed reach the start-up level in about 10 ns
xmp2 nrep nmir vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
* 40/0.15 drops little of the 1.6 V headroom at ss, -40 C
xsw_rep vbias startup_b nrep vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* start-up replica: one pair device at the pair's start-up current density, tracks its threshold
* 48/0.15 at about 400 uA runs near the density of a 320/0.15 pair device at 2 mA
xmrep vbias vbias nrs vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.78 ps=61.22
* 570 ohm stands for the tail headroom, about 0.23 V at 400 uA
xrrep nrs vss vss sky130_fd_pr__res_high_po w=1 l=0.6

* hand-over switch from vref, on in power-down and after done
* 10/0.15 each, a few hundred ohm against the 2 kohm vref source
xtg_n vbias startup_b vref vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xtg_p vbias startup vref vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* hold capacitor against the gate-feed charge at the hand-over, 1 pF keeps the start-up ramp short
xch vbias vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* wire load estimates
cwvb vbias vss 10f
cwvt vtail vss 20f
.ends rhoca_bias
