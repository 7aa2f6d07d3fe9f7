# blellip

blellip is the switched-capacitor read-out filter of a chopper-stabilised Hall switch, built from SKY130 1.8 V devices. It takes the demodulated Hall signal, fully differential, amplifies it by an untrimmed 5, limits the band with a second-order low-pass at 15 kHz, and places a transmission zero at fclk/8 = 166.7 kHz, where the spinning-current offset ripple sits, before the comparator. It runs from a 1.333 MHz clock and a 1.62 to 1.98 V supply over -40 to 125 C.

The filter is a low-Q Fleischer-Laker biquad on two fully differential folded-cascode OTAs with switched-capacitor common-mode feedback. Every capacitor of the biquad is an integer number of 5 um x 5 um MIM units, so the gain (K1/K4 = 30/6) and the angle of the zero pair are ratios of unit counts. K3 feeds the input to INT2 through a gate that is closed in phi1 only, so INT2 is frozen in phi2, and an output track-and-hold closed in phi2 drives OUTP/OUTN. The output is therefore a zero-order hold of the filter's samples, whatever the shape of the ripple. A test-injection pair puts a known differential step onto the filter's input in test mode, into both integrators, so a tester sees the same transfer as in normal operation. The core (capacitor array, switches and hold) is drawn by a gdstk script, and every bench simulates its extracted layout.

```
 Hall signal            blellip
 500 ohm a side  +-----------------------------------------------------------------------+
 ---INP/INN----->| aa_filter --XP/XN--> core: K1, K3 --> INT1 --> INT2 --> track-and-hold |--OUTP/OUTN--> 200 fF a side
                 | 805 ohm, 100 pF       switches,         ota      ota     (phi2), 2 pF  |
                 |                       unit capacitors   (drawn and extracted core)     |
 ---CLK--------->| nogen: phi1, phi2, early phases, complements                          |
 ---TEST, INJ--->| inject: injection levels LEVP/LEVN into the core                      |
 ---VREF-------->| bias: constant-gm reference, 10 uA to each OTA at tt                  |
                 +-----------------------------------------------------------------------+
 sequencer (SystemVerilog): CLK, TEST --> INJ, STROBE
```

## Blocks

| Block | File | Contents |
|---|---|---|
| blellip | `circuits/blellip.spice` | top level with estimated wire loads between blocks |
| aa_filter | `circuits/aa_filter.spice` | res_high_po 805 ohm a side, 100 pF differential and 2 pF a side of cap_mim_m3_1 |
| core | `circuits/core.spice`, drawn by `layout/core.py` | unit-capacitor arrays, transmission gates (nfet_01v8_lvt 4/0.15, pfet_01v8_lvt 8/0.35), K3's gate to INT2, the output track-and-hold (1/0.15 and 1/0.35 into 2 pF a side), injection pairs, 10 pF VREF decoupling |
| inject | `circuits/inject.spice` | injection-level logic and level switches |
| ota | `circuits/ota.spice` | folded-cascode amplifier (`ota_amp`) and switched-capacitor CMFB (`cmfb`), used twice |
| nogen | `circuits/nogen.spice` | non-overlapping two-phase generator with early phases and complementary drivers |
| bias | `circuits/bias.spice` | constant-gm reference with start-up, two 10 uA outputs at tt |
| sequencer | `rtl/sequencer.sv` | INJ toggles every 128 clocks while TEST is high, STROBE marks the last clock before each toggle |

`doc/core_layout.rst` describes the drawn core, and `doc/core_layout.png` shows it.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | differential input, common mode at VREF, from a 500 ohm source a side |
| OUTP, OUTN | out | held differential output, common mode near VREF, for a comparator of about 200 fF a side |
| VREF | in | 0.9 V reference, through up to 1 kohm |
| CLK | in | 1.333 MHz, 50% duty. phi1 is high while CLK is low |
| TEST | in | high for test mode. The injection levels follow INJ while it is high |
| INJ | in | injection polarity, from the sequencer |
| VDD, VSS | supply | 1.62 to 1.98 V |

INT2 settles to sample y(k) in phi1, and OUTP/OUTN take it when phi2 rises, one non-overlap after the CLK rising edge that ends phi1, and hold it until the next phi2. Sample the output on the falling edge of STROBE, which follows the rising edge of CLK that ends phi1 by less than the non-overlap, so the read at strobe k is y(k-1): the output lags by one clock period. INJ toggles on the next falling edge of CLK, which starts phi1. `doc/output_periods.png` shows the settled output over two clock periods: it moves by about 0.5 mV while the hold tracks at the start of phi2 and stays flat through phi1.

## Results

Every figure below comes from one whole `signoff run` of `signoff/core.toml` and `signoff/blellip.toml`, the CI run (`make test` in `.ci/run`, on a fresh clone with an empty HOME) of commit 9cd55b8, whose figures equal those of the earlier CI run of b110acc. Its records are `build/signoff/blellip/spec/values.csv` and `build/signoff/core/spec/values.csv`. The core is simulated as its extracted layout (Magic, capacitance only) in every bench; the other blocks are their schematics with estimated wire loads. No figure comes from the model yet, except the two mismatch rows, which put the extracted core's measured charges into the z-domain transfer of `blellip/model.py`.

| Figure | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| DC gain from a 40 mV step (strobes) | 4.90 to 5.10 | 4.981 | 4.974 | 4.984 | step |
| DC gain of the continuous output, free of offset | not a row | 4.982 | 4.976 | 4.984 | ripple |
| Step overshoot | at most 5% | 2.30% | 2.30% | 2.30% | step |
| 50% step delay with the anti-aliasing filter, one period of hold included (stretch) | at most 20 us | 15.13 us | 15.15 us | 15.13 us | step |
| Attenuation at 166.7 kHz, continuous output, 20 mV sine | at least 60 dB | 83.4 dB | 77.8 dB | 79.6 dB | ripple |
| Attenuation at 166.7 kHz, continuous output, square with its edges on the strobe | at least 60 dB | 74.0 dB | 76.4 dB | 71.4 dB | ripple |
| Attenuation at 166.7 kHz, continuous output, square with its edges in mid-phi2 | at least 60 dB | 80.0 dB | 79.5 dB | 77.1 dB | ripple |
| Attenuation at 166.7 kHz, strobe samples, worst of the three cases | not a row | 71.4 dB | 73.6 dB | 69.4 dB | ripple |
| Full-scale gain from the spinning Hall-plate bench | 4.90 to 5.10 | 4.977 | 4.972 | 4.978 | hall |
| Test-mode gain against the normal path | at most 2% | 0.32% | 0.42% | 0.05% | testmode |
| Test-mode step response against the normal path, largest difference over 64 strobes | at most 2% (own row) | 0.90% | 1.17% | 0.66% | testmode |
| STROBE fall after the end of phi1 | 0 to 3 ns (own row) | 1.56 ns | 1.70 ns | 1.56 ns | testmode |
| phi2 rise after the STROBE fall | not a row | 8.2 ns | 12.1 ns | 7.6 ns | testmode |
| Supply current | at most 300 uA at tt | 186.4 uA | | | supply |
| Worst differential phase margin of the OTAs | at least 60 deg | 77.0 deg | 73.5 deg | 74.0 deg | loop |
| Worst common-mode phase margin of the OTAs | at least 45 deg | 70.0 deg | 70.4 deg | 73.0 deg | loop |
| Start-up, worst of three runs, at the corner's supply and at 1.62 V | at most 50 us | 3.1 us | 4.6 us | 3.1 us | startup |
| OTA open-loop gain | at least 70 dB (own row) | 78.1 dB | 78.0 dB | 74.8 dB | ota |
| OTA unity-gain frequency with its phase load, bias from the bias block | at least 10 MHz (own row) | 15.4 MHz | 11.0 MHz | 21.1 MHz | ota |
| The same at 125 C | at least 10 MHz (own row) | 15.3 MHz | 11.6 MHz | 21.1 MHz | ota |
| Output hold's gain error from its gate charge | within 0.15% (own row) | +0.087% | +0.054% | +0.106% | hold |
| Non-overlap | at least 3 ns (own row) | 6.78 ns | 9.59 ns | 6.04 ns | nogen |
| Transmission-gate on-resistance over VREF +- 0.4 V | at most 5 kohm (own row) | 0.96 kohm | 3.41 kohm | 0.65 kohm | switch |
| Anti-aliasing resistance a side | at most 1 kohm (own row) | 804 ohm | 888 ohm | 727 ohm | aa |
| K1/K4 charge ratio of the extracted core alone | 4.99 to 5.01 (own row) | 4.9993 | 4.9995 | 4.9992 | charges (core) |

The mismatch rows run 30 fixed seeds at slow_cold. Each seed measures the branch charges of the extracted core alone and both OTAs' DC gain, and the z-domain transfer gives the gain and the attenuation at 166.7 kHz.

| Figure | Limit | Least | Greatest | Bench |
|---|---|---|---|---|
| DC gain over 30 seeds | 4.85 to 5.15 | 4.9942 | 4.9989 | mismatch |
| Attenuation at 166.7 kHz over 30 seeds | at least 55 dB | 87.6 dB | 90.4 dB | mismatch |
| Spread (sigma over mean) of one 5 um MIM unit over 30 seeds at tt | 0.059% to 0.123% (own row) | 0.104% | | mimscale |
| Spread of a 118-unit group written with mult = 118 | 0.0055% to 0.0113% (own row) | 0.0085% | | mimscale |

The supply current is judged at tt only, as the specification sets it. The mismatch bench's charge model gives a deeper notch than the transistor transient, because it takes only the charge that each branch moves over a period. The coupling that the drawn core leaves between K3's floating plate and INT2's summing node acts within the period (Design failures, "K3's floating node coupled to INT2's summing node"). The core's own sign-off (`signoff/core.toml`) passes KLayout's and Magic's DRC and netgen's LVS in the same run. `doc/crossings.rst`, generated by `make crossings` outside CI, holds every block's shortest bench at four crossings of process, supply, temperature and passives, run on commit 8da0d61 with the extracted core; every row was met there.

`doc/hall_tt.png` shows the field reversal and `doc/output_periods.png` the settled output, both from the tt records of the CI run of b110acc, drawn by `python3 -m blellip.plot hall` and `python3 -m blellip.plot periods`. `doc/core_layout.png` is drawn from the GDS by `make layout-png`.

## Use

You need the sign-off command `signoff`, which is installed on the project's machines and judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. A SIGNOFF OPEN verdict means that everything that failed is listed, with its reason, in `signoff/pending`, which CI prints.

You also need ngspice with its XSPICE and Icarus co-simulation libraries, Icarus Verilog, Magic, netgen, KLayout, Python 3 and the SKY130 PDK under `$PDK_ROOT`. The Python packages (NumPy, Matplotlib, pytest, gdstk) come from `requirements.txt`.

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages, runs the whole circuit with the Hall-plate bench at tt, prints its figures and writes `doc/hall_tt.png` |
| `make test` | what CI runs: builds the gm/ID tables, the sequencer and the layout, runs the measurement tests, then `signoff run` on `signoff/core.toml` and `signoff/blellip.toml` |
| `make layout` | draws the core into `build/layout/core.gds` |
| `make layout-png` | draws `doc/core_layout.png` from the GDS |
| `make crossings` | runs each block's shortest bench at the four crossings and writes `doc/crossings.rst` |
| `make gmid` | gm/ID tables of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at the three corners, in `build/gmid/` |
| `python3 -m blellip.gmid DEVICE L GMID` | a device's operating point at a gm/ID, from those tables |

## Documents

- `doc/design_review.rst`: the reviews of the plan and of the first circuit, with the fix and the covering run of each finding.
- `doc/failures.rst`: the design failures met so far, with cause and fix.
- `doc/core_layout.rst`: the drawn core.
- `doc/crossings.rst`: the crossings table, generated by `make crossings`.
- `signoff/pending`: every row not met and every part of the specification not built yet.

The reference for the filter's place in a Hall sensor is T. Takov, I. Cholakova, Y. Georgiev, "Signal Processing Models with High-sensitivity Hall Plates", section 3 (switched-capacitor filter, switch sizing, unit capacitors and the anti-aliasing filter) and section 2 (four-phase spinning-current offset cancellation).
