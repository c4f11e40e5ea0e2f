# EMEL

EMEL is a 200 MHz receiver IP on IHP SG13G2 for the body-worn link between two hearing-aid ear-pieces and a belt unit (174 to 223 MHz). It runs from a 1.3 to 1.5 V cell from -20 to 70 C. A two-stage shunt-feedback npn13G2 LNA amplifies the antenna signal, and a current-folded single-balanced mixer converts it to a 10.7 MHz IF. The LNA's 500 ohm input resistance is set by a Miller feedback resistor around its first stage rather than by a shunt resistor, so the match adds little noise. A bench L-match with a Q 50 coil steps the 50 ohm port up to it. The receiver emel_rx makes its own LO: an LC VCO on an off-chip 220 nH coil, with on-chip varactors and a two-bit band switch, a buffer that feeds the mixer's LO buffer, and a 16/17 prescaler whose output clocks a synthesizer's counters. The front end emel_top is the same chain with the LO brought in from outside; it is what the specification's rows judge. Image rejection belongs to an off-chip preselector. A power-down input turns every block off for a duty-cycled link, and the bias restarts by itself when it is released.

```
 bench                          emel_rx                                            bench
 50 ohm --C_dc--L(Q 50)--+--rfin--> emel_lna --lnaout--> emel_mixer --ifout--C_if-- 600 ohm
                       C_sh                                  ^  ^
 coil 220 nH --tank_p/tank_n--> emel_vco --> emel_vcobuf --+--> emel_lobuf --lo_p/lo_n
 vtune, band1, band0 ------------^                         +--> emel_prescaler --fdiv--> counters
 mc ----------------------------------------------------------------^
 pd --------------------------------------> emel_bias --> a reference current to each block

 emel_top (front end): the same without the LO blocks, the LO from the bench on lop/lon
```

| Block | Content | Drawn |
|---|---|---|
| emel_bias | PTAT core of 4 and 32 npn units on rppd for the LNA, the LO buffer and the prescaler, a second core on rsil whose current holds over temperature for the mixer, the VCO and its buffer, start-up, eight reference outputs (three of them for the LO subsystem, unused in emel_top), a power-down inverter whose output is the bias's own supply rail | yes, 43,456 um2 (232 by 187 um) |
| emel_lna | Q1 (four units) with the Miller feedback resistor R_F1, DC-coupled Q2 (ten units) with emitter degeneration and a light feedback R_F2, filtered sg13_hv PMOS sources | yes, 16,910 um2 |
| emel_mixer | Q3 of ten units with 316 ohm of RF degeneration, biased by a 1:10 replica on rppd, folding resistor behind a power-down switch, a 1.37 pF cap_cmim into the switching pair Q4 and Q5 that rejects the IF band, NMOS tail and PMOS bleed with filtered gates, IF load | yes, 90,445 um2 (307 by 294 um) |
| emel_lobuf | AC-coupled npn differential pair with rppd loads and an NMOS tail, DC-coupled to the switching pair | yes, 5,547 um2 (82 by 68 um) |
| emel_vco | cross-coupled npn13G2 pair fed from degenerated sg13_hv PMOS sources whose legs the band bits add, eleven sg13_hv_svaricap varactors from the tank to vtune, two cap_cmim pairs through floating sg13_hv NMOS switches (band0 and band1) | no, schematic |
| emel_vcobuf | AC-coupled npn pair on 0.2 pF from the tank, 5 kohm rppd loads, NMOS tail, driving the LO buffer and the prescaler | no, schematic |
| emel_prescaler | synchronous divide-by-4/5 of six single-level current-mode latches whose tails an NMOS pair steers from an AC-coupled clock driver, an asynchronous divide-by-4, mc held in a latch clocked by fdiv, a converter to CMOS into 0.5 pF | no, schematic |

A Verilog-A model of the whole front end, `model/emel_fe.va`, is fitted from the block simulations at each corner, agrees with the transistors on conversion gain, and serves the records too long to simulate on transistors. The document Datasheet gives the pins, the figures with their sources, the curves, the cascade noise estimate and the model.

Each block is one SPICE subcircuit in `circuits/`. `emel_top` and `emel_rx` connect them, carry the wire loads between blocks, and bring out a supply pin for each block, so that the testbenches can measure each block's current. The four blocks of the front end are drawn as Magic Tcl scripts in `layout/`, on the shared drawing procedures of `layout/draw.tcl`, and built into GDS by `make layout`. Each passes the kit's KLayout DRC and matches its schematic in LVS. Their pictures are `doc/emel_lna.png`, `doc/emel_bias.png`, `doc/emel_mixer.png` and `doc/emel_lobuf.png`. The LO blocks are simulated on their schematics until they are drawn.

## Ports

| Port | Direction | Description |
|---|---|---|
| vcc_lna, vcc_mix, vcc_lo, vcc_bias | supply | 1.3 to 1.5 V, 1.4 V typical, rising from 0 V over 1 us or longer, all from the same cell |
| gnd | supply | ground |
| rfin | input | LNA input, 500 ohm, DC at Vbe, DC-blocked off chip |
| lop, lon | input | LO, 200 mV peak differential at 210.7 MHz, AC-coupled on chip |
| ifout | output | IF at 10.7 MHz, AC-coupled off chip into 600 ohm |
| pd | input | power-down, CMOS level of vcc_bias, high for off |

emel_rx has the same pins less lop and lon, and adds these:

| Port | Direction | Description |
|---|---|---|
| vcc_vco, vcc_pre | supply | the VCO with its buffer, and the prescaler |
| tank_p, tank_n | analog | the off-chip 220 nH coil between them |
| vtune | input | tuning voltage, 0.2 V to vcc less 0.2 V |
| band1, band0 | input | band select, CMOS level of vcc_vco |
| mc | input | modulus control, CMOS level of vcc_pre: low divides by 16, high by 17 |
| fdiv | output | the LO divided by 16 or 17, CMOS level of vcc_pre, into 0.5 pF |

## Results

The figures of the first table come from the CI run of commit 51e714e (`bash .ci/run` in a fresh clone, signoff 1.6c, 2026-12-21), which ended with SIGNOFF PASS on all five configurations. In `signoff/emel.toml` every block is simulated as extracted from its layout, with wire capacitance, and `emel_top` adds the wire loads between blocks. The tool's own tables call such a chain figure "configured", because the chain runs through `emel_top`, which has no layout of its own. The model's figures come from the model testbench, which fits the model at each corner from the same netlists, and the cascade noise figures from the cascade testbench, which is an estimate built from noise runs on the same netlists. Each drawn block's own configuration simulates that block extracted and the others as schematics.

| Figure | Limit | Netlist | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| Conversion gain, EMF to 600 ohm (dB) | at least 20 | all extracted | 22.61 | 21.96 | 23.09 |
| Conversion gain at slow process, 1.3 V and 70 C (dB) | at least 20.8 (project row) | all extracted | | 21.04 | |
| Conversion gain (dB) | at least 20 | mixer extracted, alone drawn | 22.65 | 22.04 | 23.09 |
| Conversion gain (dB) | at least 20 | LO buffer extracted, alone drawn | 23.12 | 22.53 | 23.55 |
| LNA noise figure at 200 MHz (dB) | at most 5, stretch 3.5 at tt | all extracted | 2.47 | 2.29 | 2.62 |
| LNA noise figure at 200 MHz (dB) | at most 5 | LNA extracted, alone drawn | 2.47 | 2.28 | 2.62 |
| LNA input resistance at 200 MHz (ohm) | target 450 to 550 at tt | all extracted | 497 | 522 | 473 |
| Input 1 dB compression (dBm) | at least -47, target -45.0 | all extracted | -43.83 | -44.81 | -42.80 |
| Input 1 dB compression, worst of 8 mismatch seeds (dBm) | at least -47, target -45.0 | all extracted | -44.09 | | |
| Conversion gain, worst of 8 mismatch seeds (dB) | at least 20 | all extracted | 21.95 | | |
| Gain spread from -20 to 70 C, typical process, 1.4 V (dB) | at most 2 | all extracted | 0.74 | | |
| Start-up with the LO on through the start, time within 2% after the ramp (us) | at most 5 | all extracted | 1.93 | 2.62 | 1.38 |
| Start-up with the LO quiet (us) | at most 5 | bias extracted, alone drawn | 2.02 | 2.71 | 1.43 |
| Start-up with the LO quiet, worst of 8 mismatch seeds (us) | at most 5 | bias extracted, alone drawn | 2.06 | | |
| Supply current (mA) | at most 1.3, target 1.15 | all extracted | 1.150 | | |
| Highest HBT Vce, 1 us supply ramp and running (V) | at most 1.4 | all extracted | 1.187 | 1.260 | 1.266 |
| Highest reverse HBT Veb (V) | at most 1.0 | all extracted | 0.101 | 0.101 | 0.102 |
| Least phase margin of the LNA loops (deg) | at least 45 | all extracted | 95.4 | 93.1 | 98.7 |
| Supply current with pd high, worst of three holds (uA) | at most 1 (project row) | all extracted | 0.100 | 0.126 | 0.082 |
| Wake-up after pd falls, later of three wakes (us) | at most 5 (project row) | all extracted | 2.23 | 2.83 | 1.76 |
| Highest HBT Vce over power-down (V) | at most 1.4 (project row) | all extracted | 1.218 | 1.158 | 1.276 |
| Single-sideband noise figure, no preselector (dB) | at most 6.0 (project row), target 5.6 at tt | estimate, all extracted | 5.40 | 5.24 | 5.55 |
| Single-sideband noise figure, ideal preselector (dB) | target 4.2 at tt | estimate, all extracted | 4.22 | 4.00 | 4.42 |
| IF rejection, 200 MHz gain less the gain of a 10.7 MHz tone (dB) | | all extracted | 19.67 | 18.15 | 21.24 |
| Conversion gain of the model (dB) | at least 20 (project row) | model | 22.60 | 21.92 | 23.09 |
| Model against transistors, conversion gain (dB) | at most 0.5 | model and all extracted | 0.009 | 0.038 | 0.005 |
| Two-tone IIP3 of the model (dBm) | stretch, at least -36, target -35.8 | model | -34.63 | -35.55 | -33.56 |
| LNA noise figure of the model (dB) | | model | 2.49 | 2.30 | 2.64 |

The LO subsystem's rows are judged outside CI by `make lo` (crossings/emel_lo.toml), because with the extracted bias its testbenches cost more than CI's budget holds, and they are listed in `signoff/pending` as not signed off in CI. Every figure below comes from its run on commit 7a8db7f, which ended SIGNOFF FAIL on two rows that are listed: the LO's distance from 210.7 MHz, and the prescaler's fast_hot run, which stopped during its supply ramp.

| Figure | Limit | Netlist | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| Receiver conversion gain from its own LO (dB) | at least 20 (project row) | receiver, front end extracted, LO blocks schematic | 22.52 | 21.88 | 22.95 |
| Receiver LO distance from 210.7 MHz over the window (kHz) | at most 10 (project row) | same | 78 | 70 | 83 |
| Receiver supply current (mA) | at most 1.45 at tt (project row) | same | 1.344 | | |
| Lowest LO over the bands (MHz) | at most 179.2 (project row) | bias extracted, LO blocks schematic | 175.7 | 173.1 | 178.5 |
| Highest LO over the bands (MHz) | at least 240.7 (project row) | same | 261.4 | 251.9 | 268.8 |
| Least overlap of adjacent bands (%) | at least 20 (project row) | same | 54.4 | 34.2 | 66.1 |
| Highest HBT Vce and base-collector forward bias in the LO blocks (V) | at most 1.4 and 0.4 (project rows) | same | 0.878, 0.331 | 0.920, 0.256 | 0.839, 0.380 |
| VCO and buffer current with their references (uA) | at most 45 and 55 at tt (project rows) | same | 41.5, 49.8 | | |
| VCO phase noise at 100 kHz, estimate (dBc/Hz) | at most -100 (project row), target -117 at tt | estimate, bias extracted, LO blocks schematic | -106.1 | -106.4 | -104.1 |
| VCO wake after pd falls (us) | at most 5 (project row) | bias extracted, LO blocks schematic | 0.72 | 1.24 | 0.55 |
| Prescaler periods not as commanded, from the VCO at its extremes | 0 (project row) | bias extracted, LO blocks schematic | 0 | 0 | no value, stopped at 5.2 ns |
| Prescaler current with its reference (uA) | at most 170 at tt, goal 130 (project row) | same | 116.7 | | |

At tt the supply current divides into 0.328 mA in the LNA, 0.657 mA in the mixer, 0.068 mA in the LO buffer and 0.096 mA in the bias, which includes the 4 uA master of the VCO's sink reference that runs with emel_top too. The gain is 22.98 dB at -20 C and 22.24 dB at 70 C. The drawn mixer costs about 0.36 dB of conversion gain against its schematic (22.97 dB at tt in the CI run of commit 76171bf), mostly through the capacitance on Q3's base (see the failure log), which also moves the compression point up by 0.2 to 0.3 dB, so the -45.0 dBm and 0.2 dB margin targets are now met at every corner and sample. The preselector figure at tt is 0.02 dB above its 4.2 dB target. The planted faults are caught: the mixer's bypass capacitor typed at a tenth of its size takes the slow, hot, low-supply gain to 19.81 dB, below 20.8 dB, the bias's PTAT source resistor drawn 30 um long fails LVS, the mixer's IF load resistor typed at a tenth of its length takes the IF output resistance of the model's card to 478 to 557 ohm over the three corners, under its 3 kohm row, and the bias's LNA pull-ups gated by pd instead of the bias rail keep the LNA shut, so the powerdown testbench reports no wake within its 6 us window. Both mixer faults are made in the schematic and in the layout script alike, so that LVS still matches and the extracted mixer carries them.

Every block's shortest testbench was also run outside CI (`make crossings`, started on commit 8e54e57) at twelve crossings of process, supply, temperature and passives, with every block extracted. Every row was met there, and the least conversion gain was 21.04 dB at slow process, 70 C and 1.3 V. The document Crossings records the corners and every figure, and the long mismatch runs of `make long`. The VCO's tuning rows at the crossings were added since, and were not yet run.

## Using the project

You need ngspice 45 with OSDI, OpenVAF, the IHP SG13G2 PDK under `$PDK_ROOT`, Magic, Netgen and KLayout, a Python with the `klayout` module in `$PYTHON_EXE`, tclsh 8.6 with tcllib, GNU make, and the sign-off tool `signoff`, which judges every figure against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

`make curves` also needs gnuplot (Debian's gnuplot-nox).

Build the layouts and the model, and run every testbench at the typical corner:

```
make all
```

Run the whole sign-off of the five configurations side by side, then the measurement tests:

```
make check
```

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/emel.toml | models | every locked row of the specification on the whole chain, with every block extracted |
| signoff/emel_lna.toml | analog | DRC, LVS and the noise figure of the drawn LNA |
| signoff/emel_bias.toml | analog | DRC, LVS and the start-up of the drawn bias, also over 8 mismatch seeds |
| signoff/emel_mixer.toml | analog | DRC, LVS and the conversion gain of the drawn mixer, the other blocks as schematics |
| signoff/emel_lobuf.toml | analog | DRC, LVS and the conversion gain of the drawn LO buffer, the other blocks as schematics |

A whole `bash .ci/run` of commit 8478947 in a fresh clone with an empty HOME, on an idle 8-core machine, took 20.3 minutes (1221 s), with 132.9 minutes of user time and 0.8 minutes of system time (bash's `time`), so 133.7 core-minutes. One conversion run at tt in the same run took 137.1 s of CPU, as the conversion testbench logs it, so the whole run costs 58.5 such runs. That is within the 30 minutes and the 200 core-minutes that a 2-core machine can finish in CI's 120 minutes, and within the 150 core-minutes aimed at. The margin depends on the machine: the runs of commits 3e9c8ea and 88b0bfe, with the same testbenches on a slower 8-core machine, took 43.1 and 41.2 minutes and 286.5 and 266.9 core-minutes, or 54.3 and 64.3 of their own conversion runs of 316.6 and 249.1 s. The LO subsystem's testbenches are not in CI. Longer runs are kept out of CI:

| Target | Run |
|---|---|
| `make crossings` | each block's shortest testbench at the crossings of the corners, and the VCO's tuning against 182.9 and 236.0 MHz |
| `make lo` | the LO subsystem's rows at the three corners (crossings/emel_lo.toml): tuning, phase noise, wake, the prescaler on the VCO and the receiver's conversion |
| `make noise` | each device's share of the source's noise at 200 MHz, LNA on its schematic at tt |
| `make cascade` | the cascade testbench at tt alone, with each part of the noise estimate |
| `make curves` | the datasheet's curves, from the model and compression testbenches at tt |
| `make plots` | the layout pictures under doc/, from the built GDS |
| `make long` | the conversion testbench over 32 mismatch samples (seed 7) at slow process, 70 C and 1.3 V and at fast process, -20 C and 1.5 V |

## Layout of the repository

| Folder | Content |
|---|---|
| circuits | one subcircuit a block, and emel_top |
| model | the Verilog-A model of the front end |
| layout | the Magic scripts of the drawn blocks, their shared drawing procedures, the npn unit generator and the GDS finishing step |
| benches | ngspice testbenches, the shared bench ports, and their post-processing in Tcl |
| meas | the Tcl measurement package `emelmeas` |
| tests | tcltest suite of the measurement package, its inputs, and planted faults |
| signoff | the locked limits, the sign-off configurations and the pending list |
| crossings | the configurations run outside CI: the crossings, the long mismatch runs and the LO subsystem |
| doc | the datasheet and its curves, the design review table, the crossings, the log of design failures and the layout pictures |
