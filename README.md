# EMEL

EMEL is a 200 MHz receive front end IP on IHP SG13G2 for the body-worn link between two hearing-aid ear-pieces and a belt unit (174 to 223 MHz). It draws about 1.1 mA from a 1.3 to 1.5 V cell and works from -20 to 70 C. A two-stage shunt-feedback npn13G2 LNA amplifies the antenna signal, and a current-folded single-balanced mixer converts it to a 10.7 MHz IF. The LNA's 500 ohm input resistance is set by a Miller feedback resistor around its first stage rather than by a shunt resistor, so the match adds little noise. A bench L-match with a Q 50 coil steps the 50 ohm port up to it. The LO comes from outside, and image rejection belongs to an off-chip preselector.

```
 bench                          emel_top                                           bench
 50 ohm --C_dc--L(Q 50)--+--rfin--> emel_lna --lnaout--> emel_mixer --ifout--C_if-- 600 ohm
                       C_sh                                  ^  ^
 LO 210.7 MHz, 50 ohm a side ---lop/lon--> emel_lobuf --lo_p/lo_n
                                            emel_bias --> a reference current to each block
```

| Block | Content |
|---|---|
| emel_bias | PTAT core of 4 and 32 npn units on rppd for the LNA and LO buffer, a second core on rsil whose current holds over temperature for the mixer, start-up, five reference outputs |
| emel_lna | Q1 with the Miller feedback resistor R_F1, DC-coupled Q2 with emitter degeneration and feedback R_F2, filtered sg13_hv PMOS sources |
| emel_mixer | degenerated Q3 biased by a 1:10 replica, folding resistor and cap_cmim into the switching pair Q4 and Q5, NMOS tail, IF load with a PMOS bleed carrying Q4's DC |
| emel_lobuf | AC-coupled npn differential pair with rppd loads and an NMOS tail, DC-coupled to the switching pair |

Each block is one SPICE subcircuit in `circuits/`. `emel_top` connects them and brings out a supply pin for each block, so that the testbenches can measure each block's current.

## Ports

| Port | Direction | Description |
|---|---|---|
| vcc_lna, vcc_mix, vcc_lo, vcc_bias | supply | 1.3 to 1.5 V, 1.4 V typical, all from the same cell |
| gnd | supply | ground |
| rfin | input | LNA input, 500 ohm, DC at Vbe, DC-blocked off chip |
| lop, lon | input | LO, 200 mV peak differential at 210.7 MHz, AC-coupled on chip |
| ifout | output | IF at 10.7 MHz, AC-coupled off chip into 600 ohm |

## Results

All figures come from the sign-off run `signoff run signoff/emel.toml` (signoff 1.6c) of 2026-12-20, on the schematics of every block. No block is drawn yet, so none is extracted, and no figure comes from the model, which is not built yet.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Conversion gain, EMF to 600 ohm (dB) | at least 20 | 23.03 | 22.54 | 23.61 |
| LNA noise figure at 200 MHz (dB) | at most 5, stretch 3.5 at tt | 3.52 | 3.26 | 3.74 |
| LNA input resistance at 200 MHz (ohm) | target 450 to 550 at tt | 510 | 555 | 471 |
| Input 1 dB compression (dBm) | at least -47 | -44.27 | -45.44 | -43.22 |
| Input 1 dB compression, worst of 8 mismatch seeds (dBm) | at least -47 | -44.61 | | |
| Conversion gain, worst of 8 mismatch seeds (dB) | at least 20 | 22.21 | | |
| Gain spread from -20 to 70 C, typical process, 1.4 V (dB) | at most 2 | 1.75 | | |
| Start-up, time within 2% after the ramp (us) | at most 5 | 1.94 | 2.64 | 1.37 |
| Supply current (mA) | at most 1.3 | 1.142 | | |
| Highest HBT Vce (V) | at most 1.4 | 1.154 | 1.226 | 1.065 |
| Highest reverse HBT Veb (V) | at most 1.0 | 0.102 | 0.116 | 0.102 |
| Least phase margin of the LNA loops (deg) | at least 45 | 104.2 | 101.6 | 105.3 |
| Model against transistors, conversion gain (dB) | at most 0.5 | not built | | |

At tt the supply current divides into 0.316 mA in the LNA, 0.665 mA in the mixer, 0.067 mA in the LO buffer and 0.094 mA in the bias. The gain is 23.96 dB at -20 C and 22.22 dB at 70 C. The noise figure misses the stretch goal of 3.5 dB at tt by 0.02 dB, and a stretch goal gates nothing. The open items are listed in `signoff/pending`.

## Using the project

You need ngspice 45 with OSDI, the IHP SG13G2 PDK under `$PDK_ROOT`, tclsh 8.6 with tcllib, GNU make, and the sign-off tool `signoff`, which judges every figure against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

Build everything and run every testbench at the typical corner:

```
make all
```

Run the measurement tests and the whole sign-off at every corner:

```
make check
```

`make long` runs the compression bench over 30 mismatch samples, which is too long for CI.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits | one subcircuit a block, and emel_top |
| benches | ngspice testbenches, the shared bench ports, and their post-processing in Tcl |
| meas | the Tcl measurement package `emelmeas` |
| tests | tcltest suite of the measurement package, its inputs, and planted faults |
| signoff | the locked limits, the sign-off configuration and the pending list |
| doc | the design review table and the log of design failures |
