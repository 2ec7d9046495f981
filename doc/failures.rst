Design failures
===============

Each entry gives what failed, its cause and the fix. Runs are schematic runs at the corner named.

Varactor quality factor near 1
------------------------------
A single 500/0.5 pfet_01v8 varactor per side gave a tank resistance of 190 ohm instead of about
600 ohm (AC run of the passive tank at tt). The kit model uses ``rbodymod = 1``, whose body
resistances are fixed per instance, so the accumulation charge of a wide device flows through
tens of ohms and its Q falls as 1/W (1.3 for 500 um, 63 for 10 um). The varactor is now built
from repeated 10/0.5 units, each with its own body network.

Start-up bias too low for the first pair
----------------------------------------
With an 80/0.15 pair and the gates at 0.9 V the core did not start at tt, because the pair could
not carry the tail current with the tail in saturation. The start-up replica now sets about
1.0 V at tt (0.93 to 1.07 V over the corners), one pair device at the start-up current density
above 570 ohm of tail headroom.

Class-C swing collapsing after the hand-over
--------------------------------------------
With 1 pF of gate coupling and an 80/0.15 pair the oscillation died within 30 ns of the
hand-over at tt. The gate kept only about 83 % of the drain swing and its waveform flattened at
the top, so the gate peak at vref left the tail in triode, and less tail current gave less swing.
The gate feed is now 3 pF with 3 kohm (tau about 9 ns), the pair 320/0.15 and the tail 4.0 mA
(36 units of the mirror), which holds the class-C swing at ss, -40 C, 1.62 V.

Squegging with a large tail capacitor
-------------------------------------
At ss, -40 C, 1.62 V the class-C swing first settled and then grew while the tail node drifted
down, until the oscillation stopped 60 to 150 ns after the hand-over. The run died sooner with
10.8 pF on the tail and later with 7.2 pF, and stayed settled for 300 ns with 3.6 pF (core runs
with ideal bench bias). The tail capacitor is now 3.6 pF.

ibias switch that could not pass the mirror level
-------------------------------------------------
An nfet in series with the ibias pin, gated by pd_b, could not pass the 0.78 V diode level from
a 1.62 V gate at ss, -40 C. The pin rose to its compliance, the mirror got half its current and
the start-up replica starved. The switch is now a pfet with its gate on pd, and the pmos mirror
of the start-up current was widened (80/0.5 and 160/0.5) so its diode stays near 0.9 V. With
its gate at vss the pfet needs about 1.1 V on the pin at ss, -40 C, which left the bench's pmos
source near its compliance: a 10/0.18 switch let the pin current fall to 94 uA and the class-C
swing at ss to 0.65 V. The switch is 40/0.18, with the pin near 1.17 V and 102 uA from the
bench source at that corner.

Tuning curve folding at the top of the range
--------------------------------------------
The varactor bench found the large-signal capacitance rising again near vtune 1.5 V with vvar
1.1 V, because the negative swing of the varactor gate reached inversion. vvar was raised to
1.45 V and the coupling capacitor cut to 2.6 pF against 44 units per side, which holds the
varactor swing near 0.5 V and its peak gate voltage at 1.96 V. A 6 fF rise from 1.7 to 1.8 V
remains at 85 C and is listed as pending.

Delay generator edges and leakage
---------------------------------
A plain inverter on the rectifier node gave done edges of 1 to 10 ns, because the node ramps at
only 20 to 40 mV/ns. A Schmitt trigger with the keeper on its output now squares it up. pfets at
l = 0.15 leaked about 57 nA/um at ff, 85 C, so the delay generator and buffer use l = 0.18 for
every pfet that is off with full drain voltage.

Buffer and divider at ss, -40 C
-------------------------------
pfet_01v8_lvt has no model below l = 0.35, so the self-biased stage uses l = 0.35 pfets. The
first divider failed at 2.8 GHz at ss, -40 C with ideal clocks, and a 31 to 35 % buffer duty
cycle let it race. The reset moved into a NAND in the master, the divider nfets became lvt, and a
replica header in the buffer's second stage brought the duty cycle to 47 to 54 %.

Class-C swing no larger than the start-up swing
-----------------------------------------------
With the start-up replica near 1.0 V the swing after the hand-over was 7 to 10 % below the
start-up swing at every corner, where the technique should make it larger. With a tail
capacitor the pair runs close to class C in both phases, so the gate bias only decides whether
the pair reaches triode at the drain trough and where the tail node sits. The 13/0.3 tail unit
also lost 11 % of its current as its drain fell from 0.6 V in start-up to 0.25 V in class C.
Core runs with bench bias at tt, ss and ff then showed the two levers. A tail at l = 0.6 keeps
its current as the tail node falls, and a start-up bias at vdd puts the pair in triode at the
trough, so the start-up swing is set by the supply while the class-C swing is set by the
current. The replica was replaced by a pull-up of vbias to vdd during start-up, the tail became
30 units of a 39/0.6 mirror (3.3 mA), and the swing after the hand-over is now 8 to 22 % larger
than before it (wake runs, extracted core).

vref loaded through the start-up replica
----------------------------------------
The replica diode stayed on vbias after the hand-over and in power-down, so the vref pin
carried 20 uA at ff in power-down and vbias sat 45 mV below vref in class C. Removing the
replica with the change above leaves vbias with no DC path. The power-down figure now counts
every pin, and the vref pin reads about 4 pA at ff.

Slow hand-over at ss, -40 C
---------------------------
With vbias starting from vdd, the standard-threshold transmission gate went weak at ss, -40 C,
1.62 V while vbias passed 0.7 to 0.9 V, where neither device has overdrive, and vbias settled
with a 40 ns time constant. The gate is now lvt (20/0.15 and 20/0.35), which only leaks in
start-up with vdd across it.

lvt ibias switch leaking in power-down
--------------------------------------
An lvt pfet in series with the ibias pin lowered the pin to 0.9 V at ss, -40 C, but leaked
5.7 uA from the pin at ff, 85 C in power-down (pd bench), over the 2 uA row. The switch is a
standard 120/0.18 pfet, which holds the pin near 1.1 V at ss, -40 C and leaks about 10 nA.

Frequency of the drawn core
---------------------------
The first extracted core ran 6 % below its schematic at tt (2.41 against 2.56 GHz at mid
tune). Magic's wiring adds about 90 fF per drain to ground and to the tail, and about 110 fF
between the plates of each coupling capacitor pair. The coupling capacitors were cut from
25.5 to 23 um on a side, which put mid tune at 2.47 GHz at tt. The lowest frequency at ff then
sits just under 2.45 GHz, so the tt centre can't reach 2.50 GHz without losing the bottom of
the band at ff.

Slow settling of the class-C tail node at ss
--------------------------------------------
With the extracted core at ss, -40 C the tail node still fell 10 mV in the last 10 ns of the
200 ns osc run, because vbias settles from vdd with a time constant near 30 ns after a
hand-over at 80 ns. osc and push refused the figure, as they should. Both benches now run to
250 ns.

Extracted core too slow to simulate
-----------------------------------
Magic writes every finger as its own device, about 400 MOS instances, and the whole-circuit
transients ran 2.5 to 3 times slower than on the schematic. layout/merge_fingers.py regroups
the nfet fingers that share their nets into one device and the varactor fingers two at a time
into the schematic's units, keeping every extracted capacitor. osc at tt gave the same frequency
within 0.1 % and 2.6 % less amplitude, in less than half the time.

Tuning curve fold at 85 C
-------------------------
With vvar at 1.45 V the large-signal capacitance rose again by a few fF between vtune 1.7 and
1.8 V at 85 C at every process. With the smaller coupling capacitor the varactor swing dropped,
which left room to raise vvar: at 1.52 V the fold is gone at tt, ss and ff at both temperature
ends, and the peak gate voltage is 1.95 V (varactor bench, extracted core).

Repeated transients keep the inductors' state
---------------------------------------------
In one ngspice run, a second tran of the driven core gave 1.702 pF per drain where the first gave
1.649 pF at the same drive, and an operating point after a transient put the drains at -0.07 V
with the inductor's centre tap at vdd. ngspice carries the inductors' transient state into the
later analyses. The model bench's decks now reload the circuit (reset) before every further
point, and the pn bench reloads it after its transient, which changed its estimate. The varactor
bench loops its transients over a core with no inductor, and gave the same capacitances with and
without the reload (tt, 85 C, one run each). The push bench already reloads between its supplies.

Phase-noise bench on an old tail mirror
---------------------------------------
The pn bench still fed the tail from a 13/0.3 mirror diode of the first circuit, so its tail ran
near 5 mA instead of the macro's 3.3 mA. It now uses the 39/0.6 diode of rhoca_bias, and its tank
term reads -127.8 dBc/Hz at tt.

Model capacitance with vtune at an ideal source
-----------------------------------------------
The first driven runs of the core held vtune at an ideal source and gave 1.597 pF per drain at tt
and 0.8 V, which with the buffer and the wiring predicts 2.506 GHz against 2.452 GHz in the whole
circuit. The whole circuit with its vtune pin tied to an ideal source ran at 2.493 GHz, so most
of the gap is the loop-filter stand-in. In class C the tail's current pulses put a second
harmonic common mode of about 0.18 V on the drains, which reaches the varactors and, through the
5 pF on vtune, changes their fundamental capacitance by about 50 fF per drain. The model bench
now drives the core with its inductor (common mode left free), its bias block and the bench's pin
impedances, and reads 1.645 pF at 0.8 V. The datasheet states the vtune pin's requirement.

Integration error of the fundamental
------------------------------------
With 5 ps steps, the fundamental current of the driven core read 1637 to 1654 fF over windows of
five periods, a beat between the step and the period. With 1 ps steps it read 1645 fF within
1 fF. The drive frequency is now a whole number of periods in a 10 ns window of 2000 steps, over
which the beat cancels to 0.05 %.

Band change stopping the oscillation
------------------------------------
In the first tune bench on the drawn core the change from code 3 to code 4 stopped the class-C
oscillation within 2 ns at tt and at ss, and the restart path brought it back about 25 ns later.
The bank's pull devices were weak (0.42/2 pull-ups, 0.42/0.5 pull-downs), so an on-going bit's
nodes stayed near vvar with its switch half on, and an off-going bit's nodes sat near vss while
their swing turned the switch on again. A half-on switch of bit 2 loads the tank about as much as
the tank's own loss. The pull-downs are now 2 um per unit at l = 0.15 and the pull-ups scale with
the bit at l = 0.3, and a core run at tt and ss switching between codes 3 and 4 three times kept
its swing within 15 % at every change.

Slow settling of a vtune step
-----------------------------
After a 0.3 V step of vtune the frequency crept for more than 40 ns. The step moves the varactor
gates only by the coupling ratio at first, and the rest arrives as the gates relax through their
bias resistors (3 kohm with about 3.4 pF) and as the charge they push into the vvar pin drains
through its 1 kohm. Bias resistors of 1.7 kohm (about 6 ns) were tried, but their loss let the
class-C swing at ss, -40 C collapse at vtune 0 in code 4 (a 250 ns osc run on the drawn core,
where 3 kohm held 0.63 V), so they stay at 3 kohm. The tune bench stiffens vvar to about 50 ohm
and holds its windows after a vtune step for 35 to 90 ns.

Class-C collapse on a fast vtune swing at ss
--------------------------------------------
With the tune bench's driver moving vtune from 1.8 V to 0 V with a 10 ns time constant, the
oscillation stopped at ss, -40 C on the drawn core in code 7 and again in code 0, and the
restart path brought it back after about 45 ns. The wells pull the varactor gates down, the
coupling capacitors pass part of that to the drains' common mode and the gate feed to the pair's
gates, which sit below threshold in class C. The same swing in a core-level run 150 ns after the
hand-over, before the class-C bias had settled, did not stop it. A loop filter does not move vtune
at that rate, but the margin is thin. The tune bench then changed codes in gray order, let vtune
fall only once and held a window on for 240 ns past a restart. At ss the oscillation at 0 V in
code 4 still stopped after the fall and, re-armed, collapsed again after each hand-over, with
the varactor bias at 1.7 kohm and at 3 kohm alike, while a clean wake-up at 0 V in code 4 held
0.63 V with 6 mV of tail headroom. The tune rows at ss are listed as pending with the operating
point's margin.

Differential measure in a control script
----------------------------------------
ngspice rejects ``meas ... when v(xdut.dp,xdut.dn)=0`` with hierarchical nodes in a control
script. The tune and pn benches measure a vector made with ``let`` instead.

Tune windows counted on a dying class-C point
---------------------------------------------
The tune bench accepted a window once done had been high for 100 ns with more than 1 V of
differential swing. At ss, -40 C, after each re-arm and hand-over, vbias settles from the
start-up level towards vref, the swing sinks by about 1.5 % in 15 ns and class C dies 150 to
200 ns after the hand-over; a window read in that time gives a frequency of a state that does
not last. The 240 ns extensions past a restart made the ss run about 1,300 CPU seconds and still
gave no value. A window now counts only if the restart has not fired since it opened, done is
high, vbias is within 10 mV of vref, the swing is over 1 V and has drifted less than 1 % over its
last 20 ns, and the frequency is settled; a window that fails is held on for 40 ns at most three
times (no window at tt or ff needed more than two), and a restart gives it up at once. At ss the bench now reports which codes hold at both
ends and the restart count instead of a frequency from a collapsing state; the collapse itself
is finding 39 of the design review and belongs to the tank's repairs.

Power-down pulse stopping ngspice at tt
---------------------------------------
A 10 ns pd pulse from 51.2 to 61.2 ns (pd source corners at 51.0, 51.2, 61.2 and 61.4 ns) stopped
ngspice at tt with 'timestep too small' at 61.2 ns, the start of the pulse's second edge. The node
named in the message changed from run to run (the divider's reset source, the body node of the
hand-over switch, the start-up inverter, the supply source), and every circuit node was inside the
rails and still at that moment. The run stopped in the same way with the edge five times slower,
with gear integration, without the divider load, and with the edge moved to 60.9 or 61.5 ns. It
ran through with the bench's tank noise source removed, and with the edge moved by 5 ps to
61.205 ns. The cause is the noise source (trrandom, a new value every 10 ps): a pwl corner that
falls on its 10 ps grid gives two breakpoints a rounding error apart, and the step between them
is too small for ngspice. No circuit node is at fault. The same pulse at ss had run through in
the stress run that found the stop, which was not repeated here. Bench sources keep their corners off the 10 ps grid
(odd picoseconds), and a bench run that stops fails its rows.

CI over its CPU budget
----------------------
The clean-clone CI on commit 02699a3 took 11,681 CPU seconds on an idle 8-core machine against
the 10,000 budget, where the same benches had taken 8,749 on 7464a52. Every bench ran 25 to 50 %
longer than in that run, so the machine was slower, and the budget had no room for it. The
biggest costs were the tune runs (2,405 s, of which about 1,150 at ss in windows that never
count), the wake runs (2,157 s over nine), the drawn core's runs (1,701 s over five, two of them
the same ss, -40 C run) and the model bench (about 1,500 s, mostly block runs that remake
parameters which are committed anyway). The model row now runs the committed parameter set of
its corner against the whole circuit, and the block runs moved to a bench of their own that
`make model-params` runs. The drawn core's run ends at 200 ns instead of 300 ns (the amplitude
and symmetry at ss, -40 C moved from 0.811 to 0.814 V and from 0.0088 to 0.0096 %). The tune bench holds an unsettled
window at most three times instead of five. A wake run shortened from 500 to 430 or 470 ns
left the tail not settled at ss before the end of a wake-up, so it stays at 500 ns.

The tank's repairs brought the budget back over (12,557 CPU seconds on 72b4d64, 11,923 on
9393e1b). In the tune bench most of the time went into held windows and the two vtune steps
across the whole range, so it now goes to the top ends after the search, down the chosen band's
curve and then along the other codes' bottom ends, and holds a window in 10 ns steps instead of
40 (1814 to 1209 ns at tt). The wake, push and restart runs end once their waveforms have settled
as their measures judge them, at half the bounds; a fixed shorter wake run had failed at ss, and
the settle-driven one still runs its full length there. Ending the push run at 1.62 V with a
ramp to 1.98 V, in place of a second wake-up, read 10.1 MHz/V at ss against 12.7 from two wake-ups,
because 110 ns after the ramp the frequency was still 1 MHz short, so the push bench keeps its
two runs. The ngspice options klu and bypass were tried on a 40 ns osc run: klu was within the
runs' noise, and bypass took 30 % off but moved the frequency from 2.496 to 2.384 GHz. The clean-clone
CI on 3b03690 then printed 12,538 CPU seconds, on a machine that ran the unchanged osc runs 42 %
slower than the 9393e1b run did, and the rerun on 7b457f4 printed 12,242 (osc runs 31 % slower),
so ci_budget stays pending.

Class C lost when bit 2 switches back on at ss
----------------------------------------------
In the weak bench at ss, -40 C the steps 7 to 6 to 7 and 7 to 5 to 7 pass, but about 5 ns after
band2 rises again (code 3 back to code 7) the tail node falls from 0.18 V to zero and the swing
collapses. The bank's off nodes of bit 2 sit at vvar (1.3 V) and are pulled to vss as the bit
switches on, which steps the drains' common mode down through the bank's capacitors and the gates'
through the gate feed, while the tail's headroom in code 7 is only 55 mV there. vtail's 18 mV dip
follows the tail node through the tail device's gate-drain capacitance. The same step passes at
ss, 85 C, at tt and at ff. The first version of the weak bench ended 30 ns after the last
step, before a restart could fire, so the row band_step_swing was added beside weak_restarts.

Correction, from a second look at the runs: the common-mode kick is not the cause. In weak runs
at ss, -40 C on the schematic core (commit ba04068) the drains' mean moves by under 10 mV at the
step, yet the differential swing falls from 1.96 to 1.51 V within a nanosecond as the four units
of bit 2 switch in together: the charge that their off nodes carried is shared away and about
12 % of capacitance arrives at once. The schematic core has 121 mV of headroom there and recovers
in about 5 ns; the extracted core has 55 mV, and the tail node runs to zero. Pulling the off nodes
to vlow instead of vvar, which halves their level shift, moved vtail's dip on the schematic from
5.6 to 6.9 mV, so it was dropped. Fix (second attempt): bit 2 is two halves of two units, the late
half on band2d, which rhoca_bias raises 10 to 18 ns after band2 (bandlate bench) and drops with it.
Each half takes about as much swing as bit 1, whose step passed. On the extracted core the weak run
at ss, -40 C then gave a 3.8 mV dip, a lowest swing of 0.70 V and no restart (weak run on branch
bank-split, commit 456afa0).

Model amplitude grid too small
------------------------------
With the tail that follows the band code the class-C swing at tt and ff in the nominal band rose
above the model bench's largest drive of 1.0 V, and the parameter runs stopped with 'net
conductance still negative at 1.000 V'. The drive grid now reaches 1.15 V.

vtune step one nanosecond over its row
--------------------------------------
With the return cut from 40.5 to 10.2 pF the pin's own time constant behind the stand-in fell
from about 51 ns to about 11 ns, yet a 0.3 V step of the stand-in's source at tt still took
101 ns to settle within 1 MHz (vstep bench, row at most 100 ns). The 51 MHz step settles with a
time constant near 26 ns: each vtune step pushes charge through the varactor gates into vvar's
1 kohm and 20 pF fixture source, and vvar's recovery sets the tail. It stays pending after this
first attempt. A later vstep run at tt with the node voltages saved (commit c0d6324) showed that
cause wrong: vvar moves by 8 mV at most, and vtune itself settles with a time constant near 22 ns,
the stand-in's 1 kohm against its 5 pF, the 10.2 pF return and the varactor wells, so the return's
size sets the tail.

Held tune windows from seven-digit crossing times
-------------------------------------------------
The tune bench held settled windows for 40 to 120 ns: at tt 880 of its 2094 ns were holds
(tune run at tt on commit c0d6324). ngspice's meas keeps seven significant digits, so two
absolute zero-crossing times near 1.4 us differ only to 1 ps, and eight periods' frequency from
them moved by up to 0.8 MHz against the 0.5 MHz creep bound while the waveform written at fifteen
digits crept by 0.003 MHz. Each span is now one trig/targ measure, whose difference keeps its
own seven digits.
