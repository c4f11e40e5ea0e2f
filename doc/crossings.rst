Crossings
=========

The sign-off corners hold process, supply and temperature together: slow
and cold at 1.3 V, fast and hot at 1.5 V. The crossings below pull them
apart, and set transistors against passives, so that a block that only
works where its worst cases happen to cancel is found. Each block's
shortest testbench runs once at every crossing: conv for the mixer and the
LO buffer (and the whole chain), nf for the LNA, the bias's own start-up
deck with the LO quiet, and the full start-up deck for HBT breakdown from
t = 0 at the high supply. Every block is extracted from its layout.

You run them with ``make crossings``, which runs
``signoff run crossings/emel_crossings.toml``. The configuration lives
outside signoff/, so CI does not run it.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - HBT
     - Resistors and capacitors
     - Supply (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - typical
     - 1.4
     - 27
   * - slow_cold_low
     - ss
     - wcs
     - wcs
     - 1.3
     - -20
   * - slow_hot_low
     - ss
     - wcs
     - wcs
     - 1.3
     - 70
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 1.3
     - 70
   * - fast_cold_high
     - ff
     - bcs
     - bcs
     - 1.5
     - -20
   * - slow_cold_high
     - ss
     - wcs
     - wcs
     - 1.5
     - -20
   * - typical_devices_slow_passives
     - tt
     - typical
     - wcs
     - 1.4
     - 27
   * - typical_devices_fast_passives
     - tt
     - typical
     - bcs
     - 1.4
     - 27
   * - slow_devices_typical_passives
     - ss
     - wcs
     - typical
     - 1.4
     - 27
   * - fast_devices_typical_passives
     - ff
     - bcs
     - typical
     - 1.4
     - 27
   * - slow_devices_fast_passives
     - ss
     - wcs
     - bcs
     - 1.4
     - 27
   * - fast_devices_slow_passives
     - ff
     - bcs
     - wcs
     - 1.4
     - 27

Results
-------

Every figure comes from ``signoff run crossings/emel_crossings.toml``
(``make crossings``, signoff 1.6c) of 2026-12-21, started on commit
8e54e57, which ended in SIGNOFF PASS. Every block is extracted from its
layout with wire capacitance. Commit e1eb2ca, which CI ran, draws the same
GDS and changes no circuit. The conversion gain is held to the specification's 20 dB and,
as a stretch row, to the 20.8 dB bottom of the gain budget. HBT breakdown
was run only at the two 1.5 V cold crossings, where the full start-up deck
runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conversion gain (dB)
     - LNA NF (dB)
     - Bias start-up (us)
     - Highest Vce (V)
     - Highest reverse Veb (V)
   * - tt
     - 22.61
     - 2.47
     - 1.92
     -
     -
   * - slow_cold_low
     - 21.96
     - 2.29
     - 2.61
     -
     -
   * - slow_hot_low
     - 21.04
     - 2.91
     - 2.36
     -
     -
   * - fast_hot_low
     - 22.69
     - 2.66
     - 1.45
     -
     -
   * - fast_cold_high
     - 23.70
     - 2.06
     - 1.60
     - 1.258
     - 0.102
   * - slow_cold_high
     - 22.28
     - 2.24
     - 2.49
     - 1.290
     - 0.101
   * - typical_devices_slow_passives
     - 22.25
     - 2.50
     - 2.32
     -
     -
   * - typical_devices_fast_passives
     - 22.81
     - 2.45
     - 1.60
     -
     -
   * - slow_devices_typical_passives
     - 22.08
     - 2.56
     - 2.00
     -
     -
   * - fast_devices_typical_passives
     - 23.07
     - 2.40
     - 1.84
     -
     -
   * - slow_devices_fast_passives
     - 22.30
     - 2.55
     - 1.66
     -
     -
   * - fast_devices_slow_passives
     - 22.72
     - 2.42
     - 2.23
     -
     -

No bias current settled outside its design range at any crossing. The
least conversion gain, 21.04 dB, is at slow process, 70 C and 1.3 V,
which none of the sign-off corners covers, so signoff/emel.toml keeps that
crossing as the project row conv_gain_slow_hot, held to 20.8 dB. Every
crossing keeps at least 20.8 dB. The greatest gain, 23.70 dB at fast
process, -20 C and 1.5 V, lies 0.9 dB above the 22.8 dB top of
the gain budget (see the failure log). Against the run of commit 6d75605,
with the mixer and the LO buffer on their schematics, the drawn mixer lowers
the gain by 0.33 to 0.38 dB at every crossing, and the noise figure and
start-up move by at most 0.01 dB and 0.01 us. Two mismatch samples (seed
7) of the conversion testbench at slow_hot_low, run on their own with
``signoff sim crossings/emel_crossings.toml conv --corner slow_hot_low
--samples 2 --seed 7``, reached their operating points and gave 20.79 and
20.81 dB.

Long mismatch runs
------------------

``make long`` runs the conversion testbench over 32 mismatch samples of
your own (``--seed 7``) at the two crossings where the chain's operating
point is hardest: slow process, 70 C and 1.3 V (slow_hot_low), and fast
process, -20 C and 1.5 V (fast_cold_high), with every block extracted.
Each run starts from its own operating point under KLU, and
benches/chain.tcl runs a sample once more with the default solver when
that operating point fails.

In the run of commit 7a8db7f, all 32 samples at slow_hot_low reached
their operating points and gave a conversion gain. Two of them (70011 and
70032) failed their operating point under KLU and were run again with the
default solver. The gain ranged from 20.56 to 21.28 dB, above the
specification's 20 dB, but 8 of the 32 samples fell below the 20.8 dB
bottom of the gain budget. That run was stopped for time after 5 samples
at fast_cold_high, so the 32 samples there were run on their own on commit
51017ba, whose circuits and chain testbenches are those of 7a8db7f, with
``signoff sim crossings/emel_long.toml conv --corner fast_cold_high
--samples 32 --seed 7``. All 32 converged under KLU and gave 23.25 to
23.98 dB. An earlier run, started on commit b2ce840 before the bias had
its LO references and before the fallback existed, failed one sample at
slow_hot_low (70029).
