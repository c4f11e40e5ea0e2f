Design failures
===============

Each entry gives what failed, its cause and the fix. Open entries say so.

LNA output below its headroom floor
-----------------------------------
With 1:20 PMOS mirrors and the HBT currents matched to them, lnaout sat at
c1 plus the small current through R_F2 times R_F2, about 0.81 V at
slow_cold, below the 0.9 V needed by the mixer input and the Q2 source.
The mirrors were changed to 1:14 (140 uA into c1) and 1:32 (160 uA into
lnaout), so that about 55 uA flows through R_F2 and lifts lnaout to 0.93 V
while Q1 and Q2 keep 194 and 102 uA.

LNA noise figure above its 2.5 dB target
----------------------------------------
The first cut (R_F1 2.5 kohm, R_E2 250 ohm) gave 3.8 to 3.9 dB. The noise
budget had left out the second stage (R_F2, R_E2 and the Q2 source) and the
4:1 voltage division at the matched input, which makes R_F1 count about
twice its 500/R_F1. Gain was moved into the first stage (R_F1 3.97 kohm,
R_E2 595 ohm, Q2 five times the Q1 area), which brought the block alone to
3.43 dB and the chain's bench to 3.52 dB at tt. The second stage was then
reworked (see the entry on its noise below), which gives 2.52 dB at tt on
the schematic and 2.49 dB on the extracted LNA.

LNA reference pins too low at slow_cold
---------------------------------------
With 150 mV of source degeneration and 1 uA/um in the PMOS diodes, ib1 sat
at 0.27 V at slow_cold, below the 0.3 V that the bias block's sinks need.
The degeneration was cut to 110 mV and the density to 0.63 uA/um, which
gives 0.355 V.

Q2 base swing at slow_cold
--------------------------
At slow_cold Q2 falls to 78 uA while its signal current stays near 38 uA,
so its Vbe swings 0.48 Vt at -46 dBm against the 0.4 Vt target. A variant
with 40 Q2 units and R_E2 568 ohm reaches 0.39 Vt but costs 20 uA, 44 HBT
instances and a larger gain spread, and was not taken. Q2 has since become
ten units on 350 ohm for noise, and its swing has not been measured again.
This entry is open.

Chain gain above its budget
---------------------------
The LNA was sized against an estimated mixer input of 2 pF in series with
4 kohm. The mixer's real input is lighter, so the LNA gives 18.5 dB instead
of 17 dB at tt, and the chain reached 23.03 dB at tt and 23.61 dB at
fast_hot, above the 22.8 dB top of its budget. After the noise rework, the mixer's new degeneration, the fold's high-pass
and the rppd replica it reaches 22.97 dB at tt, 23.44 dB at fast_hot and
24.03 dB at the fast, cold, 1.5 V crossing, with the LNA extracted. The 20 dB limit and the compression limit are still met, but
the extra gain costs compression headroom. Taking the top down by 1.8 dB
would leave the slow, hot, 1.3 V crossing (21.42 dB) under the 20.8 dB
bottom of the budget, because the spread over the crossings is 2.6 dB
against a 2 dB budget. This entry is open.

Mixer gain 1.3 dB low in the first cut
--------------------------------------
With a 780 ohm folding resistor, a 6 kohm IF load and 50 ohm of RF
degeneration, the current lost in the fold and the fixed 600 ohm load left
the mixer 1.3 dB short. The folding resistor was raised to 1.1 kohm, the
load to 10 kohm with a 17:1 PMOS bleed carrying Q4's DC, and the RF
degeneration cut to 40 ohm.

LO feedthrough at ifout
-----------------------
About 0.1 V of LO at ifout added to the IF swing and pushed Q4 toward
saturation. A 3 pF cap_cmim from ifout to ground shunts it, which costs
under 0.05 dB at 10.7 MHz.

Mixer compression
-----------------
Q3 is modulated about 80% at -46 dBm while its bypassed DC degeneration
holds its average current, so the mixer alone compresses 0.40 to 0.64 dB
at 35 mV peak. More unbypassed degeneration cut this only to 0.39 dB and
cost 1.2 dB of gain. More Q3 current is the remaining fix. Q3's RF
degeneration has since been raised to 316 ohm for the gain at the hot end,
and the mixer's own compression has not been measured again. This entry is
open.

Mixer tail current low
----------------------
With L = 0.5 um the tail NMOS lost 3% of its current to channel-length
modulation, because the diode runs at about 0.85 V of Vds and the tail at
0.24 to 0.5 V. The tail was made 22 units instead of 20.

Bias cores starting late in the supply ramp
-------------------------------------------
The start nodes were pulled up only by weak PMOS devices, which conduct once
the supply passes their threshold, so the stable core started near 1.2 V of
supply. Q3 then turned on while vcc passed 1.3 V, and the step of the
switching-pair emitters coupled through the 10 pF folding capacitor lifted
the folding node above vcc. Q3's Vce reached 1.42 V at tt. A 0.5 pF kick
capacitor from vcc to each start node now turns the start NMOS on from
about 0.7 V of supply, and the stable core's outputs reach half their
current near 1.0 V. Q3's Vce peaks at 1.15 V at tt.

LO ripple read as unsettled bias
--------------------------------
The tail, bleed and Q3 currents carry LO ripple larger than 2% of their
value, so the start-up check found them never settled. Every bias current
is now averaged over one LO period before it is held to its band.

Slow transient benches
----------------------
The conversion bench took 5 min 17 s of CPU time at tt with reltol=1e-4
and a 40 ps step limit, which would put the sign-off far over its time
budget. With reltol=1e-3 and a 100 ps limit it takes about 2 min, and the
conversion gain moved by 0.013 dB.

DFT window before the first saved sample
----------------------------------------
The transient saved data from 1 us and the window opened at 1 us, but the
first saved point fell just after it, so the window read as outside the
data. Saving now starts at 0.99 us.

Phase margin of a loop in phase lead
------------------------------------
The second LNA loop rises through 0 dB at about 2.6 MHz with its phase
ahead of zero, and the margin read 235 degrees as 180 plus the phase. The
margin is now measured to the nearer of -180 and +180 degrees, which gives
125 degrees there.

Supply current read as a bias current
-------------------------------------
Once every current was read from a net, the mixer's supply current stood in
for the bleed and tail devices. It took 3.9 us to settle at tt, because it
carries the charging current of the bench's 220 pF IF coupling capacitor
through the 10 kohm load. The bleed is now read as the drop on its own
reference resistor (sink_source), which settles with the other stable
currents.

npn unit texts stripped for Magic
---------------------------------
The npn13G2 unit cell was first written without any of the PCell's text
labels and pins, so that the flat extraction would not join every unit's
terminals by name. The kit's DRC deck finds the transistor by the texts
npn13G2 and E and by the emitter's Metal2 pin, so every unit failed nSDB.e
and CntB.h1. The unit generator now keeps those three and strips the rest.
Magic ignores the kept texts, and the units still extract with separate
terminals.

Minimum-area and spacing rules in the drawn blocks
--------------------------------------------------
The first drawn bias and LNA failed DRC on isolated 0.3 um via pads (M2.d,
M3.d, 0.144 um2), on notches where 0.4 um pads met 0.3 um tracks (M3.b), on
the long start-up PMOS with a gate contact on one side only (pSD.i, pSD.i1),
on an ntap strip 0.2 um from the nwell edge (NW.e), on rings 0.3 um from the
npn cells (pSD.b), and on a 1.2 um TopMetal1 tab (TM1.a). Pads are now
0.4 um, tracks and gate buses 0.4 um, the start-up PMOS has gate contacts on
both sides, the ntap strip stands 0.4 um inside the well, the rings stand
0.4 um off the npn cells, and the MIM tabs are 1.8 um wide.

EXTBlock shapes of neighbouring rppd strips
-------------------------------------------
EXTBlock is added to the GDS 0.2 um around each rppd body. Strips 0.48 um
apart left EXTBlock shapes 0.08 um apart (EXTB.b), and strips 0.75 um apart
left notches against pSD (EXTB.c). The strips of one resistor are drawn
0.38 um apart, so that their EXTBlock shapes merge.

LNA connections found by LVS
----------------------------
The first drawn LNA left the source nets sp1, sp2, sr1 and sr2 open, because
the Metal3 link from each source bus stopped short of the first resistor
strip, and R_E2 reached ground only through its own guard ring, that is
through the substrate. The links now run to the first strip, and R_E2 has a
Metal2 wire to the row's ring.

Extracted blocks slow every transient
-------------------------------------
With the bias and the LNA extracted, the conversion bench took about 2.5
times as long for each time point as on the schematics. Over 1.2 us at tt
(195.7 s), leaving out the shorted dummies saved 37 s, merging the MOS
fingers back into one device each saved a further 63 s, and dropping every
wire capacitance saved about 30 s. Magic's generator extracts each finger
as its own PSP device, and the drawn blocks held 166 PMOS devices against 15
in the schematics. The transient decks now use KLU, which took the same run
to 131.4 s and gave the same conversion gain to 0.0001 dB on the schematic.
The MOS rows are drawn with fewer, wider fingers (the bias's 118 MOS devices
became 75, the LNA's 63 PMOS became 34). The step limit was not raised,
because 200 ps moved the conversion gain by 0.18 dB.

LNA second stage noise
----------------------
R_F2 (2.66 kohm) loaded c1 so heavily that the first stage gave only
16.5 dB, and every noise current at lnaout was referred through it, so
R_F2, R_E2 and the Q2 source added 0.48 of the source's noise. R_F2 was
raised to 6 kohm, Q2 cut to ten Nx=2 units with R_E2 at 350 ohm, and the
sources set to 1:17 and 1:28 so that only 28 uA flows through R_F2. The
second stage now adds 0.11 of the source's noise (``make noise``), and the
noise figure at tt is 2.53 dB on the schematic. The LNA gives 28.6 dB, and
the mixer's degeneration takes the chain gain back. Three earlier attempts
gave 2.66 dB (R_F2 5.5 kohm, 1:16), then the same with the rsil replica
resistor, then 2.54 dB (mixer units at 3.36 kohm) with the hot, slow,
1.3 V gain down at 20.96 dB.

lnaout lifted by a light R_F2
-----------------------------
A 10 kohm R_F2 with the old 1:32 Q2 source put lnaout at 1.21 V and left
the source PMOS with 0.09 V, because the current that Q2 does not take
must flow through R_F2. The Q2 source now carries Q2's current plus the
28 uA that lifts lnaout to 0.91 V.

Conversion gain low at slow process, hot and low supply
-------------------------------------------------------
Q3 ran on a temperature-stable current, so its gm fell with re as the
temperature rose, and the gain reached 20.57 dB at slow process, 70 C and
1.3 V. Q3's RF degeneration was raised from 40 to 316 ohm, about four
times re, and the replica's emitter resistor was made rsil so that Q3's
current rises with temperature. The spread from -20 to 70 C fell from
1.75 to 0.53 dB, and the least gain over the crossings on the schematic is
21.39 dB.

Noise names that hold spaces
----------------------------
The first reading of the noise breakdown stopped on names such as
"nr1_body thermal noise" (r3_cmc), and PSP prints two flicker parts under
one name. The script now reads a name up to the equals sign, allows a
repeated name only for a part, and checks that the device totals add up to
the output noise.

R_F2 and the drain risers off the shortened Q2 row
--------------------------------------------------
With ten Q2 units instead of twenty, the LNA's layout placed the 22.9 um
R_F2 at the row's end, inside the second stage's PMOS, and the drain
risers of both PMOS sources landed past the end of the c1 and lnaout rails.
R_F2 now stands above R_F1 at the head of the rows, the risers turn onto
the rails, and the Q2 emitter bus runs on past the row to R_E2. R_E2's
guard ring, alone beside the first stage, reached ground only through the
substrate until Metal1 tied it to the grounded end and a strap joined the
outer ptap ring to the Q1 ring.

Wide fingers in the bias's mirror rows
--------------------------------------
With 24 um fingers in the stable row, P+ lay more than 20 um from the
row's well tap and failed LU.a at 37 places. A second ntap now runs under
every PMOS row whose fingers exceed 18 um, tied to vcc. Moving the ns link
of the start-up sense dropped a Metal3 to Metal4 via and left the gates of
xmns and xmnoff2 open in LVS. The via was put back.

CI over its 30 minutes with the blocks drawn
--------------------------------------------
With the bias and the LNA extracted, every transient of the chain costs
about twice as much a time point as on the schematics, and the whole
.ci/run rose from 22 minutes to well over 30. Three attempts were made, all
on 8 cores. First, KLU in the transient decks, wide MOS fingers in both
drawn blocks, the start-up ramp run ended at 8 us, the bias's own start-up
deck with the LO quiet, the three configurations side by side and the
compression testbench cut from six levels to five: 2247 s. Second, the
compression testbench cut to four levels (-60, -47, -44.5 and -42 dBm),
which bracket every 1 dB point that the -47 dBm limit decides: 2211 s. The
run ends with the three start-up runs of about 15 minutes, which the tool
starts after the compression runs, and the planted fault's conversion run
of about 3 minutes. Third, a 400 ps step limit in the start-up ramp run
gave the same figures to 2 mV and 0.001 us but saved under a tenth of its
CPU time, because the LO sets the step there, so it was not taken. The
start-up runs keep the LO on and no row, corner or sample was dropped, so
the run stayed at 36.9 minutes. A fourth attempt came with the model
testbench, which adds a run of about 5 minutes at each corner and its
fault's rerun at the end. The compression testbench now reads its three
upper levels over 3 IF periods instead of 13, which moves each level's
gain by at most 0.01 dB and cuts a run at tt from about 11 minutes to 5.
The 1 dB points moved from -44.06, -45.32 and -43.06 dBm to -44.08, -45.37
and -43.08 dBm. The whole .ci/run of commit 87fdbb9 took 35.4 minutes
(2125 s). The start-up runs and the model runs now overlap near the end, and the two
fault reruns, about 6 minutes, close the run.

A fifth attempt came with the cascade and powerdown testbenches and the
power-down fault. The start-up deck times its settling on a ramp with the
LO quiet and 5 ns steps, and holds the LO on only through a second ramp to
4 us, because the LO's ripple on the fold adds about 70 mV to Q3's Vce while
Q3 is still starting. At tt on the same circuits this gave 1.9064 us and
1.1603 V against 1.9061 us and 1.1615 V with the LO on through 9.75 us, in
406 s of CPU against 787 s. The whole .ci/run of commit 13edd0e still took
35.4 minutes (2121 s) and 222.7 core-minutes, because the cascade bench, the
powerdown bench and its fault's reruns added more than the start-up deck
saved. The tool starts its runs in row order, so the project's rows of the
longer benches now come first. The compression testbench (11 runs of about 7 minutes under load) and the model
testbench with its fault's rerun remain the largest costs.

A sixth attempt opens every conversion window at 0.53 us instead of 1 us,
in the conversion, temperature, compression, model and cascade testbenches,
which shortens a conversion run by a fifth and a compression run by an
eighth. A run from the operating point at tt and slow_cold read the same
gain to 0.004 dB with the window at 0.5 us and at 1 us, so the couplings
have settled by then. At 0.5 us, though, the compression point at tt moved
from -44.009 to -44.088 dBm, because its 3-period windows caught the LO's
leakage at another phase. The 0.47 us shift is 94 RF periods, 99.03 LO
periods and 5.03 IF periods, and with it ``signoff sim`` at tt gives
22.969 dB and -44.007 dBm against 22.971 dB and -44.009 dBm. With this and
the project's longer rows first, the whole .ci/run of commit 76171bf took
33.1 minutes (1986 s) and 196.5 core-minutes, within 200 core-minutes but
over 30 minutes, because the faults' reruns (about 10 minutes, the model
testbench's the longest) start only after every row has run.

That run shared the machine with other work. The same commit took 14.0
minutes and 82 core-minutes from a clean clone on an idle machine, so CI is
now timed with nothing else running, and a conversion run at tt logs its
own CPU time as the unit of the budget. With the mixer and the LO buffer
drawn, every block is extracted, and a conversion run at tt alone on an idle
machine costs 112 s of CPU against 98.5 s with those two blocks on their
schematics. Inside a CI run, with every core busy, the same run costs 167.7
to 169.9 s. Together with the two new configurations, three whole .ci/runs
on an idle machine, of commits e1eb2ca, 7e94075 and f59a693, which give the
same figures, took 28.0, 29.1 and 25.0 minutes and 178.3, 185.9 and 158.1
core-minutes. The last is 55.8 of its own conversion runs. All are within
the 30 minutes and 200 core-minutes but over the 150 core-minutes aimed at,
and they show how far the machine alone moves the figure. The run of
commit 8478947 took 133.7 core-minutes, under the 150 aimed at.

Noise plot numbered after the runs before it
--------------------------------------------
The model testbench's small-signal deck runs an operating point and three
AC analyses before .noise, and ngspice named the noise spectrum noise3, so
``setplot noise1`` failed. The deck now prints the spectrum straight after
the noise run, while it is still the current plot. That holds for a noise
run at one frequency only. The curves' sweep over 101 frequencies left
another plot current and failed with "no such vector inoise_spectrum", so
it names noise1, which is right there because one AC run comes before it.

Model chain overwrote the transistor chain's data
-------------------------------------------------
Both chains are made from the conv testbench, which writes conv.dat, so the
model chain's run replaced the transistor chain's waveform and a hand rerun
of the fit read a gain error of 0. Each copy of the deck now writes its own
file, and the testbench fails unless exactly one wrdata line is renamed.

Window end past the last time point
-----------------------------------
The block runs stopped exactly at the end of their last window, and
wrdata's nine digits put the last time point a few femtoseconds before it,
so dft_bin refused the window. The runs now go on 5 ns past it. The
curves' model sweep met the same refusal later and was given the same 5 ns.

Side-by-side runs refused by Tcl's pipe
---------------------------------------
The first version of the proc that starts the model testbench's decks side
by side opened each ngspice as a read pipe with its output sent to a log, which Tcl
refuses ("standard output was redirected"), so no deck ran. Each ngspice is
now opened as a write pipe, and closing it waits for its exit status.

Model gain turned back past the cubic's peak
--------------------------------------------
The first model's curve of gain against input power fell from 12.5 dB at
-32 dBm to -25 dB at -30 dBm, because a compressing cubic turns back past
its peak and its output passes through zero. Each cubic term is now held at
its peak beyond it, so the output saturates. The peaks lie at 15 mV at rfin
and 0.28 V at lnaout at tt, well above the levels of the model testbench,
whose figures did not move.

Frozen LO pulled the IF output into saturation
----------------------------------------------
With the LO frozen for the cascade noise estimate, Q4 sinks the whole tail
through the 10 kohm load, and the first run split the tail 248 to 59 uA
between Q4 and Q5, with the load resistor past its rated voltage. Switching
leaves Q4 only half the tail on average. The estimate's mixer deck now holds
ifout at its balanced-LO operating point through a 1 H choke, which is open
at 10.7 MHz, and the tail splits 0.9999 to Q4.

Frozen LO levels lost between analyses
--------------------------------------
In the cascade mixer deck, a vector made with let after op stays in that
op's plot, so a later ``alter ... = $&vector`` after other analyses failed
with "no such variable" and the off state repeated the on state. Only the
script's search of the log for errors caught it. The levels are now copied
into control variables with set.

Cascade noise raised by IF-band feed-through
--------------------------------------------
The frozen-LO method leaves out noise at 10.7 MHz from the source, the match
and the LNA, which the mixer passes to the IF through the LO's mean value. A
copy of the conversion testbench with its tone at 10.7 MHz gave 17.46 dB
from the EMF to the load with the LO running, against 23.28 dB frozen on, a
ratio of 0.51 as the mean of the switching function predicts. Counted, this
term adds 1.40 of the source's noise and takes the single-sideband estimate
from 6.06 to 7.35 dB at tt (``make cascade``). The bleed's reference is the
largest source on the IF side (0.50 of the source's noise), because the
17:1 bleed mirror copies it into the IF node. The fold's high-pass and the
filtered gates of the tail and the bleed, in the entries below, closed this
entry.

Model IIP3 under its stretch goal at slow_cold
----------------------------------------------
The model's two-tone IIP3 is -34.96 dBm at tt and -36.07 dBm at slow_cold,
0.07 dB under the -36 dBm stretch goal, because the cubic terms of the LNA
and of the transconductor, each taken against its own gain, grow by about
36% at slow_cold. The chain's 1 dB compression point there (-45.37 dBm)
agrees with it. The rppd replica of the entry on compression at slow_cold
below raised it to -35.79 dBm, and with the mixer's noise changes the CI
run of commit 76171bf gives -35.85 dBm, so the stretch row is met at every
corner. The margin of 0.2 dB aimed at above it is not, and no attempt
aimed at the IIP3 alone was made. This entry is open.

Measured numbers read as octal
------------------------------
The measurement package's common number check passed every value through
Tcl's double(), which reads 010 as octal 8, so a garbled field with a
leading zero was taken as a number by dft_bin, worst and the other procs
that use it. The check now holds each value to the decimal form that
ngspice prints before it is used, and a worst case with 010 must fail.

Q3 above BVCEO as pd falls
--------------------------
The first power-down mixer drove the PMOS switch above the folding resistor
straight from pd. When pd fell, the switch lifted the fold to vcc within a
few nanoseconds while the bias was still bringing Q3's current up, and Q3's
Vce reached 1.408 V at tt. A plain RC on the switch's gate fixed the wake,
but at pd's rising edge the slowly closing switch then outran the small
clamp on the fold, and Q3 reached 1.399 V at fast_hot. The gate now lags pd
by about 0.3 us only when pd falls (200 kohm and 1 pF), and a local inverter
with a PMOS lifts it at once when pd rises. The highest Vce over the
powerdown run is now that of Q5 while running.

LNA current decaying slowly after power-down
--------------------------------------------
With the bias off, the LNA's PMOS reference diodes lost their sinks but
their nodes rose only as their own falling current discharged them, so the
LNA's 17:1 and 28:1 mirrors still drew 1.5 uA six microseconds into the off
hold at tt. Two small PMOS pull-ups in the bias, gated by the bias rail, now
lift ilna1 and ilna2 to vcc while off, and the off current is 0.07 uA.

High-pass at Q3's input loaded the LNA
--------------------------------------
The first attempt on the IF-band feed-through raised the corner of C_in
with R_B by lowering R_B. With R_B at 2 kohm the gain from the EMF to ifout
fell by 4.3 dB in the frozen mixer runs, because lnaout's own impedance is
over a kilohm at 200 MHz and R_B shunts it through C_in. The rejection was
moved to the fold, where C_F (1.37 pF) makes a high-pass near 100 MHz with
R_F and the pair's emitters. R_B went up to 30 kohm with C_in at 1.5 pF,
which loads lnaout less at a lag that the start-up allows (see the entry on
Q3's base below). The conversion gain at tt moved from 23.24 to 22.98 dB,
and the fed-through share from 1.40 to 0.049 of the source's noise.

IF-band noise from the tail and the replica
-------------------------------------------
The old estimate weighted the Q3 side at 200 MHz only. Its noise at
10.7 MHz, counted through the LO's mean value as the feed-through is, came
to 0.23 of the source's noise at tt, mostly from the tail mirror's diode and
its source resistor (0.11) and the replica's 100 kohm base resistor (0.08).
The bias's isw reference added 0.13 more through the tail, which the old
estimate had counted with the feed-through. The tail's gate is now filtered from
isw at 1 MHz (20 kohm and 8 pF, one lag of 0.16 us), and the larger R_B
passes less of irep's noise to Q3's base at 10.7 MHz. The Q3 side's IF-band
part is now 0.028 at tt.

Q3 side's IF band counted twice
-------------------------------
The old estimate raised the Q3 side's frozen noise at 200 MHz by pi^2/2.
That weight holds white noise through every term of a 0/1 switching
function: the odd harmonics add up to 1/4 in power and the mean value to
another 1/4, against the signal's 1/pi^2. Once the high-pass ahead of Q3 made
the Q3 side's noise at 10.7 MHz differ from its noise at 200 MHz, its IF-band
part was counted from its own noise run at 10.7 MHz through the LO's mean
value. Keeping pi^2/2 on the RF part would then count the IF band twice, so
the cascade bench weights the RF part by pi^2/4.

Q3's base followed lnaout through the start-up
----------------------------------------------
With R_B at 70 kohm and C_in at 3 pF, the start-up deck at tt gave Q3 a Vce
of 1.406 V against the 1.4 V BVCEO. lnaout rings between 0.15 and 0.9 V for
about 2 us while the LNA's DC loop settles, and at 0.21 us R_B no longer held
Q3's base against that swing through C_in, so Q3 saturated and then turned
off with its collector at the supply. The lag was brought back to 45 ns
(R_B 30 kohm, C_in 1.5 pF). A ramp with the LO quiet then puts Q3's highest
Vce at 1.11 V, against 1.09 V with the old 30 ns, and the start-up deck at tt
gives 1.187 V.

Bleed reference copied into the IF
----------------------------------
The bleed's 17:1 mirror copied its reference's noise into ifout, 0.50 of the
source's noise. Its gate is now fed from the reference through 25 kohm with
6 pF to vcc (corner 1 MHz, one lag of 0.15 us), and the ifout side came down
from 0.61 to 0.110 at tt. With the fold's high-pass and the tail's gate
filter, this closes the entry on the IF-band feed-through above.

Compression at slow_cold short of its margin
--------------------------------------------
The margin target puts the input 1 dB compression point at -45.0 dBm or
better at every corner, and it was -45.37 dBm at slow_cold. Q3's replica on
rsil gave Q3 258 uA there and the tail 266 uA, against 329 and 319 uA at
tt. Each attempt below held the supply current at tt unless noted, and was
run with the compression testbench at slow_cold:

- The replica's emitter resistor all rppd, so that Q3 holds 323 to 333 uA
  from -20 to 70 C at tt and gets 282 uA at slow_cold, gave -45.05 dBm.
- The tail 15% larger gave -45.17 dBm alone and -44.78 dBm with the rppd
  replica, at 48 uA more supply current at tt.
- Q3's emitters returned through 150 or 200 ohm of rsil under the bypass,
  which gives Q3 291 or 293 uA at slow_cold, gave -45.04 and -45.06 dBm.
- 18 uA moved from the tail to Q3 at tt, which leaves the tail 247 uA at
  slow_cold, gave -45.12 dBm.
- The tail's source resistor in rsil, which raises the tail to 286 uA at
  slow_cold, gave -44.88 dBm. The bleed does not follow such a tail, and the
  gain at slow process, 1.3 V and 70 C fell to 20.76 dB, below its floor.
- Half of the replica's and the tail diode's source resistors in rhigh
  (Q3 312 uA and tail 291 uA at slow_cold) gave -44.48 dBm. The
  specification allows only rppd and rsil, so it was dropped.

Once Q3 has about 280 uA, the tail sets the compression point at slow_cold,
and the tail can gain current there only through a temperature or process
coefficient that the bleed shares. The rppd replica is kept, which also
raises the model's IIP3 at slow_cold from -36.07 to -35.79 dBm. With the
mixer's noise changes the CI run of commit 76171bf gives -45.02 dBm at
slow_cold. Making the bleed's source resistor rsil together with the tail's,
so that the bleed follows such a tail, has not been tried. This entry is
open.

Supply level lost after a circuit reset
---------------------------------------
The start-up deck's second ramp, with the LO on, first altered the supply's
PWL with ``$&supply``, a vector of the first transient's plot. After
``alterparam`` and ``reset`` that plot is no longer the current one, so
ngspice stopped with "&supply: no such variable" once the LO run had
already cost 9 minutes. The level is now copied into a shell variable
(``set supply = "$&supply"``) right after the settled run, which every
later plot can read.

Mixer and LO buffer DRC and LVS on their first builds
------------------------------------------------------
The first builds of both drawn blocks failed in ways that the rules explain:

- The LO buffer's outer ring was drawn 0.8 um too high, onto the ends of its
  source resistors (EXTB.c), because ``64 / 5`` is an integer division in
  Tcl. Strip lengths are now divided as doubles.
- The buffer's input labels fell off metal, because the capacitors' top
  plates lie inside the generator's cells. Each input now has its own
  TopMetal1 pad in the top cell under its label.
- The mixer's C_in and C_F came out 30 um square, because the cap_cmim
  generator stops at 30 um unless wmax and lmax are raised, as the LNA's
  filter capacitors already do.
- The 141 um bypass capacitor broke MIM.g, which allows 5625 um2 in one
  device. It is drawn as four 70.5 um quarters in parallel, which LVS merges
  into the schematic's one device.
- Small guarded MOS with one gate contact left too little pSD past the
  channel (pSD.i, pSD.j). Both contacts are kept, and the gate drops, which
  first missed their pads, are placed from the cell's bounding box.
- A Metal3 drop crossed the replica's base track and shorted replica_base
  to base in LVS. It runs on Metal2.

Operating point of the mixer's own configuration at slow_cold
-------------------------------------------------------------
signoff/emel_mixer.toml simulates the extracted mixer with the other blocks
as schematics. At slow_cold the conversion deck stopped at its operating
point ("timestep too small" at the bias's xqa1) under the deck's
``.option klu``. The same deck converged without KLU and with
``rshunt=1e12``, which the configuration now sets, so that every node has a
DC path. Which node KLU could not solve was not traced. signoff/emel.toml,
with every block extracted, converged at slow_cold without it, and so did
two mismatch samples (seed 7) at slow process, 70 C and 1.3 V in the
crossings configuration. The failure of the design review's DR25, seen in 2
of 16 samples there before the mixer was drawn, has not been shown gone.

Conversion gain lower on the extracted mixer
--------------------------------------------
With the mixer drawn, ``signoff sim signoff/emel_mixer.toml conv --corner
tt`` on the first cut gave 0.43 dB less than the same run with
``--schematic``, and the whole extracted chain in the CI run of commit
f59a693 gives 22.61 dB at tt against 22.97 dB in the CI run of commit
76171bf. Removing each net's extracted capacitance in turn from that netlist
put the loss on Q3's base, which carries about 33 fF (C_in's bottom plate to
the substrate and the row's base wiring) behind the LNA's high output
impedance. The fold, the pair node and ifout cost nothing measurable. Moving
C_in to the head of the Q3 row gained only 0.05 dB. Turning C_in round, so
that its bottom plate sits on lnaout, was not tried. Every gain row keeps
its margin, the least being 21.04 dB against 20.8 dB at slow process, 1.3 V
and 70 C. Two mismatch samples (seed 7) at that crossing, run outside CI,
gave 20.79 and 20.81 dB, so mismatch can take the gain there just under the
bottom of its budget, though well above the specification's 20 dB.

Noise sort of the extracted mixer
---------------------------------
The cascade testbench stopped at tt once the mixer was extracted, because
59 devices reached no labelled net: the two dummy npn units of the Q3 row,
whose terminals are all on gnd, and the resistors of 1e15 ohm that the
sign-off tool adds from each floating wire to ground. emelmeas::sort_by_nets
now puts a device whose terminals are all shared nets, or all but one net
that no other device touches, on an idle side, and the cascade testbench
stops if that side makes more than 1e-4 of the source's noise.

Other blocks missing in the drawn blocks' own configurations
-------------------------------------------------------------
signoff/emel_mixer.toml and signoff/emel_lobuf.toml first stopped at every
corner with "unknown subckt", because the conversion deck includes only
emel_top and each configuration lists its one drawn block as its only cell.
Listing the other blocks as schematic cells made the row read "met on the
schematic". Each configuration now brings the other blocks' schematics in
through its [spice] include list.

CPU time of a run read as wall time
-----------------------------------
The conversion deck first logged its cost with ngspice's ``rusage time``.
Two copies of a test deck pinned to one core each reported 82 s while each
had 37 s of user time, so that figure is elapsed time. ``rusage`` has no CPU
figure in batch mode, and ngspice substitutes every ``$`` in a ``shell``
line, even after a backslash. The deck now calls benches/post/cpu_time.tcl,
which finds the ngspice process above it and reads its user and system
ticks from /proc.

Operating point of the chain under KLU
--------------------------------------
In 32 mismatch samples (seed 7) at slow process, 70 C and 1.3 V, with every
block extracted, the conversion deck's operating point failed in one sample
(70029) under ``.option klu``: gmin and source stepping failed with singular
pivots in the bias ("timestep too small"). The same deck converged with the
default solver, in 397 s of CPU against about 150 s. 32 samples at fast
process, -20 C and 1.5 V all converged. Raising gmin to 1e-10 S beside KLU
let sample 70029 converge but stopped sample 70013 and one other, so no
solver setting was found that holds everywhere. The conversion,
compression and temperature decks now run through benches/chain.tcl, and
every command bench's decks through bench::runDecks, which run a deck once
more with the default solver when its operating point fails under KLU. The
rerun of both crossings is recorded in Crossings.

Varactor well diode above 50 C
------------------------------
Every transient that held the VCO stopped at its first time point above
about 50 C ("timestep too small" at a dsubw diode). The kit's svaricap holds
a well-to-substrate diode whose model has vj = 0.1 V, and ngspice's
temperature update takes that below zero. A lone varactor failed at 55, 62
and 70 C and ran at 45 C. Each deck that holds the VCO sets that diode's
temperature to 27 C with ``alter``, one line a varactor; the diode only
sits between vtune and the substrate.

VCO reference diode out of headroom
-----------------------------------
The VCO's PMOS reference diode, first drawn 20 um wide and 2 um long, needed
1.07 V of |Vgs| at 4 uA, which left its drain at 0.18 V at tt and no room at
1.3 V. It is now 48 um wide and 1 um long in weak inversion, as the bias's
mirrors are, with 0.1 V of degeneration, and sits 0.45 V above ground.

VCO swing over the base-collector limit
---------------------------------------
The first VCO fed both tank nodes with 13 uA in every band. The top band,
whose tank resistance is highest, swung 0.44 to 0.50 V peak differential,
and with each base on the other tank node Vbc peaks at the differential
swing, so it reached 0.855 V after a vtune step against the 0.4 V limit.
The band bits now also switch source legs, so that the bands with more
capacitance get more current (11, 14, 17 and 20 units of about 1 uA a
side), and every band settles at 0.28 to 0.34 V. The highest Vbc is now
0.368 V at tt.

VCO collapse on band changes
----------------------------
With the off switches' drains held at vcc through 50 kohm, each band change
moved 1.2 to 2.4 pC through the band capacitors into the tank's common mode.
The amplitude collapsed for about 100 ns on one change and overshot to
0.47 V on another at fast_hot. A slower 200 kohm path moved the same charge.
The drains now sit at ground in both states through 200 kohm, which also
cut the off bands' loading from 20 to 5 uS. vtune ramps of 3.3 V/us disturbed
the common mode the same way through the varactors' 6 to 7 pF a side, so
the tuning testbench ramps vtune at about 0.7 V/us, and the loop filter must
keep vtune within about 1 V/us.

Phase noise reference drift
---------------------------
The first phase noise testbench took its undisturbed crossings from a line
fitted to the kicked run's own crossings before the first kick, as the
ideal-tank test does. On the VCO every kick then read nearly the same shift,
because the oscillation's frequency still drifted by a few hundred ppm as
its common mode settled. The testbench now runs an unkicked copy beside the
kicked one and takes the crossings of that run as the reference.

KLU on the LO decks
-------------------
The LO decks that command benches build (bias, VCO, its buffer and the LO
buffer) stopped at their first time step under ``.option klu`` ("timestep
too small" at the bias's rail), with or without a larger gmin, while the
default solver ran them. KLU with ``pivrel=0.1`` ran them, but no faster,
because the extracted bias's devices and not the matrix set the time a
step. The plain tuning and wake decks run under KLU, about 27% faster.
The difference was later traced to the model load order (below); the
command benches' LO decks keep the default solver.

Model load order under KLU
--------------------------
The receiver's conversion deck stopped at its first time step under KLU
("timestep too small" at vtune) when a command bench built it, and ran when
the same deck was run by hand. The two runs differed only in the order in
which the spiceinit loaded the kit's compiled models, which sets the order
of the devices and so of the matrix that KLU pivots. Command benches now
load them in the sign-off tool's order (mosvar, psp103, psp103_nqs,
r3_cmc) and print ten digits as its decks do. A chain deck whose operating
point still fails under KLU is run once more with the default solver by
bench::runDecks.

Prescaler operating point
-------------------------
With the prescaler powered and fed from the bias's ipre, every operating
point method failed: a NaN in the HBTs' self-heating, then gmin and source
stepping, then the transient operating point ("timestep too small" at one
of the bias's stable-core HBTs). It converged with the prescaler unpowered
or fed from an ideal 10 uA, and failed with only the bias and the
prescaler. 10 Mohm leaks on every emitter and tail node and the HBTs'
self-heating switched off did not help, and no node lacks a DC path. The
cause was not found. Every deck that holds the prescaler ramps its supply
pin from 1 to 6 ns after the operating point, and the prescaler testbench
counts from 30 ns, after the false fdiv pulse that the ramp makes.

Tuning testbench steps above 50 ps
----------------------------------
The tank's seeded noise source sets a breakpoint every 1 ns, and each one
restarts the integration at first order, so the frequency error above
50 ps steps depends on the pattern of steps and not on their size alone.
At 100 ps a full run read 262 MHz 0.7% lower than at 50 ps, the amplitude
8% lower and Vbc 0.338 V instead of 0.373 V. The tuning testbench keeps
50 ps, which reads 262 MHz 0.2% low and 175 MHz about 0.12% low against
25 ps, and its post script raises f_low by 0.2% so that the error stays on
the safe side. A deck's own ``method=trap`` was ignored, because the
sign-off header sets gear.

VCO swing at fast_hot with the bias's reference
-----------------------------------------------
With the VCO fed from the bias's ivco instead of a bench source, band 00
at vtune 1.3 V settled at 0.41 V peak differential at fast_hot, and the
pair's Vbc reached 0.412 V against 0.4 V. The fixed source legs went from
11 to 10 units a side.

Wake testbench too short
------------------------
In a 1.5 us run at slow_cold the tank settled at 1.13 us, and the settled
value is read over the last 0.2 us, so a slower wake could have read as
settled. The run is 1.7 us, and the post script fails if the tank settles
within 0.3 us of the end.

Prescaler counting
------------------
The first prescaler testbench counted periods across a change of input
frequency, and the fixed latency from input to fdiv made a period that
spanned the step count 15 or 18. Each frequency now has its own run. At
slow_cold and 170 MHz an fdiv edge fell within 10 ps of an input crossing
and read a false 18, so each edge is placed at its interpolated position in
input cycles with 0.25 cycle allowed. mc was first sampled on an internal
node about 9 ns before fdiv at slow_cold, so a change late in a period
would have been missed; the mc latch is now clocked by fdiv through an
inverter. Tails of 1 to 28 um as single fingers took the wrong share at
slow_cold and the divider stopped; they are unit fingers of 1 um. The
prescaler first took ten times longer than expected to start, because
l=2u tails put about 2 pF on the ib line; they are l=1u with a 75 kohm
bias and 100 fF couplings.

Prescaler testbench on the VCO
------------------------------
The supply ramp that gets the prescaler through its operating point makes
a false fdiv pulse that ends near 24 ns at slow_cold, so counting starts at
30 ns. ``stop when`` is ignored under ``ngspice -b``, so each run has a
fixed stop time sized from the slowest corner.

Receiver LO drift
-----------------
The tuning search reads the VCO over the last 0.2 us of 0.5 us runs, and
set 210.700 MHz at tt, but over the conversion window from 0.53 to
1.745 us of the receiver's run the LO averaged 210.594 MHz and fell by
about 35 kHz across the window, as the tank's common mode still settles.
The 0.01 MHz that design review LO8 asks is not met. The receiver's
testbench reports the offset (rx_lo_offset), and it stays listed in
signoff/pending.

Power-down testbench on the receiver
------------------------------------
The power-down testbench was moved to emel_rx with the VCO quiet, and
stopped at tt 12 ns after the first wake ("timestep too small" in one of
the prescaler's HBTs). The prescaler alone, at a steady 1.4 V with an ideal
10 uA reference, stops the same way when pd falls in 5 ns, with its input
still or running; a 20% unbalanced clock load, its HBTs' self-heating
switched off, reltol 1e-4, gmin 1e-10, rshunt 1e12, pd edges of 50 and
200 ns and a reference present from the start did not help. Its operating
point at full supply also failed, so the run started from a supply ramp.
With the prescaler replaced by its reference diode the run completed at
the three corners (off current 0.10, 0.13 and 0.09 uA, wake 2.23, 2.82 and
1.76 us, Vce while off at most 1.276 V), but cost about 550 s of CPU at tt
against about 50 s on emel_top, at about 15 Newton iterations a time
point. The power-down rows stay on emel_top until the prescaler wakes from
pd in a transient and the cost is found.

Phase noise kicks at the wrong phases
-------------------------------------
The first phase noise testbench planned its sixteen kicks on the period of
210.7 MHz, while the VCO ran at 210.04 MHz in that run. Over 12 cycles a
kick the phases drifted back by 0.24 rad, so the kicks landed between 3.4
and 5.5 rad only, and the estimate read -111.8 dBc/Hz. The testbench now
runs the unkicked reference first and places each kick on that run's own
crossings, which spreads them over the whole cycle.

The bias's sink row far from its substrate tie
----------------------------------------------
The sink and start-up NMOS row has fingers of 20 um, so its ptap, drawn
above the widest finger, stood 21 um from the row's foot. The lower ends of
the 10 um dummy, one xmnd finger and the start-up devices lay more than
20 um from any substrate tie, against LU.b, at 7 places. The kit's deck in
the sign-off flags only diffusion that lies wholly beyond 20 um, so it
passed. A second ptap now runs under every NMOS row whose fingers exceed
18 um and joins the top one down the row's left side.
