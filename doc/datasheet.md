# EMEL receive front end

EMEL converts a 200 MHz signal from a 50 ohm antenna port to a 10.7 MHz IF at about 1.1 mA from a 1.3 to 1.5 V cell, and draws about 0.01 uA when its power-down input is high. It is IP on IHP SG13G2 for the body-worn link between two hearing-aid ear-pieces and a belt unit, which uses the 174 to 223 MHz band. A two-stage shunt-feedback npn13G2 LNA drives a current-folded single-balanced mixer, and a differential-pair buffer squares the LO for the switching pair. The LNA's 500 ohm input resistance comes from a Miller feedback resistor around its first stage, so the match costs little noise. A PTAT bias with start-up feeds every block.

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

Gain and compression are referred to the EMF of the 50 ohm source and its available power. Every figure comes from the CI run of commit f59a693 (`bash .ci/run` in a fresh clone, signoff 1.6c).

| Parameter | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Conversion gain (dB) | at least 20 | 22.61 | 21.96 | 23.09 | extracted |
| Conversion gain at slow process, 1.3 V and 70 C (dB) | at least 20.8 (project row) | | 21.04 | | extracted |
| LNA noise figure at 200 MHz (dB) | at most 5, 3.5 at tt as a stretch goal | 2.47 | 2.29 | 2.62 | extracted |
| LNA input resistance at 200 MHz (ohm) | | 497 | 522 | 473 | extracted |
| Input 1 dB compression (dBm) | at least -47, target -45.0 | -43.83 | -44.81 | -42.80 | extracted |
| IF rejection, 200 MHz gain less the gain of a 10.7 MHz tone (dB) | | 19.67 | 18.15 | 21.24 | extracted |
| Gain spread from -20 to 70 C at tt and 1.4 V (dB) | at most 2 | 0.74 | | | extracted |
| Start-up after a 1 us supply ramp, every bias current within 2% (us) | at most 5 | 1.92 | 2.61 | 1.36 | extracted |
| Supply current (mA) | at most 1.3, target 1.15 | 1.146 | | | extracted |
| Highest HBT Vce (V) | below BVCEO 1.4 | 1.185 | 1.245 | 1.264 | extracted |
| Least phase margin of the LNA loops (deg) | at least 45 | 95.4 | 93.1 | 98.7 | extracted |
| Supply current with pd high (uA) | at most 1 (project row) | 0.012 | 0.011 | 0.016 | extracted |
| Wake-up after pd falls, later of three wakes (us) | at most 5 (project row) | 2.24 | 2.84 | 1.77 | extracted |
| Highest HBT Vce over power-down (V) | at most 1.4 (project row) | 1.221 | 1.160 | 1.283 | extracted |
| Conversion gain of the model (dB) | at least 20 (project row) | 22.60 | 21.92 | 23.09 | model |
| Model against transistors, conversion gain (dB) | at most 0.5 | 0.009 | 0.038 | 0.005 | model |
| Two-tone IIP3, each tone at -50 dBm (dBm) | at least -36 as a stretch goal, target -35.8 | -34.63 | -35.55 | -33.56 | model |
| LNA noise figure at 200 MHz (dB) | | 2.49 | 2.30 | 2.64 | model |
| Single-sideband noise figure, no preselector (dB) | at most 6.0 (project row) | 5.40 | 5.24 | 5.55 | estimate |
| Single-sideband noise figure, ideal preselector (dB) | | 4.22 | 4.00 | 4.42 | estimate |

At tt the supply current divides into 0.328 mA in the LNA, 0.657 mA in the mixer, 0.068 mA in the LO buffer and 0.092 mA in the bias. Over 8 fixed-seed mismatch samples at tt the least conversion gain is 22.02 dB and the least 1 dB compression point is -43.72 dBm. The gain is 22.98 dB at -20 C and 22.24 dB at 70 C. The transconductor's current holds from -20 to 70 C, so the compression point keeps its -45.0 dBm margin target and the model's IIP3 its 0.2 dB margin above the stretch goal at every corner. The model's noise figure, read at ifout with the switch held on, agrees with the transistors' within 0.02 dB at every corner.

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
| Supply current with pd high, at the end of a 6 us hold (uA) | at most 1 | 0.012 | 0.011 | 0.016 |
| Wake-up, every bias current within 2% after pd falls, later of three wakes (us) | at most 5 | 2.24 | 2.84 | 1.77 |
| Highest HBT Vce over the run (V) | at most 1.4 | 1.221 | 1.160 | 1.283 |

The switches draw no current while the part runs. The PMOS switch above the folding resistor is 32 ohm at tt and drops 11 mV, which was taken out of the folding resistor.

## Behavioural model

The Verilog-A model `model/emel_fe.va` has the pins rfin, lop, lon and ifout and is built with `make model` into `build/model/emel_fe.osdi`, which ngspice loads with `osdi`. It is an input resistance with capacitance at rfin, an input noise voltage, the LNA's voltage gain with a cubic term, a transconductor with its own cubic term whose current is steered to ifout by 0.5(1 + tanh(V(lop, lon)/vsw)), and the IF output resistance with capacitance around a DC level.

The model testbench fits every parameter at the corner it runs at, and the table gives the fit of the CI run of commit f59a693. It runs the LNA with its real load (the whole front end with the LO quiet), and the mixer and LO buffer from the LNA's own output impedance (the whole front end with the RF source at zero and a current driven into lnaout). The transconductance is then scaled so that the model's mixer alone gives the mixer run's conversion. The model and the transistor chain finally run through the same conversion testbench and window. The fitted card is written as `emel_fe_fit.mod` in the testbench's run folder.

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
- The single-sideband noise figure with an ideal preselector, 4.22 dB at tt, misses its 4.2 dB target by 0.02 dB.
- At slow process, 70 C and 1.3 V, mismatch can take the conversion gain just under the 20.8 dB bottom of its budget (20.79 dB in one of two samples outside CI), though well above the 20 dB limit. Under the testbenches' KLU solver, some mismatch samples there have failed to reach an operating point, and no fallback is built yet.
- A whole CI run takes longer than the 150 core-minutes aimed at, though it stays within 30 minutes and 200 core-minutes (see the README).
