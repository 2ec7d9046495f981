* class-c core: cross-coupled pair, tail, gate feed, varactors
* flat leaf of kit devices, the block that is drawn

.subckt rhoca_core dp dn vbias vtail vtune vvar vss

* cross-coupled pair
* 256/0.15 keeps the overdrive small at the class-c current peaks at ss, -40 C; a wider pair
* adds drain capacitance that the extracted wiring leaves no room for
xm1 dp gp tail vss sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=38.28 pd=274.6 ps=283.1
xm2 dn gn tail vss sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=38.28 pd=274.6 ps=283.1

* tail source, 30 units of the 39/0.6 mirror diode in rhoca_bias (3.3 mA)
* l=0.6 holds the current as the tail node falls from about 0.9 V in start-up to 0.2 V in class c
xmt tail vtail vss vss sky130_fd_pr__nfet_01v8 w=1170 l=0.6 nf=90 ad=169.7 as=171.6 pd=1205.9 ps=1219.5

* tail capacitor, mim because the tail sits below threshold
* held to 3.6 pF, because 7.2 pF and more let the class-c envelope squegg and die at ss, -40 C
xct1 tail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xct2 tail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate feed
* 3 pF against about 0.35 pF of gate keeps about 90 % of the drain swing, 3 kohm gives tau near 9 ns
xcgp dn gp sky130_fd_pr__cap_mim_m3_1 w=38.5 l=39
xcgn dp gn sky130_fd_pr__cap_mim_m3_1 w=38.5 l=39
xrgp vbias gp vss sky130_fd_pr__res_high_po w=0.5 l=3.4
xrgn vbias gn vss sky130_fd_pr__res_high_po w=0.5 l=3.4

* varactors, source drain and well on vtune
* split into 10/0.5 units because the model's body resistance is per instance, a wide device has q near 1
xvp1 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp2 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp3 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp4 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp5 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp6 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp7 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp8 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp9 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp10 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp11 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp12 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp13 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp14 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp15 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp16 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp17 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp18 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp19 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp20 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp21 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp22 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp23 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp24 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp25 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp26 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp27 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp28 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp29 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp30 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp31 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp32 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp33 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp34 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp35 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp36 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp37 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp38 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp39 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp40 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp41 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp42 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp43 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp44 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn1 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn2 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn3 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn4 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn5 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn6 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn7 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn8 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn9 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn10 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn11 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn12 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn13 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn14 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn15 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn16 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn17 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn18 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn19 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn20 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn21 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn22 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn23 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn24 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn25 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn26 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn27 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn28 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn29 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn30 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn31 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn32 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn33 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn34 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn35 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn36 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn37 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn38 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn39 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn40 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn41 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn42 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn43 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn44 vtune varn vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* varactor coupling, 2.1 pF drawn plus about 0.1 pF of wiring between the plates
* sets the centre frequency on the extracted core and holds the varactor swing under 0.5 V
xccp1 dp varp sky130_fd_pr__cap_mim_m3_1 w=22.95 l=22.95
xccp2 dp varp sky130_fd_pr__cap_mim_m3_1 w=22.95 l=22.95
xccn1 dn varn sky130_fd_pr__cap_mim_m3_1 w=22.95 l=22.95
xccn2 dn varn sky130_fd_pr__cap_mim_m3_1 w=22.95 l=22.95

* varactor gate bias from vvar, ~3 kohm keeps its noise through kvco small
xrvp vvar varp vss sky130_fd_pr__res_high_po w=0.5 l=3.4
xrvn vvar varn vss sky130_fd_pr__res_high_po w=0.5 l=3.4

.ends rhoca_core
