* class-c core: cross-coupled pair, tail, gate feed, varactors, band bank, 2f0 return
* flat leaf of kit devices, the block that is drawn

.subckt rhoca_core dp dn vbias vtail vtune vvar band0 band1 band2 band2d vss vlow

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

* varactors, sources and drains on vss, wells on vwell behind the 2f0 return
* with its sources at vss the channel cannot invert, so the capacitance falls monotonically as
* vtune depletes the well, whatever the gate level
* 10/0.5 units, one instance each, because the model's body resistance is per instance
* two groups a side on gate levels about 0.6 V apart, whose transitions overlap, so the tuning
* gain stays within a factor of 2 over vtune 0.2 to 1.6 V
* upper group, gates from vvar
* its small coupling share holds the gate-to-source peak under 1.98 V at vtune 1.8 V, where the
* units are depleted, at ff's largest swing with the start-up overshoot
xvup1 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup2 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup3 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup4 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup5 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup6 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup7 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup8 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup9 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup10 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup11 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup12 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup13 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup14 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup15 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup16 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup17 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup18 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup19 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup20 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup21 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup22 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup23 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup24 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup25 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup26 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup27 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup28 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup29 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup30 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup31 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup32 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup33 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup34 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup35 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvup36 vss varup vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun1 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun2 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun3 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun4 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun5 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun6 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun7 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun8 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun9 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun10 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun11 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun12 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun13 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun14 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun15 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun16 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun17 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun18 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun19 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun20 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun21 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun22 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun23 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun24 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun25 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun26 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun27 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun28 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun29 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun30 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun31 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun32 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun33 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun34 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun35 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvun36 vss varun vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* lower group, gates from vlow
* a larger coupling share than the upper group, which the lower level leaves room for; the
* gate-to-well peak at vtune 1.8 V is the one that limits it
xvlp1 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp2 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp3 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp4 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp5 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp6 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp7 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp8 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp9 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp10 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp11 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp12 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp13 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp14 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp15 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp16 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp17 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp18 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp19 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp20 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp21 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp22 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp23 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp24 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp25 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp26 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp27 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp28 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp29 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp30 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp31 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp32 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp33 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp34 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp35 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvlp36 vss varlp vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln1 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln2 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln3 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln4 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln5 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln6 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln7 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln8 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln9 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln10 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln11 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln12 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln13 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln14 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln15 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln16 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln17 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln18 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln19 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln20 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln21 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln22 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln23 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln24 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln25 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln26 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln27 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln28 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln29 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln30 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln31 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln32 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln33 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln34 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln35 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvln36 vss varln vss vwell sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* coupling, one mim per group and side
* about 350 fF on the upper group and 600 fF on the lower, each scaled with its 36 units so the gate
* swing stays, set about 8 % of continuous range in code 7 with one band step left over at ff
xccup dp varup sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xccun dn varun sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xcclp dp varlp sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
xccln dn varln sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3

* gate bias, 6 kohm per group
* each group's loss and its vtune settling stay near those of the single 3 kohm group they replace
xrvup vvar varup vss sky130_fd_pr__res_high_po w=0.5 l=8
xrvun vvar varun vss sky130_fd_pr__res_high_po w=0.5 l=8
xrvlp vlow varlp vss sky130_fd_pr__res_high_po w=0.5 l=8
xrvln vlow varln vss sky130_fd_pr__res_high_po w=0.5 l=8

* band bank, binary weighted, a higher code adds capacitance
* one unit is a 5.3 um mim on each drain, about 1.5 % of frequency, so the eight bands cover the
* 10 % that the corners move the tank; the switch sits between the two plates
* 10 um of switch per unit keeps its series loss out of the tank budget in the lowest band
* off nodes are pulled to vvar, so their swing stays above vss and no switch turns on; the pull-ups
* conduct only while their switch is off and the pull-downs only while it is on, so vvar gives no dc
* a band change must move its nodes within a cycle or two: a half-on switch of the larger bits
* loads the tank enough to stop the class-c oscillation at ss
* pull-downs of 2 um per unit empty an on-going node at once, and carry no swing once it is on
* pull-ups scale with the bit, about 12 kohm per unit, and load an off node's swing by a few percent
* bit 0
xcb0p1 dp bka0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xcb0n1 dn bkb0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xsw0 bka0 band0 bkb0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xpu0a bka0 band0 vvar vvar sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu0b bkb0 band0 vvar vvar sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd0a bka0 band0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd0b bkb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1
xcb1p1 dp bka1 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xcb1p2 dp bka1 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xcb1n1 dn bkb1 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xcb1n2 dn bkb1 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xsw1 bka1 band1 bkb1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
xpu1a bka1 band1 vvar vvar sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpu1b bkb1 band1 vvar vvar sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd1a bka1 band1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd1b bkb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 2, in two halves of two units: the early half on band2, the late half on band2d, which rises
* about 8 ns after band2 and falls with it (rhoca_bias); four units switched in at once take a
* fifth of the class-c swing, more than the weakest state at ss, -40 C rides out
xcb2p1 dp bka2 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xcb2p2 dp bka2 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xcb2n1 dn bkb2 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xcb2n2 dn bkb2 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xsw2 bka2 band2 bkb2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
xpu2a bka2 band2 vvar vvar sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpu2b bkb2 band2 vvar vvar sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd2a bka2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd2b bkb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb3p1 dp bka3 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xcb3p2 dp bka3 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xcb3n1 dn bkb3 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xcb3n2 dn bkb3 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xsw3 bka3 band2d bkb3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
xpu3a bka3 band2d vvar vvar sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpu3b bkb3 band2d vvar vvar sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd3a bka3 band2d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd3b bkb3 band2d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fixed capacitance across the drains, 3.1 um so that code 7 at vtune 0 stays where the 34-unit
* groups put it while the larger groups add range above it (tank bench at tt, ss and ff)
xcfp dp dn sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcfn dn dp sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* 2f0 return for the varactor wells
* the tail's pulses drive the tank's common mode at twice the tank frequency into the wells; 6.8 pF
* (4.8 ohm at 4.9 GHz) leaves the stand-in's shift at 0.025 % of frequency or less, and the pin's
* time constant behind the loop filter's 1 kohm lets a 0.3 V vtune step settle within 100 ns
* mim, because a mos capacitor on the wells depletes at low tune
* the m3_2 is stacked over an m3_1 of the same size
xcr1 vwell vss sky130_fd_pr__cap_mim_m3_1 w=38 l=44.4
xcs1 vss vwell sky130_fd_pr__cap_mim_m3_2 w=38 l=44.4
* two 234 ohm resistors, about 117 ohm, keep the return local and put its pole near 200 MHz,
* far above the loop bandwidth
xrr1 vtune vwell vss sky130_fd_pr__res_high_po w=2.85 l=0.8
xrr2 vtune vwell vss sky130_fd_pr__res_high_po w=2.85 l=0.8

.ends rhoca_core
