# PassiveQuadOsc

PassiveQuadOsc is an L-band quadrature LC VCO on IHP SG13G2 for the transmit path of an ADS-B and UAT beacon radio. One oscillator covers the UAT channel at 978 MHz and the 1090ES channel at 1090 MHz from a 1.2 V supply (1.14 V to 1.26 V, -40 C to 85 C). It hands the up-converter I and Q through a passive RC polyphase hybrid, untrimmed.

An NMOS cross-coupled pair with a tail mirror drives a tank whose inductor is a lumped model (two 4 nH halves, Q of 10) outside the drawn circuit. A 2-bit switched cap_cmim bank tunes coarsely. NMOS MOS-diode varactors tune finely, AC-coupled to the tank through cap_cmim and biased from an rppd divider near 0.78 VDD, so their bias swings from inversion to depletion across vtune = 0.15 V to 1.05 V. Source followers drive a two-stage RC polyphase hybrid with staggered poles, which loads the mixer directly.

```
            vdd (centre tap)
               |
        tank_inductor (8 nH, Q 10)         vtune   b1 b0
           |              |                  |       |
  tank_p --+--------------+-- tank_n         |       |
     |   pqo_core: cross-coupled pair, varactors with coupling
     |   caps and divider, 2-bit cap bank  <-+-------+
     |        | tail                                 |
     |   pqo_bias: iref mirror, band-stepped tail, enable  <-- iref, en, b1
     |        | nbias
     +-> pqo_buffer: source followers --> pqo_hybrid: 2-stage polyphase --> i_p i_n q_p q_n
```

## Results

All figures are from the schematic with estimated wire loads. No block is drawn yet, so nothing is extracted. They come from `signoff run signoff/pqo.toml` on 2026-12-22 (the startup bench at each corner). Rows with no figure have no bench yet and stand in signoff/pending.

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Oscillates from rest, typical | at least 200 mV | 962.7 mV | typ_1p20V_27C | schematic |
| Oscillates from rest | at least 200 mV | 908.7 mV worst (up to 1030.2 mV) | slow_1p14V_85C worst | schematic |
| Start-up to 90% of final amplitude | at most 100 ns | 7 ns worst (see doc/notes.rst) | slow_1p14V_85C worst | schematic |
| Power, enabled | at most 18 mW | 13.8 mW | typ_1p20V_27C | schematic |
| Tuning range margin | at least 0 MHz | no bench yet | | |
| Quadrature error | at most 3 degrees | no bench yet | | |
| Quadrature error, worst mismatch sample | at most 3 degrees | no bench yet | | |
| I/Q amplitude imbalance | at most 0.8 dB | no bench yet | | |
| Output swing | at least 250 mV | no bench yet | | |
| Phase noise at 1 MHz from 1090 MHz (stretch, estimate) | at most -112 dBc/Hz | no bench yet | | |
| Model against circuit | at most 1% | no model yet | | |

The startup bench takes about 30 s for one corner at typical, measured in the run above.

## Use

You need ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and `signoff`. The `signoff` command is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

- `make` runs the startup bench at typical and prints its figures. The channel search that finds the band word and tuning voltage for each channel is not built yet.
- `make test` runs the unit tests of the measurement package and then `signoff run` on every configuration in signoff/.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a file, with the reason for each size beside the device |
| benches/ | ngspice decks and their scripts |
| pqo/ | Measurement package: raw reader, sine fit, quadrature, channel search, Leeson estimate |
| signoff/ | Configuration, the copied limits, pending |
| tests/ | Unit tests, inputs in tests/cases, planted faults in tests/faults |
| doc/ | Design review table and design notes |
