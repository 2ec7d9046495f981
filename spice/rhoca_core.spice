* class-c core: cross-coupled pair, tail, gate feed, varactors, band bank, 2f0 return
* flat leaf of kit devices, the block that is drawn

.subckt rhoca_core dp dn vbias vtail vtune vvar band0 band1 band2 vss

* cross-coupled pair
* 256/0.15 keeps the overdrive small at the class-c current peaks at ss, -40 C; a wider pair
* adds drain capacitance that the extracted wiring leaves no room for
xm1 dp gp tail vss sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=38.28 pd=274.6 ps=283.1
xm2 dn gn tail vss sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=38.28 pd=274.6 ps=283.1

* tail source, mirrored from the band-switched diode in rhoca_bias
* 3.56 mA in code 0 to 3.86 mA in code 7 at tt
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

* varactors, source drain and well on vwell behind the 2f0 return
* split into 10/0.5 units because the model's body resistance is per instance, a wide device has q near 1
* 52 units against 1.5 pF of coupling hold the share of the drain swing at the gate to 0.45 at vtune 0,
* so the gate stays under 1.98 V at the largest class-c swing
xvp1 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp2 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp3 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp4 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp5 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp6 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp7 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp8 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp9 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp10 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp11 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp12 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp13 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp14 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp15 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp16 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp17 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp18 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp19 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp20 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp21 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp22 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp23 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp24 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp25 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp26 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp27 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp28 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp29 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp30 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp31 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp32 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp33 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp34 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp35 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp36 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp37 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp38 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp39 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp40 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp41 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp42 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp43 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp44 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp45 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp46 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp47 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp48 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp49 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp50 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp51 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvp52 vwell varp vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn1 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn2 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn3 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn4 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn5 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn6 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn7 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn8 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn9 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn10 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn11 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn12 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn13 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn14 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn15 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn16 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn17 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn18 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn19 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn20 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn21 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn22 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn23 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn24 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn25 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn26 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn27 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn28 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn29 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn30 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn31 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn32 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn33 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn34 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn35 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn36 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn37 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn38 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn39 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn40 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn41 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn42 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn43 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn44 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn45 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn46 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn47 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn48 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn49 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn50 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn51 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvn52 vwell varn vwell vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* varactor coupling, 1.5 pF sets about 11 % of continuous range in every band
xccp1 dp varp sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
xccp2 dp varp sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
xccn1 dn varn sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
xccn2 dn varn sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8

* varactor gate bias from vvar
* 3 kohm: 1.7 kohm settled a vtune step in 6 ns instead of 10 ns, but its loss let the class-c
* swing at ss, -40 C collapse at vtune 0 in code 4
xrvp vvar varp vss sky130_fd_pr__res_high_po w=0.5 l=3.4
xrvn vvar varn vss sky130_fd_pr__res_high_po w=0.5 l=3.4

* band bank, binary weighted, a higher code adds capacitance
* one unit is a 4.5 um mim on each drain, about 1 % of frequency; the switch sits between the two plates
* 8 um of switch per unit keeps its series loss out of the tank budget in the lowest band
* off nodes are pulled to vvar, so their swing stays above vss and no switch turns on; the pull-ups
* conduct only while their switch is off and the pull-downs only while it is on, so vvar gives no dc
* a band change must move its nodes within a cycle or two: a half-on switch of the larger bits
* loads the tank enough to stop the class-c oscillation at ss
* pull-downs of 2 um per unit empty an on-going node at once, and carry no swing once it is on
* pull-ups scale with the bit, about 12 kohm per unit, and load an off node's swing by a few percent
* bit 0
xcb0p1 dp bka0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcb0n1 dn bkb0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xsw0 bka0 band0 bkb0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xpu0a bka0 band0 vvar vvar sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu0b bkb0 band0 vvar vvar sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd0a bka0 band0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd0b bkb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1
xcb1p1 dp bka1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcb1p2 dp bka1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcb1n1 dn bkb1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcb1n2 dn bkb1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xsw1 bka1 band1 bkb1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xpu1a bka1 band1 vvar vvar sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpu1b bkb1 band1 vvar vvar sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd1a bka1 band1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd1b bkb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 2
xcb2p1 dp bka2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcb2p2 dp bka2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcb2p3 dp bka2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcb2p4 dp bka2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcb2n1 dn bkb2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcb2n2 dn bkb2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcb2n3 dn bkb2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcb2n4 dn bkb2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xsw2 bka2 band2 bkb2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=36.64 ps=45.8
xpu2a bka2 band2 vvar vvar sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpu2b bkb2 band2 vvar vvar sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpd2a bka2 band2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd2b bkb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 2f0 return for the varactor wells
* the tail's pulses drive the tank's common mode at twice the tank frequency into the wells; 40 pF
* of mim is under 1 ohm at 4.9 GHz, so the loop filter's impedance there no longer moves the frequency
* mim, because a mos capacitor on the wells depletes at low tune
* each m3_2 is stacked over an m3_1 of the same size, so the 40.5 pF takes half the area
xcr1 vwell vss sky130_fd_pr__cap_mim_m3_1 w=38 l=66.6
xcr2 vwell vss sky130_fd_pr__cap_mim_m3_1 w=38 l=66.6
xcr3 vwell vss sky130_fd_pr__cap_mim_m3_1 w=38 l=66.6
xcr4 vwell vss sky130_fd_pr__cap_mim_m3_1 w=38 l=66.6
xcs1 vss vwell sky130_fd_pr__cap_mim_m3_2 w=38 l=66.6
xcs2 vss vwell sky130_fd_pr__cap_mim_m3_2 w=38 l=66.6
xcs3 vss vwell sky130_fd_pr__cap_mim_m3_2 w=38 l=66.6
xcs4 vss vwell sky130_fd_pr__cap_mim_m3_2 w=38 l=66.6
* two 234 ohm resistors, about 117 ohm, keep the return local and put its pole near 34 MHz,
* far above the loop bandwidth
xrr1 vtune vwell vss sky130_fd_pr__res_high_po w=2.85 l=0.8
xrr2 vtune vwell vss sky130_fd_pr__res_high_po w=2.85 l=0.8

.ends rhoca_core
