.subckt rhoca_delaygen pd restart done done_b vdd vss

* gated ring
xnor_pa stack1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, wide to match the nmos
xnor_pb stack2 done stack1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, wide to match the nmos
xnor_pc ring1 ring3 stack2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, wide to match the nmos
xnor_na ring1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long gate keeps the ring under 1 ghz
xnor_nb ring1 done vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long gate keeps the ring under 1 ghz
xnor_nc ring1 ring3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long gate keeps the ring under 1 ghz
xring2_p ring2 ring1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced edges for a near 50% pump duty
xring2_n ring2 ring1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long gate keeps the ring under 1 ghz
xring3_p ring3 ring2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced edges
xring3_n ring3 ring2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long gate keeps the ring under 1 ghz

* pump and rc
* ring2 rests high whenever the ring is stopped, so the switch is off in reset and after done
xpump pump ring2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on resistance well below the poly resistor
xrpump pump rect vss sky130_fd_pr__res_high_po w=0.35 l=158
xcrect rect vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* reset and keeper
xreset rect pd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ overrides the keeper within a few hundred ps
xrestart rect restart vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as xreset, the restart block re-arms the ring as pd does
xkeep rect trig_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong, lifts rect fast to close the snap loop

* schmitt trigger
* rect ramps at only 20 to 40 mV/ns, so a plain inverter here gave done edges of several ns
xst_p trig_b rect vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, loses quickly to the nmos stack
xst_n2 trig_b rect trip vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack sets the upper threshold with the feedback device
xst_n1 trip rect vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack sets the upper threshold with the feedback device
xst_fb vdd trig_b trip vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ hysteresis near 0.7 vdd for a clean snap

* output inverters
* pfets use l=0.18 because at l=0.15 they leak about 57 nA/um at ff and 85 C
xdone_p done trig_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 30 fF load under 0.3 ns
xdone_n done trig_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 fF load under 0.3 ns
xdone_b_p done_b done vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 30 fF load under 0.3 ns
xdone_b_n done_b done vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 fF load under 0.3 ns

* wire estimates
cw_pd pd vss 3f
cw_done done vss 5f
cw_done_b done_b vss 5f
cw_rect rect vss 2f
cw_ring1 ring1 vss 1f

.ends rhoca_delaygen
