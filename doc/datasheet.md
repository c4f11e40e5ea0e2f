# EMEL receive front end

EMEL converts a 200 MHz signal from a 50 ohm antenna port to a 10.7 MHz IF at about 1.1 mA from a 1.3 to 1.5 V cell. It is IP on IHP SG13G2 for the body-worn link between two hearing-aid ear-pieces and a belt unit, which uses the 174 to 223 MHz band. A two-stage shunt-feedback npn13G2 LNA drives a current-folded single-balanced mixer, and a differential-pair buffer squares the LO for the switching pair. The LNA's 500 ohm input resistance comes from a Miller feedback resistor around its first stage, so the match costs little noise. A PTAT bias with start-up feeds every block.

You provide the L-match ahead of rfin, the LO, the IF filter, and an image-rejecting preselector ahead of the match.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vcc_lna, vcc_mix, vcc_lo, vcc_bias | supply | one supply pin a block, all tied to the same cell |
| gnd | supply | ground |
| rfin | input | LNA input, 500 ohm in parallel with about 0.34 pF, biased at one Vbe, DC-blocked off chip |
| lop, lon | input | LO input, AC-coupled on chip |
| ifout | output | IF output, about 6 kohm in parallel with 3.8 pF, AC-coupled off chip |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.3 to 1.5 V, 1.4 V typical |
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
- **extracted**: the LNA and the bias from their layout with wire capacitance, the mixer and the LO buffer from their schematics, as the sign-off runs the chain;
- **model**: the Verilog-A model, fitted at the same corner from the extracted block runs;
- **estimate**: built from noise runs on the schematics, because ngspice has no periodic noise analysis.

Gain and compression are referred to the EMF of the 50 ohm source and its available power. The transistor and model figures come from the CI run of commit 87fdbb9 (`bash .ci/run` in a fresh clone, signoff 1.6c), and the cascade estimate from `make cascade` on commit bf69845, whose circuits are the same.

| Parameter | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Conversion gain (dB) | at least 20 | 23.24 | 22.23 | 24.17 | extracted |
| Conversion gain at slow process, 1.3 V and 70 C (dB) | at least 20.8 (project row) | | 21.61 | | extracted |
| LNA noise figure at 200 MHz (dB) | at most 5, 3.5 at tt as a stretch goal | 2.49 | 2.30 | 2.64 | extracted |
| LNA input resistance at 200 MHz (ohm) | | 501 | 535 | 469 | extracted |
| Input 1 dB compression (dBm) | at least -47 | -44.08 | -45.37 | -43.08 | extracted |
| Gain spread from -20 to 70 C at tt and 1.4 V (dB) | at most 2 | 0.48 | | | extracted |
| Start-up after a 1 us supply ramp, every bias current within 2% (us) | at most 5 | 1.91 | 2.60 | 1.34 | extracted |
| Supply current (mA) | at most 1.3 | 1.146 | | | extracted |
| Highest HBT Vce (V) | below BVCEO 1.4 | 1.162 | 1.239 | 1.171 | extracted |
| Least phase margin of the LNA loops (deg) | at least 45 | 100.6 | 98.0 | 104.1 | extracted |
| Conversion gain of the model (dB) | at least 20 (project row) | 23.24 | 22.21 | 24.17 | model |
| Model against transistors, conversion gain (dB) | at most 0.5 | 0.004 | 0.020 | 0.002 | model |
| Two-tone IIP3, each tone at -50 dBm (dBm) | at least -36 as a stretch goal | -34.96 | -36.07 | -33.82 | model |
| LNA noise figure at 200 MHz (dB) | | 2.50 | 2.31 | 2.65 | model |
| Single-sideband cascade noise figure (dB) | | 7.35 | | | estimate |

At tt the supply current divides into 0.329 mA in the LNA, 0.658 mA in the mixer, 0.067 mA in the LO buffer and 0.092 mA in the bias. Over 8 fixed-seed mismatch samples at tt the least conversion gain is 22.59 dB and the least 1 dB compression point is -44.01 dBm. The model's IIP3 misses its stretch goal at slow_cold by 0.07 dB, where the chain's 1 dB compression point is lowest. The model's noise figure, read at ifout with the switch held on, agrees with the transistors' within 0.01 dB at every corner.

## Curves

![Conversion gain against input power at tt](conv_gain.png)

The dots are the four levels of the compression testbench on transistors, and the line is a sweep of the model in 2 dB steps, which takes 13 s where the transistors take about 5 min for four levels. The model lies within 0.07 dB of the transistors at every level, and its 1 dB compression point is -44.2 dBm against their -44.1 dBm. From about -40 dBm up the cubic terms are held at their peaks, the transconductor's first, so the model's output saturates instead of turning back.

![LNA noise figure and input match at tt](lna_nf.png)

The noise figure is that of the LNA through the L-match, from .noise on the extracted netlist with the LO quiet. It is 2.49 dB at 200 MHz, 2.94 dB at 174 MHz and 2.64 dB at 223 MHz. The match is centred at 200 MHz, and its reflection stays below -9.3 dB across the 174 to 223 MHz band.

Both curves, and the figures read from them here, come from a run of `make curves` on commit 270460c, which adds the pictures. It runs the model and compression testbenches at tt, then the two sweeps from their results.

## Cascade noise figure

The cascade noise figure is a single-sideband estimate, made by `make cascade` at tt on the schematics. The LNA's noise is simulated at 200 MHz and at the 221.4 MHz image with the LO quiet, and both are referred to the source's EMF through the LNA's gain at 200 MHz, because the image converts with the signal's gain. The mixer is then simulated with its LO frozen in each of its two states, while its IF output is held at its switching average. Noise that enters below the switching pair (Q3, its bias and degeneration, the fold and the tail) is referred to the EMF through the frozen RF gain in the state where Q4 conducts, and is then multiplied by pi^2/2, because the signal converts with a factor of 1/pi while this noise folds in from every LO harmonic with a weight of 1/2. Noise that reaches the IF output directly (the switching pair, the load, the bleed and the IF port) is averaged over the two states and referred through the conversion gain of the transient testbench. Noise at 10.7 MHz ahead of the mixer also reaches the IF through the LO's mean value, at a quarter of its frozen power. The sum, divided by the thermal noise of the 50 ohm source at 290 K, is the single-sideband noise factor.

| Part | Share of the source's noise |
|---|---|
| Source, signal band | 1.000 |
| LNA, signal band | 0.788 |
| Source and LNA, image band | 1.524 |
| Mixer, Q3 side | 0.121 |
| Mixer, IF side | 0.607 |
| Source, match and LNA at 10.7 MHz, fed through | 1.397 |
| Noise factor | 5.437 (7.35 dB) |

Without the feed-through term the estimate is 6.06 dB. The image band counts fully here because the estimate has no preselector ahead of the match. Note that the bleed's reference (its diode, source resistor and sink) gives 0.50 of the source's noise, most of the IF side, because the 17:1 bleed mirror copies its noise into the IF node.

## Behavioural model

The Verilog-A model `model/emel_fe.va` has the pins rfin, lop, lon and ifout and is built with `make model` into `build/model/emel_fe.osdi`, which ngspice loads with `osdi`. It is an input resistance with capacitance at rfin, an input noise voltage, the LNA's voltage gain with a cubic term, a transconductor with its own cubic term whose current is steered to ifout by 0.5(1 + tanh(V(lop, lon)/vsw)), and the IF output resistance with capacitance around a DC level.

The model testbench fits every parameter at the corner it runs at, and the table gives the fit of the CI run of commit 87fdbb9. It runs the LNA with its real load (the whole front end with the LO quiet), and the mixer and LO buffer from the LNA's own output impedance (the whole front end with the RF source at zero and a current driven into lnaout). The transconductance is then scaled so that the model's mixer alone gives the mixer run's conversion. The model and the transistor chain finally run through the same conversion testbench and window. The fitted card is written as `emel_fe_fit.mod` in the testbench's run folder.

| Parameter | Meaning | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| rin (ohm) | input resistance | 501.1 | 534.7 | 469.4 |
| cin (fF) | input capacitance | 344.8 | 280.4 | 399.7 |
| vn (nV/rtHz) | input noise voltage of the IP | 1.154 | 1.134 | 1.162 |
| a1 | LNA voltage gain, rfin to lnaout | 27.05 | 25.15 | 28.58 |
| a3 (1/V^2) | LNA cubic term | -39059 | -49442 | -29760 |
| gm (mS) | transconductance into the switch | 2.089 | 1.930 | 2.285 |
| m3 (1/V^2) | transconductor cubic term | -4.30 | -5.87 | -3.28 |
| rout (ohm) | IF output resistance | 5956 | 6511 | 5382 |
| cout (pF) | IF output capacitance | 3.85 | 4.11 | 3.60 |

The switching voltage vsw is 10 mV at every corner. The LO buffer's gain of about five ahead of a pair that switches over a few Vt makes the switching hard at the 200 mV LO, so the fit leaves it fixed.

## Limitations

- The conversion gain lies above the 22.8 dB top of its budget at tt and fast_hot (24.58 dB at the fast, cold, 1.5 V crossing).
- The cascade noise figure counts the IF-band noise of the source and LNA that the mixer passes. A high-pass ahead of the transconductor, or a filter on the bleed's reference, would lower it, and neither is built.
- A whole CI run takes 35.4 minutes on 8 cores, longer than the 30 minutes aimed at.
