# blellip

blellip is the switched-capacitor read-out filter of a chopper-stabilised Hall switch, built from SKY130 1.8 V devices. It takes the demodulated Hall signal, fully differential, amplifies it by an untrimmed 5, limits the band with a second-order low-pass at 15 kHz, and places a transmission zero at fclk/8 = 166.7 kHz, where the spinning-current offset ripple sits, before the comparator. It runs from a 1.333 MHz clock and a 1.62 to 1.98 V supply over -40 to 125 C.

The filter is a low-Q Fleischer-Laker biquad on two fully differential folded-cascode OTAs with switched-capacitor common-mode feedback. Every capacitor of the biquad is an integer number of 5 um x 5 um MIM units, so the gain (K1/K4 = 30/6) and the angle of the zero pair are ratios of unit counts. A test-injection pair puts a known differential step onto the filter's input in test mode, into both integrators, so a tester sees the same transfer as in normal operation.

```
 Hall signal            blellip
 500 ohm a side  +------------------------------------------------------------+
 ---INP/INN----->| aa_filter --XP/XN--> core: K1, K3, injection --> INT1 --> INT2 |--OUTP/OUTN--> 200 fF a side
                 | 805 ohm, 100 pF       switches, unit capacitors   ota      ota  |
 ---CLK--------->| nogen: phi1, phi2, early phases, complements               |
 ---TEST, INJ--->| core: injection levels                                     |
 ---VREF-------->| bias: constant-gm reference, 10 uA to each OTA              |
                 +------------------------------------------------------------+
 sequencer (SystemVerilog): CLK, TEST --> INJ, STROBE
```

## Blocks

| Block | File | Contents |
|---|---|---|
| blellip | `circuits/blellip.spice` | top level with estimated wire loads between blocks |
| aa_filter | `circuits/aa_filter.spice` | res_high_po 805 ohm a side, 100 pF differential and 2 pF a side of cap_mim_m3_1 |
| core | `circuits/core.spice` | unit-capacitor array, transmission gates (nfet_01v8_lvt 4/0.15, pfet_01v8_lvt 8/0.35), injection pairs and their level logic, 10 pF VREF decoupling |
| ota | `circuits/ota.spice` | folded-cascode amplifier (`ota_amp`) and switched-capacitor CMFB (`cmfb`), used twice |
| nogen | `circuits/nogen.spice` | non-overlapping two-phase generator with early phases and complementary drivers |
| bias | `circuits/bias.spice` | constant-gm reference with start-up, two 10 uA outputs |
| sequencer | `rtl/sequencer.sv` | INJ toggles every 128 clocks while TEST is high, STROBE marks the last clock before each toggle |

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | differential input, common mode at VREF, from a 500 ohm source a side |
| OUTP, OUTN | out | differential output, common mode at VREF, for a comparator of about 200 fF a side |
| VREF | in | 0.9 V reference, through up to 1 kohm |
| CLK | in | 1.333 MHz, 50% duty. phi1 is high while CLK is low |
| TEST | in | high for test mode. The injection levels follow INJ while it is high |
| INJ | in | injection polarity, from the sequencer |
| VDD, VSS | supply | 1.62 to 1.98 V |

Sample the output on the falling edge of STROBE, which is the rising edge of CLK that ends phi1. The continuous output falls toward zero by about half its value for the first 100 ns of each phi1, while the discharged damping capacitor joins INT2, and is settled long before the strobe. INJ toggles on the next falling edge of CLK, which starts phi1.

## Results

Every figure below is from the schematic, with estimated wire loads, and comes from one whole `signoff run signoff/blellip.toml`, the CI run (`make test`) of commit a919036; its record is `build/signoff/blellip/spec/values.csv`. The core is not drawn yet, so no figure comes from an extracted layout, and the model does not exist yet.

| Figure | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| DC gain from a 40 mV step | 4.90 to 5.10 | 4.983 | 4.974 | 4.982 | step |
| Step overshoot | at most 5% | 2.32% | 2.28% | 2.31% | step |
| 50% step delay with the anti-aliasing filter (stretch) | at most 20 us | 14.37 us | 14.81 us | 14.37 us | step |
| Attenuation at 166.7 kHz, continuous output | at least 60 dB | 66.7 dB | 63.4 dB | 67.7 dB | ripple |
| Attenuation at 166.7 kHz, strobe samples | not a row | 67.1 dB | 66.2 dB | 69.8 dB | ripple |
| Full-scale gain from the spinning Hall-plate bench | 4.90 to 5.10 | 4.978 | 4.976 | 4.978 | hall |
| Test-mode gain against the normal path | at most 2% | 0.29% | 0.61% | 0.12% | testmode |
| Test-mode step response against the normal path, largest difference over 64 strobes | at most 2% (own row) | 0.87% | 1.19% | 0.65% | testmode |
| STROBE fall after the end of phi1 | 0 to 20 ns (own row) | 1.57 ns | 1.70 ns | 1.56 ns | testmode |
| Supply current | at most 300 uA at tt | 155.6 uA | | | supply |
| Worst differential phase margin of the OTAs | at least 60 deg | 77.4 deg | 70.5 deg | 74.5 deg | loop |
| Worst common-mode phase margin of the OTAs | at least 45 deg | 69.4 deg | 72.7 deg | 72.0 deg | loop |
| Start-up, worst of three runs | at most 50 us | 2.37 us | 3.87 us | 0.87 us | startup |
| OTA open-loop gain | at least 70 dB (own row) | 78.0 dB | 78.2 dB | 76.4 dB | ota |
| OTA unity-gain frequency with its phase load | at least 10 MHz (own row) | 12.7 MHz | 12.4 MHz | 12.4 MHz | ota |
| Non-overlap | at least 3 ns (own row) | 6.91 ns | 9.84 ns | 6.13 ns | nogen |
| Transmission-gate on-resistance over VREF +- 0.4 V | at most 5 kohm (own row) | 0.96 kohm | 3.41 kohm | 0.65 kohm | switch |
| Anti-aliasing resistance a side | at most 1 kohm (own row) | 804 ohm | 888 ohm | 727 ohm | aa |

The supply current is judged at tt only, as the specification sets it. `doc/hall_tt.png` shows the field reversal at tt from `make sim`.

## Use

You need the sign-off command `signoff`, which is installed on the project's machines and judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. A SIGNOFF OPEN verdict means that everything that failed is listed, with its reason, in `signoff/pending`, which CI prints.

You also need ngspice with its XSPICE and Icarus co-simulation libraries, Icarus Verilog, Python 3 and the SKY130 PDK under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages, runs the whole circuit with the Hall-plate bench at tt, prints its figures and writes `doc/hall_tt.png` |
| `make test` | what CI runs: builds the gm/ID tables and the sequencer, runs the measurement tests, then `signoff run signoff/blellip.toml` |
| `make gmid` | gm/ID tables of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at the three corners, in `build/gmid/` |
| `python3 -m blellip.gmid DEVICE L GMID` | a device's operating point at a gm/ID, from those tables |

`doc/hall_tt.png` is generated by `make sim` (`blellip/plot.py`).

## Documents

- `doc/design_review.rst`: the review of the plan, with the fix and the covering run of each finding.
- `doc/failures.rst`: the design failures met so far, with cause and fix.
- `signoff/pending`: every row not met and every part of the specification not built yet.

The reference for the filter's place in a Hall sensor is T. Takov, I. Cholakova, Y. Georgiev, "Signal Processing Models with High-sensitivity Hall Plates", section 3 (switched-capacitor filter, switch sizing, unit capacitors and the anti-aliasing filter) and section 2 (four-phase spinning-current offset cancellation).
