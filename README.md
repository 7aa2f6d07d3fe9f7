# blellip

blellip is the switched-capacitor read-out filter of a chopper-stabilised Hall switch, built from SKY130 1.8 V devices. It takes the demodulated Hall signal, fully differential, amplifies it by an untrimmed 5, limits the band with a second-order low-pass at 15 kHz, and places a transmission zero at fclk/8 = 166.7 kHz, where the spinning-current offset ripple sits, before the comparator. It runs from a 1.333 MHz clock and a 1.62 to 1.98 V supply over -40 to 125 C.

The filter is a low-Q Fleischer-Laker biquad on two fully differential folded-cascode OTAs with switched-capacitor common-mode feedback. Every capacitor of the biquad is an integer number of 5 um x 5 um MIM units, so the gain (K1/K4 = 30/6) and the angle of the zero pair are ratios of unit counts. K3 feeds the input to INT2 through a gate that is closed in phi1 only, so INT2 is frozen in phi2, and an output track-and-hold closed in phi2 drives OUTP/OUTN. The output is therefore a zero-order hold of the filter's samples, whatever the shape of the ripple. A test-injection pair puts a known differential step onto the filter's input in test mode, into both integrators, so a tester sees the same transfer as in normal operation. The core (capacitor arrays, switches, K1A's resistors and the hold) is drawn by a gdstk script. It is the only drawn block: every bench that contains the core simulates its extracted layout, and the other blocks as schematics with estimated wire loads.

```
 Hall signal            blellip
 500 ohm a side  +-----------------------------------------------------------------------+
 ---INP/INN----->| aa_filter --XP/XN--> core: K1, K3 --> INT1 --> INT2 --> track-and-hold |--OUTP/OUTN--> 200 fF a side
                 | 805 ohm, 100 pF       switches,         ota      ota     (phi2), 2 pF  |
                 |                       unit capacitors   (drawn and extracted core)     |
 ---CLK--------->| nogen: phi1, phi2, early phases, complements                          |
 ---TEST, INJ--->| inject: injection levels LEVP/LEVN and LEV2P/LEV2N into the core      |
 ---VREF-------->| bias: constant-gm reference, 10 uA to each OTA at tt                  |
                 +-----------------------------------------------------------------------+
 sequencer (SystemVerilog): CLK, TEST, POR_N --> INJ, STROBE
```

## Blocks

| Block | File | Contents |
|---|---|---|
| blellip | `circuits/blellip.spice` | top level with estimated wire loads between blocks |
| aa_filter | `circuits/aa_filter.spice` | res_high_po 805 ohm a side, 100 pF differential and 2 pF a side of cap_mim_m3_1 |
| core | `circuits/core.spice`, drawn by `layout/core.py` | unit-capacitor arrays (C_A 117, K1 30 as K1A 14 and K1B 16, K4 6, C_B 125, K5 16, K6 16, K3 7), transmission gates (nfet_01v8_lvt 4/0.15, pfet_01v8_lvt 8/0.35), wide gates of eight times that for K1B and S1, a res_high_po of 10.9 kohm a side in front of K1A, K3's gate to INT2, the output track-and-hold (1/0.15 and 1/0.35 into 2 pF a side), one injection unit a side into each integrator, 10 pF VREF decoupling |
| inject | `circuits/inject.spice` | injection-level logic, level switches, and a divider of 30 poly segments for the INT2 levels, on only in test mode |
| ota | `circuits/ota.spice` | folded-cascode amplifier (`ota_amp`) and switched-capacitor CMFB (`cmfb`), used twice |
| nogen | `circuits/nogen.spice` | non-overlapping two-phase generator with early phases and complementary drivers |
| bias | `circuits/bias.spice` | constant-gm reference with start-up, two 10 uA outputs at tt |
| sequencer | `rtl/sequencer.sv` | INJ toggles every 128 clocks while TEST is high, STROBE marks the last clock before each toggle; cleared while TEST or the power-on reset POR_N is low |

`doc/core_layout.rst` describes the drawn core, and `doc/core_layout.png` shows it.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | differential input, common mode at VREF, from a 500 ohm source a side |
| OUTP, OUTN | out | held differential output, common mode near VREF, for a comparator of about 200 fF a side |
| VREF | in | 0.9 V reference, through up to 1 kohm |
| CLK | in | 1.333 MHz, 50% duty. phi1 is high while CLK is low |
| TEST | in | high for test mode. The injection levels follow INJ while it is high, and sit at VREF while it is low |
| INJ | in | injection polarity, from the sequencer |
| VDD, VSS | supply | 1.62 to 1.98 V |

The sequencer takes CLK, TEST and POR_N, the chip's active-low power-on reset, and drives INJ and STROBE. TEST low or POR_N low clears it. POR_N does not reach the filter: with TEST high and POR_N low, INJ is held low and the injection stays at its INJ-low level. Power VREF no earlier than VDD, because VREF ahead of VDD feeds the supply through forward-biased junctions (59 to 293 uA through 1 kohm in the start-up bench).

The input branches take the input at the end of phi1, a few ns before the CLK rising edge. INT2 settles to sample y(k) in phi1, and OUTP/OUTN take it when phi2 rises, one non-overlap after the CLK rising edge that ends phi1, and hold it until the next phi2. In normal operation read the output at the CLK rising edge that ends phi1, or anywhere in phi1: the read at CLK rising edge k is y(k-1), so the output lags by one clock period. STROBE runs only in test mode. It falls less than the non-overlap after that CLK edge, so a tester that samples on its falling edge reads the same value, and INJ toggles on the next falling edge of CLK, which starts phi1. `doc/output_periods.png` shows the settled output over two clock periods: it moves by about 0.5 mV while the hold tracks at the start of phi2 and stays flat through phi1. The datasheet's interface tables give the sampling instants, the VREF current, the input capacitance and common-mode range, the output load range and kick-back, the supply current at every corner, overload and recovery, and the time to a valid output.

## Results

`doc/datasheet.rst` is the user guide and holds every figure at every corner, with its source and the run that made it, and the main plots. Its results tables are written by `make datasheet` from the records of the last whole sign-off run (`make signoff`) and name that run. The transistor figures simulate the core as its extracted layout and the other blocks as schematics with estimated wire loads. The model figures come from the z-domain model of `blellip/model.py`, fed with block figures of the same corner. The rows are:

| Figure | Limit | Source |
|---|---|---|
| DC gain from a 40 mV step | 4.90 to 5.10 | transistors |
| Step overshoot | at most 5% | transistors |
| Attenuation at 166.7 kHz, square ripple on the strobe, and the sine, mid-phi2 and worst-phase cases | at least 60 dB (own rows 80 dB) | transistors |
| Transmission zero against fclk/8 | within 0.05% (own row) | extracted core's charges |
| Larger K1 to K3 sampling skew | at most 1.5 ns (own row) | transistors |
| -3 dB frequency | 14.25 to 15.75 kHz | model |
| Passband peaking | at most 0.1 dB | model |
| Model DC gain against the transistor step | at most 0.5% | model and transistors |
| Model notch against the transistors, each of the four ripple cases | at most 3 dB (own rows) | model and transistors |
| Gain over 30 mismatch seeds at slow_cold | 4.85 to 5.15 | model on extracted-core charges |
| Attenuation over 30 mismatch seeds | at least 55 dB (own row 80 dB) | model on extracted-core charges |
| Test-mode gain against the normal path | at most 2% | transistors |
| Test path's notch | at least 60 dB (own row) | extracted core's charges |
| Supply current at tt | at most 300 uA | transistors |
| Input-referred noise to 15 kHz (stretch, an estimate) | at most 60 uV | .noise, kT/C and the model |
| Sequencer bench failures | 0 | RTL |
| Sequencer setup and hold slack, slow and fast libraries with 5% derate | at least 0 ns | routed layout |

`signoff/pending` holds one row of the specification, `model_notch`: in the CI run of commit ce681d3 the model read the square ripple with its edges at the worst phase 4.4 to 10.4 dB above the transistors (extracted core), and the sine at fast_hot 9.4 dB below them, after three recorded attempts. The transistor rows of those cases are met. `doc/crossings.rst`, made by `make crossings` outside CI on commit c830bd1 with the extracted core, which has K1 in its two groups, holds every block's shortest bench at the four crossings of process, supply, temperature and passives, with no row missed.

## Use

You need the sign-off command `signoff`, which is installed on the project's machines and judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. A SIGNOFF OPEN verdict means that everything that failed is listed, with its reason, in `signoff/pending`, which CI prints.

You also need ngspice with its XSPICE and Icarus co-simulation libraries, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 or newer (the scripts read TOML with `tomllib`) and the SKY130 PDK under `$PDK_ROOT`. The Python packages (NumPy, Matplotlib, pytest, gdstk, cocotb) come from `requirements.txt`.

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages, draws the core, runs the whole circuit with the Hall-plate bench at tt, prints its figures and writes `build/hall_tt.png`; a few minutes on a fresh clone with an empty HOME |
| `make test` | what CI runs: builds the gm/ID tables, the sequencer and the layout, runs the measurement tests, then `signoff run` on `signoff/core.toml` and `signoff/blellip.toml`; CI aims at 30 minutes, and the host decides whether the present design meets it. `.ci/run` on a fresh clone on 8 cores with nothing else running took 83 minutes for commit a0d1007, whose whole-filter transients took 11 to 16 minutes each with eight running at once (see the failure note "Sign-off run past the two hours of CI"). For commit 4dc5f28, which changed only documents, it took 25 minutes (1471 s), with the whole-filter step, ripple and start-up runs at 2.5 to 4.5 minutes and the longest run, a model-bench step with its block decks, at 5.5 minutes (times read from the run folders' file times) |
| `make layout` | draws the core into `build/layout/core.gds` |
| `make layout-png` | draws `doc/core_layout.png` from the GDS |
| `make crossings` | runs each block's shortest bench at the four crossings and writes `doc/crossings.rst` |
| `make response` | runs the whole filter with tones across the passband at tt, slow_cold and fast_hot and writes `doc/response_CORNER.csv` against the model; about 15 minutes a corner |
| `make interface` | runs the whole filter at tt, slow_cold and fast_hot with its own decks (`benches/interface_*.sp`) and the `supply`, `startup` and `skew` benches, two ngspice runs at a time, and writes the datasheet's interface tables, `doc/interface.rst` |
| `make datasheet RUN_LABEL="..."` | writes the datasheet's tables and plots (`doc/*.png` but the layout, `doc/results.rst`, `doc/noise.rst`, `doc/response.rst`) from the records of the last whole sign-off run |
| `make gmid` | gm/ID tables of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at the three corners, in `build/gmid/` |
| `python3 -m blellip.gmid DEVICE L GMID` | a device's operating point at a gm/ID, from those tables |

## Documents

- `doc/datasheet.rst`: the user guide, with the results at every corner and the main plots.
- `doc/design_review.rst`: the reviews of the plan and of the first circuit, with the fix and the covering run of each finding.
- `doc/failures.rst`: the design failures met so far, with cause and fix.
- `doc/core_layout.rst`: the drawn core.
- `doc/crossings.rst`: the crossings table, generated by `make crossings`.
- `doc/interface.rst`: the interface tables, generated by `make interface`.
- `signoff/pending`: every row not met and every part of the specification not built yet.

The reference for the filter's place in a Hall sensor is T. Takov, I. Cholakova, Y. Georgiev, "Signal Processing Models with High-sensitivity Hall Plates", section 3 (switched-capacitor filter, switch sizing, unit capacitors and the anti-aliasing filter) and section 2 (four-phase spinning-current offset cancellation).
