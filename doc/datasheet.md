# EMEL receive front end

EMEL converts a 200 MHz signal from a 50 ohm antenna port to a 10.7 MHz IF at about 1.1 mA from a 1.3 to 1.5 V cell, and draws about 0.1 uA when its power-down input is high. It is IP on IHP SG13G2 for the body-worn link between two hearing-aid ear-pieces and a belt unit, which uses the 174 to 223 MHz band. A two-stage shunt-feedback npn13G2 LNA drives a current-folded single-balanced mixer, and a differential-pair buffer squares the LO for the switching pair. The LNA's 500 ohm input resistance comes from a Miller feedback resistor around its first stage, so the match costs little noise. A PTAT bias with start-up feeds every block.

You provide the L-match ahead of rfin, the LO, the IF filter, and an image-rejecting preselector ahead of the match. The receiver emel_rx, described under Receiver and LO subsystem, makes its own LO from an off-chip coil and gives a synthesizer the LO divided by 16 or 17.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vcc_lna, vcc_mix, vcc_lo, vcc_bias | supply | one supply pin a block, all tied to the same cell |
| gnd | supply | ground |
| rfin | input | LNA input, about 500 ohm in parallel with 0.46 pF, biased at one Vbe, DC-blocked off chip |
| lop, lon | input | LO input, AC-coupled on chip |
| ifout | output | IF output, about 7.2 kohm in parallel with 3.2 pF, AC-coupled off chip |
| pd | input | power-down, CMOS level of vcc_bias, high for off |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.3 to 1.5 V, 1.4 V typical |
| Supply rise from 0 V | 1 us or longer. With pd low, a faster rise lifts the mixer's fold to vcc before Q3 conducts, and Q3's Vce then passes BVCEO |
| Temperature | -20 to 70 C |
| RF | 200 MHz from a 50 ohm source |
| Match (off chip) | C_dc 100 pF, series coil 116.41 nH with Q 50, shunt 4.775 pF at rfin |
| LO | 210.7 MHz, 200 mV peak differential, 50 ohm a side |
| IF load | 600 ohm behind 220 pF |

## Performance

Every figure was simulated in ngspice at three corners. Process, supply and temperature move together, and the slow and fast corners take the kit's worst and best cases of resistors, capacitors and HBTs.

| Corner | Process | Supply | Temperature |
|---|---|---|---|
| tt | typical | 1.4 V | 27 C |
| slow_cold | slow | 1.3 V | -20 C |
| fast_hot | fast | 1.5 V | 70 C |

The source column says where each figure comes from:
- **extracted**: every block from its layout with wire capacitance, and the wire loads between blocks, as the sign-off runs the chain;
- **model**: the Verilog-A model, fitted at the same corner from the extracted block runs;
- **estimate**: the cascade testbench, built from noise runs on the same netlists as the extracted figures, because ngspice has no periodic noise analysis.

Gain and compression are referred to the EMF of the 50 ohm source and its available power. Every figure comes from the CI run of commit 51e714e (`bash .ci/run` in a fresh clone, signoff 1.6c).

| Parameter | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Conversion gain (dB) | at least 20 | 22.61 | 21.96 | 23.09 | extracted |
| Conversion gain at slow process, 1.3 V and 70 C (dB) | at least 20.8 (project row) | | 21.04 | | extracted |
| LNA noise figure at 200 MHz (dB) | at most 5, 3.5 at tt as a stretch goal | 2.47 | 2.29 | 2.62 | extracted |
| LNA input resistance at 200 MHz (ohm) | | 497 | 522 | 473 | extracted |
| Input 1 dB compression (dBm) | at least -47, target -45.0 | -43.83 | -44.81 | -42.80 | extracted |
| IF rejection, 200 MHz gain less the gain of a 10.7 MHz tone (dB) | | 19.67 | 18.15 | 21.24 | extracted |
| Gain spread from -20 to 70 C at tt and 1.4 V (dB) | at most 2 | 0.74 | | | extracted |
| Start-up after a 1 us supply ramp, every bias current within 2% (us) | at most 5 | 1.93 | 2.62 | 1.38 | extracted |
| Supply current (mA) | at most 1.3, target 1.15 | 1.150 | | | extracted |
| Highest HBT Vce, 1 us supply ramp and running (V) | below BVCEO 1.4 | 1.187 | 1.260 | 1.266 | extracted |
| Least phase margin of the LNA loops (deg) | at least 45 | 95.4 | 93.1 | 98.7 | extracted |
| Supply current with pd high, worst of three holds (uA) | at most 1 (project row) | 0.100 | 0.126 | 0.082 | extracted |
| Wake-up after pd falls, later of three wakes (us) | at most 5 (project row) | 2.23 | 2.83 | 1.76 | extracted |
| Highest HBT Vce over power-down (V) | at most 1.4 (project row) | 1.218 | 1.158 | 1.276 | extracted |
| Conversion gain of the model (dB) | at least 20 (project row) | 22.60 | 21.92 | 23.09 | model |
| Model against transistors, conversion gain (dB) | at most 0.5 | 0.009 | 0.038 | 0.005 | model |
| Two-tone IIP3, each tone at -50 dBm (dBm) | at least -36 as a stretch goal, target -35.8 | -34.63 | -35.55 | -33.56 | model |
| LNA noise figure at 200 MHz (dB) | | 2.49 | 2.30 | 2.64 | model |
| Single-sideband noise figure, no preselector (dB) | at most 6.0 (project row) | 5.40 | 5.24 | 5.55 | estimate |
| Single-sideband noise figure, ideal preselector (dB) | | 4.22 | 4.00 | 4.42 | estimate |

At tt the supply current divides into 0.328 mA in the LNA, 0.657 mA in the mixer, 0.068 mA in the LO buffer and 0.096 mA in the bias. Over 8 fixed-seed mismatch samples at tt the least conversion gain is 21.95 dB and the least 1 dB compression point is -44.09 dBm. The gain is 22.98 dB at -20 C and 22.24 dB at 70 C. The transconductor's current holds from -20 to 70 C, so the compression point keeps its -45.0 dBm margin target and the model's IIP3 its 0.2 dB margin above the stretch goal at every corner. The model's noise figure, read at ifout with the switch held on, agrees with the transistors' within 0.02 dB at every corner.

## Curves

![Conversion gain against input power at tt](conv_gain.png)

The dots are the four levels of the compression testbench on transistors, and the line is a sweep of the model in 2 dB steps. The model lies within 0.1 dB of the transistors at every level, and its 1 dB compression point is -43.9 dBm against their -43.8 dBm. From about -40 dBm up the cubic terms are held at their peaks, the transconductor's first, so the model's output saturates instead of turning back.

![LNA noise figure and input match at tt](lna_nf.png)

The noise figure is that of the LNA through the L-match, from .noise on the extracted netlist with the LO quiet. It is 2.47 dB at 200 MHz, 2.92 dB at 174 MHz and 2.63 dB at 223 MHz. The match is centred at 200 MHz, and its reflection stays below -8.9 dB across the 174 to 223 MHz band.

Both curves, and the figures read from them here, come from a run of `make curves` on commit e1eb2ca, with every block extracted, whose circuits and layouts are those of the CI run. It runs the model and compression testbenches at tt, then the two sweeps from their results.

## Cascade noise figure

The receiver's own noise figure is a single-sideband estimate, because ngspice has no periodic noise analysis. The cascade testbench builds it at every corner in CI, on the same netlists as the other rows. The LNA's noise is simulated at 200 MHz and at the 221.4 MHz image with the LO quiet, and both are referred to the source's EMF through the LNA's gain at 200 MHz. The mixer is then simulated with its LO frozen in each of its two states by a current across the LO buffer's bases, while its IF output is held at its switching average. Its noise sources are sorted by the nets that their terminals touch. Noise that enters below the switching pair (Q3, its bias and degeneration, the fold and the tail) is counted twice: its part at 200 MHz folds in from the LO's odd harmonics and is weighted by pi^2/4 against the signal, and its part at 10.7 MHz passes to the IF through the LO's mean value. Noise that reaches the IF output directly (the switching pair, the load, the bleed and the IF port) is averaged over the two states. Noise at 10.7 MHz from the source, the match and the LNA also reaches the IF through the LO's mean value. Every IF-band part is referred through the conversion gain and the IF-band gain of a transient in the same testbench, with the LO running, that carries the 200 MHz signal and two tones one DFT bin either side of 10.7 MHz. The sum, divided by the thermal noise of the 50 ohm source at 290 K, is the single-sideband noise factor. With an ideal preselector the source's own image-band and IF-band noise is left out, and every other part is kept as simulated.

| Part, as a share of the source's noise | tt | slow_cold | fast_hot |
|---|---|---|---|
| Source, signal band | 1.000 | 1.000 | 1.000 |
| LNA, signal band | 0.765 | 0.692 | 0.828 |
| Source and LNA, image band | 1.475 | 1.412 | 1.534 |
| Mixer, Q3 side at the LO's harmonics | 0.033 | 0.031 | 0.035 |
| Mixer, Q3 side in the IF band | 0.030 | 0.029 | 0.031 |
| Mixer, IF side | 0.115 | 0.111 | 0.122 |
| Source, match and LNA in the IF band, fed through | 0.049 | 0.067 | 0.036 |
| Noise figure, no preselector (dB) | 5.40 | 5.24 | 5.55 |
| Noise figure, ideal preselector (dB) | 4.22 | 4.00 | 4.42 |

The image band counts fully with no preselector. The aim at tt was 5.6 dB with no preselector and 4.2 dB with one. The chip of A 200-MHz Sub-mA RF Front End for Wireless Hearing Aid Applications (section VI, Measurement Results) measured 5.2 dB with 9 dB of image rejection ahead of it, which lies between the two figures.

The IF rejection is the conversion gain at 200 MHz less the gain of a 10.7 MHz tone at the antenna port with the LO running: 19.67 dB at tt, 18.15 dB at slow_cold and 21.24 dB at fast_hot. The fold's high-pass (C_F of 1.37 pF into the pair's emitters) passes a tenth of Q3's IF-band current, and the filtered gates of the tail and the bleed keep their references' noise out of the IF.

## Power-down

pd high turns every block off, and pd low runs the front end. pd drives an inverter in the bias whose output is the bias's own supply rail, so every reference stops with it, and a PMOS switch above the mixer's folding resistor, so that no HBT collector follows vcc while its emitter sits at ground. On pd's falling edge the bias starts by itself. The powerdown testbench runs with the LO quiet: from running, pd rises, the off current is read at the end of a 6 us hold, and pd falls, then rises and falls again, and finally the supply ramps with pd high and pd falls 6 us later. The off current is the current of every supply pin less what flows out into the bench's IF and RF coupling capacitors while they recharge.

| Parameter | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Supply current with pd high, worst of the three 6 us holds (uA) | at most 1 | 0.100 | 0.126 | 0.082 |
| Wake-up, every bias current within 2% after pd falls, later of three wakes (us) | at most 5 | 2.23 | 2.83 | 1.76 |
| Highest HBT Vce over the run (V) | at most 1.4 | 1.218 | 1.158 | 1.276 |

The off current row takes the worst of the three holds. The first 6 us hold reads 0.012, 0.011 and 0.016 uA at tt, slow_cold and fast_hot, and the 2 us hold before the second wake and the hold after the ramp read 0.070 to 0.126 uA, because capacitors that the short hold and the ramp leave part-charged still draw current. The switches draw no current while the part runs. The PMOS switch above the folding resistor is 32 ohm at tt and drops 11 mV, which was taken out of the folding resistor.

## Receiver

emel_rx is the front end with its own LO. It adds these pins to those of emel_top, and has no lop or lon.

| Pin | Direction | Description |
|---|---|---|
| vcc_vco | supply | the VCO and its buffer |
| vcc_pre | supply | the prescaler |
| tank_p, tank_n | analog | the VCO's tank nodes near one Vbe, with the off-chip coil of 220 nH and Q 40 at 200 MHz between them |
| vtune | input | tuning voltage from the synthesizer's loop filter, 0.2 V to vcc less 0.2 V |
| band1, band0 | input | band select, CMOS level of vcc_vco, set before the loop locks |
| mc | input | modulus control, CMOS level of vcc_pre: low divides by 16, high by 17 |
| fdiv | output | the VCO's frequency divided by 16 or 17, CMOS level of vcc_pre, into 0.5 pF |

The receiver testbench tunes the VCO to 210.7 MHz by a search on short runs of the LO blocks and then runs emel_rx with the RF at 200 MHz, -60 dBm. These rows are judged outside CI by `make lo`, and every figure here comes from its run on commit 7a8db7f, with every front-end block extracted and the LO blocks on their schematics.

| Parameter | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Conversion gain from the receiver's own LO (dB) | at least 20 | 22.52 | 21.88 | 22.95 |
| LO over the window, distance from 210.7 MHz (kHz) | at most 10 | 78 | 70 | 83 |
| Supply current, every pin (mA) | at most 1.45 | 1.344 | | |

At tt the receiver draws 0.328 mA in the LNA, 0.657 mA in the mixer, 0.068 mA in the LO buffer, 0.111 mA in the bias with its LO references, 0.076 mA at vcc_vco (the VCO with ivco and its buffer) and 0.104 mA in the prescaler, with the LO at 210.622 MHz (band 1, vtune 0.748 V).

## LO subsystem

The VCO is a cross-coupled npn13G2 pair on the off-chip coil, fed from degenerated PMOS sources that the bias's temperature-stable core sets, so the swing holds from -20 to 70 C. Eleven svaricaps from the tank to vtune tune each band, and two cap_cmim pairs switched by band0 and band1 through floating NMOS switches give four overlapping bands. The band bits also add source legs, so that the bands with more capacitance, whose tank resistance is lower, swing about as far as the top band, and no pair base-collector junction passes 0.4 V of forward bias. The buffer couples the tank into an npn pair through 0.2 pF, loads it with about 4% of the coil's loss, and drives the LO buffer and the prescaler. The prescaler is a synchronous divide-by-4/5 of current-mode latches whose tails an NMOS pair steers from the buffered clock, an asynchronous divide-by-4 and a converter to CMOS. mc is held in a latch that fdiv clocks, so a change made within an fdiv period sets the next count.

![VCO tuning curves of the four bands at the three corners](vco_tune.png)

Each band is read in a hold at each end of vtune's range. Band 01 (band1 low, band0 high) is also read along a vtune ramp, where the tuning gain is taken at 210.7 MHz. The grey lines mark the LO range of 184.7 to 233.7 MHz. The curves come from the vco_tune runs of that `make lo` run, drawn by `tclsh benches/post/tuning.tcl` on its sign-off folder.

| Parameter | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Lowest LO, band 11 at vtune 0.2 V (MHz) | at most 179.2 | 175.7 | 173.1 | 178.5 | vco_tune |
| Highest LO, band 00 at vcc less 0.2 V (MHz) | at least 240.7 | 261.4 | 251.9 | 268.8 | vco_tune |
| Least overlap of adjacent bands (%) | at least 20 | 54.4 | 34.2 | 66.1 | vco_tune |
| Tuning gain at 210.7 MHz (MHz/V) | | 42.7 | 43.5 | 43.4 | vco_tune |
| Tank swing, least and largest (V peak differential) | | 0.202 to 0.316 | 0.158 to 0.248 | 0.241 to 0.379 | vco_tune |
| Buffer output at the LO buffer, least (V peak differential) | | 0.153 | 0.139 | 0.170 | vco_tune |
| Highest HBT Vce in the LO blocks (V) | at most 1.4 | 0.878 | 0.920 | 0.839 | vco_tune |
| Highest HBT base-collector forward bias (V) | at most 0.4 | 0.331 | 0.256 | 0.380 | vco_tune |
| VCO current with its reference, band 11 (uA) | at most 45 at tt | 41.5 | | | vco_tune |
| Buffer current with its reference (uA) | at most 55 at tt | 49.8 | | | vco_tune |
| Phase noise at 100 kHz near 210.7 MHz, estimate (dBc/Hz) | at most -100, target -117 at tt | -106.1 | -106.4 | -104.1 | vco_pn |
| Wake after pd falls, tank within 10% (us) | at most 5 | 0.72 | 1.24 | 0.55 | vco_wake |
| fdiv periods not as commanded | 0 | 0 | 0 | no value, the run stopped at 5.2 ns | prescaler |
| VCO frequencies the prescaler counted, lowest band at vtune 0 and highest at vcc (MHz) | | 172.4 and 267.2 | 170.1 and 260.1 | | prescaler |
| Prescaler current with its reference (uA) | at most 170 at tt, goal 130 | 116.7 | | | prescaler |

The phase noise is an estimate by the impulse sensitivity function, because ngspice has no periodic noise analysis. With the VCO near 210.7 MHz, sixteen charge kicks of 5 fC (under 1% of the tank's charge) land on tank_p at evenly spread phases of the settled oscillation, each after the amplitude has settled from the one before, and the lasting phase shift of each, against a run with no kicks, gives the sensitivity at that phase. tank_n's sensitivity is taken half a cycle on, as the circuit is symmetric. Each source then enters with its own density at the node it feeds: the coil's loss across the tank, the pair's collector and base shot noise at 2qI of its own current through the cycle, and every other part's noise current into the tank nodes from a noise run with the tank held at its DC level. The single-sideband phase noise at 100 kHz is the sum of each source's mean of sensitivity squared times density, over twice the offset squared, in the 1/f^2 region. The method returns Leeson's figure with F = 1 within 0.1 dB on an ideal LC tank (tests/phasenoise.test). The flicker corner is not estimated. The differential sensitivity's mean is about 0.008 of its rms value.

| Share of the phase noise at tt (%) | |
|---|---|
| The coil's loss | 6.4 |
| The pair's collector shot noise | 24.7 |
| The pair's base shot noise | 3.3 |
| The VCO's other parts (sources, band legs and switches, varactors) | 64.0 |
| The bias, the buffer and the LO buffer | 1.6 |

The seed chip (A 200-MHz Sub-mA RF Front End for Wireless Hearing Aid Applications, section VI) reached -104.7 dBc/Hz at 24 kHz offset at 40 uA, about -117 dBc/Hz at 100 kHz. This VCO draws about 41 uA at tt in band 11 and misses that target, mostly through its PMOS sources and band legs.

The prescaler testbench runs the VCO, its buffer and the prescaler from the bias, in the lowest band with vtune at 0 V and in the highest with vtune at vcc, the extremes that a charge pump can hold during acquisition, under both moduli and with mc changed on consecutive periods, and counts every fdiv period against the tank's cycles. At fast_hot that run stopped 5.2 ns in, during the prescaler's supply ramp ("timestep too small" at one of the bias's stable-core HBTs), so the fast_hot count is missing from this run. It counted right at fast_hot on a bench sine, and on the VCO before its fixed source legs went from 11 to 10 units.

## Behavioural model

The Verilog-A model `model/emel_fe.va` has the pins rfin, lop, lon and ifout and is built with `make model` into `build/model/emel_fe.osdi`, which ngspice loads with `osdi`. It is an input resistance with capacitance at rfin, an input noise voltage, the LNA's voltage gain with a cubic term, a transconductor with its own cubic term whose current is steered to ifout by 0.5(1 + tanh(V(lop, lon)/vsw)), and the IF output resistance with capacitance around a DC level.

The model testbench fits every parameter at the corner it runs at, and the table gives the fit of the CI run of commit 51e714e. It runs the LNA with its real load (the whole front end with the LO quiet), and the mixer and LO buffer from the LNA's own output impedance (the whole front end with the RF source at zero and a current driven into lnaout). The transconductance is then scaled so that the model's mixer alone gives the mixer run's conversion. The model and the transistor chain finally run through the same conversion testbench and window. The fitted card is written as `emel_fe_fit.mod` in the testbench's run folder.

| Parameter | Meaning | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| rin (ohm) | input resistance | 496.6 | 521.6 | 472.7 |
| cin (fF) | input capacitance | 459.1 | 376.9 | 524.0 |
| vn (nV/rtHz) | input noise voltage of the IP | 1.142 | 1.115 | 1.157 |
| a1 | LNA voltage gain, rfin to lnaout | 28.17 | 26.12 | 29.77 |
| a3 (1/V^2) | LNA cubic term | -41067 | -52722 | -30711 |
| gm (mS) | transconductance into the switch | 1.838 | 1.782 | 1.896 |
| m3 (1/V^2) | transconductor cubic term | -3.63 | -4.63 | -2.80 |
| rout (ohm) | IF output resistance | 7236 | 8015 | 6434 |
| cout (pF) | IF output capacitance | 3.24 | 3.54 | 2.95 |

The switching voltage vsw is 10 mV at every corner. The LO buffer's gain of about five ahead of a pair that switches over a few Vt makes the switching hard at the 200 mV LO, so the fit leaves it fixed.

## Limitations

- The conversion gain lies above the 22.8 dB top of its budget at fast_hot (23.70 dB at the fast, cold, 1.5 V crossing).
- The single-sideband noise figure with an ideal preselector misses its 4.2 dB target at tt (see the README's results).
- At slow process, 70 C and 1.3 V, mismatch takes the conversion gain under the 20.8 dB bottom of its budget in 8 of 32 samples (least 20.56 dB, `make long`), though above the 20 dB limit. Under KLU, 2 of those 32 samples failed their operating point and ran again on the default solver.
- The LO subsystem is judged outside CI (`make lo`), because its testbenches with the extracted bias cost more than CI's budget holds.
- The receiver's LO sits 70 to 83 kHz below 210.7 MHz over the conversion window, against the 10 kHz that keeps whole LO cycles in the window, because the tank's common mode still settles after the tuning search's short runs.
- The phase noise estimate misses the -117 dBc/Hz target at tt by about 11 dB.
- The prescaler's fast_hot run on the VCO stopped during its supply ramp in the last `make lo` run, and every deck that holds the prescaler ramps its supply after the operating point, which fails with it powered.
- The power-down rows are judged on emel_top, because on emel_rx the prescaler fails its transient after pd falls.
- The LO blocks are simulated on their schematics and are not drawn.
