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
At every corner the swing after the hand-over is 7 to 10 % below the start-up swing (wake runs
of the signoff run), where the technique should make it larger. Raising the start-up bias from
0.85 to 1.3 V in core runs with ideal bench bias left the start-up swing within 5 %, so the
start-up phase is not voltage-limited at this tail current. With an ideal 4.4 mA tail the swing
after the hand-over was 4 % above the start-up swing, which puts the cause on the tail device:
its current falls 11 % as its drain drops from 0.6 V in start-up to 0.25 V in class C. A tail at
l = 0.5 still lost 8 %. This is not fixed and stands in the pending list.
