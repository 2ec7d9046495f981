.subckt rhoca_buf in out pd hold vdd vss

* input coupling
xcouple gate in sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ met3 bottom plate (c1) on the tank side
cwire_in in vss 2f $ wire estimate, drain to buffer, bottom-plate parasitic included

* self-biased stage
xfeedback amp gate vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 50 kohm
xhead1 head1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.2 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ l=0.2 for low off-state leakage, wide so the pull-up loses little
xp1 amp gate head1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ shortest lvt pfet, twice the nfet to center the trip point
xn1 amp gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ small, its gate is the load seen by the tank
xclamp amp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a static level only

* Miller neutralization. The gate capacitance of this device carries the
* in-phase swing of stage2 back to gate and cancels most of the supply-dependent
* Miller part of the input capacitance, which would otherwise push the VCO.
* A larger device flattens the input capacitance further but adds hysteresis,
* which costs sensitivity at small drain swing.
xneutral stage2 gate stage2 vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ balances input-capacitance slope against hysteresis

* replica stage
* The header replica is always on. It keeps the trip point equal to that of the
* self-biased stage, so the duty cycle stays near 50 % over the corners.
xhead2 head2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ replica of xhead1 at two thirds
xp2 stage2 amp head2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of xp1 at two thirds, light load on amp
xn2 stage2 amp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica of xn1 at two thirds, light load on amp

* output chain
xp3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.18 because it is off with full vds in power-down
xn3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small first step of the taper
xp4 stage4 stage3 head4 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ taper of two, 2.4 rather than 2 makes up for the series header and keeps the duty cycle
xn4 stage4 stage3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper of two
xp5 out stage4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ l=0.18 because it is off with full vds in power-down, width for equal edges
xn5 out stage4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the divider input and wire
cwire_out out vss 4f $ wire estimate, buffer to divider

* power-down level
* hold high cuts the pull-up of stage4 and pulls stage4 low, which holds out high
* the top level ties hold to vss in one buffer and to pd in the other, because
* equal levels on outp and outn leave both latches of the divider transparent
xhead4 head4 hold vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ wide to add little series resistance, l=0.18 because it is off with full vds in power-down
xhold stage4 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a static level only

.ends rhoca_buf
