# cockcrowref

cockcrowref is a trimmed 600 mV reference hard macro on IHP SG13G2 for an impulse-radio UWB
transceiver. The radio sleeps between packets, so the reference is enabled for every burst and must
be within 1 mV of its final value 3 us after EN rises. It runs from 1.62 to 1.98 V over -20 to 85 C
and drives 5 pF of bias-mirror gates. The core is a Banba current-mode bandgap with a 1:8 npn13G2
pair. It has no start-up injector: the error amplifier's input pair is built 26:14 in width, so the
zero-current state is not an equilibrium. A 6-bit trim of the PTAT resistor at 27 C sets the output.
The whole macro is drawn: the five blocks are assembled in one cell of 367.2 x 300.6 um with every
pin on its lower edge, handed over with a LEF abstract and an xschem symbol. Every transistor row is
judged on the extracted blocks, and start-up and supply rejection on the whole extracted macro as
well, so the wiring between the blocks is judged too. A limiter on the amplifier's output keeps it
from winding up, so VREF peaks less than 30 mV above its final value on the supply ramp. After
enable the buffer follows the core through a soft start timed from ENB, so VREF rises without a peak
at tt and fast_hot and, with the benches' load, peaks 31 to 40 mV above its final value at
slow_cold, where it was 129 to 242 mV before, and it is within 1 mV 2.78 us after enable at worst,
inside the specification's 3 us but past the project's own 2.55 us margin at slow_cold
(signoff/pending). A Python model of the output, its noise and its start-up takes its parameters
from block simulations at each corner and is held to the transistors. The radio's designers should
start from the datasheet, [doc/datasheet.rst](doc/datasheet.rst).

```
  EN --1k--> enable --ENB--> amplifier tail switch + 150k       power-down: MIRG, SS to VDD;
               |  limiter: NMOS diode from AO to MIRG         AO, A, B, D, TAIL and VREF to VSS
               v
   TA --> (+)
          amplifier --AO--> NMOS driver, 35k degeneration --> PMOS master (2/2 um) --MIRG
   TB --> (-)  (26:14 pair, 74 fF from AO to TB)                                        |
        +----------------------------+----------------------------+----------------+--+
        | I, copy + 287k             | I, copy + 287k             | I, copy + 287k | buffer tail, two
        A                            B                            VC (52 fF        | halves + 55k, the
                                                                      to VDD)      | second's gate
   Q1 (4 units) || R1a-TA-R1b   Q2 (32 units) || R2a-TB-R2b        R3 --> buffer --> VREF -- 5 pF
                                 | emitters                          through 1M, 0.15 pF to VDD;
                                 |                 soft start: 150k from the tail to each source of
                                 |                 the pair, shorted as SS (ENB, 2M, 0.54 pF) falls
                                 R0 fixed
                                 |
   TRIM[5:0] ------------------> six rppd segments, each shorted by an NMOS switch, to VSS
```

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| EN | input | full-swing CMOS levels, high at VDD; high enables; low is power-down with VREF at VSS |
| TRIM5..TRIM0 | input | static trim code, 1 shorts that segment, code 32 is mid-code |
| VREF | output | 600 mV after trim, into 5 pF |

![The macro as drawn](doc/layout_macro.png)

| Macro | |
|---|---|
| Outline | 367.205 x 300.57 um, 110,371 um2 (prBoundary) |
| Pins | lower edge: VSS on Metal4 and VDD on Metal5 (3 um tabs of the supply rings), VREF, EN and TRIM5..TRIM0 on Metal2 |
| Obstructions | Metal1 to TopMetal1 over the whole outline but the 1 um strip along the lower edge that only the pin tabs cross; TopMetal2 free |
| Views | GDS from `make layout`, LEF abstract `ip/cockcrowref.lef`, xschem symbol `ip/cockcrowref.sym`, netlist `ip/cockcrowref.spice` |
| Floorplan | core on the left, enable, amplifier, buffer and trim in a column on the right, one routing channel between them (doc/layout.rst) |

## Results

The table is written by `make readme` from the last sign-off run. A row stays open until it is met
on every corner and mismatch sample; the open rows and parts not yet built are in `signoff/pending`.

<!-- results: written by tools/readme_table.py -->

Figures from `signoff run signoff/cockcrowref.toml` on 2026-12-21, commit 479f716, verdict OPEN. Every transistor figure is from the extracted layouts of amp, buffer, core, enable and trim (capacitance only).

| Row | Limit | Worst | Unit | Where | Range | Source | Status |
|---|---|---|---|---|---|---|---|
| Start-up after enable, to within 1 mV of the final value | at most 3 | 2.775 | us | slow_cold sample 11 | 1.7913 to 2.775 | extracted amp, buffer, core, enable and trim | met |
| Start-up after enable, stretch goal | at most 1.5 | 2.775 | us | slow_cold sample 11 | 1.7913 to 2.775 | extracted amp, buffer, core, enable and trim | missed (stretch) |
| Start-up after a 10 us supply ramp reaches 1.62 V, to within 1 mV of the final value | at most 3 | 2.5534 | us | fast_hot sample 11 | 1.1183 to 2.5534 | extracted amp, buffer, core, enable and trim | met |
| Start-up after the supply ramp, stretch goal | at most 1.5 | 2.5534 | us | fast_hot sample 11 | 1.1183 to 2.5534 | extracted amp, buffer, core, enable and trim | missed (stretch) |
| Output at mid-code after enable, typical corner without mismatch | at least 560, at most 640 | 600.35 | mV | tt | 600.35 to 600.35 | extracted amp, buffer, core, enable and trim | met |
| Output at mid-code after enable, every corner with mismatch | at least 560, at most 640 | 587.07 | mV | fast_hot sample 16 | 587.07 to 610.24 | extracted amp, buffer, core, enable and trim | met |
| Output after trim, 27 C, 1.8 V | at least 598.2, at most 601.8 | 599.33 | mV | slow_cold sample 20 | 599.33 to 600.58 | extracted amp, buffer, core, enable and trim | met |
| Coefficient after trim, box method over -20 to 85 C | at most 80 | 38.423 | ppm/C | fast_hot sample 19 | 6.178 to 38.423 | extracted amp, buffer, core, enable and trim | met |
| Coefficient after trim, stretch goal | at most 40 | 38.423 | ppm/C | fast_hot sample 19 | 6.178 to 38.423 | extracted amp, buffer, core, enable and trim | met (stretch) |
| Output at mid-code before trim, 27 C, 1.8 V (spread reported) | no limit | 605.03 | mV | tt sample 1 | 589.58 to 611.07 | extracted amp, buffer, core, enable and trim | measured (stretch) |
| PSRR at 1 kHz | at least 40 | 47.034 | dB | slow_cold sample 18 | 47.034 to 70.656 | extracted amp, buffer, core, enable and trim | met |
| Enabled supply current, typical | at most 20 | 18.592 | uA | tt | 18.592 to 18.592 | extracted amp, buffer, core, enable and trim | met |
| Power-down current at 85 C | at most 100 | 0.54446 | nA | fast_hot temp=85 sample 13 | 0.32736 to 0.54446 | extracted amp, buffer, core, enable and trim | met |
| Output noise density at 10 kHz from .noise, typical | at most 1.5 | 0.51541 | uV/rtHz | tt | 0.51541 to 0.51541 | extracted amp, buffer, core, enable and trim | met |
| Phase margin of the core loop | at least 45 | 52.975 | deg | fast_hot | 52.975 to 63.653 | extracted amp, buffer, core, enable and trim | met |
| Phase margin of the output buffer with its 5 pF load | at least 45 | 74.822 | deg | fast_hot | 74.822 to 77.431 | extracted amp, buffer, core, enable and trim | met |
| Model start-up time against the transistors, typical | at most 15 | 0.2391 | % | tt | 0.2391 to 0.2391 | model, blocks of extracted amp, buffer, core, enable and trim | met |
| Peak of VREF above its final value after enable | at most 30 | 39.49 | mV | slow_cold sample 18 | 0 to 39.49 | extracted amp, buffer, core, enable and trim | missed (stretch) |
| Start-up after enable at the lowest and highest trim codes in production | at most 2.55 | 2.6918 | us | slow_cold code=12 sample 1 | 1.7676 to 2.6918 | extracted amp, buffer, core, enable and trim | missed (stretch) |
| Peak of VREF above its final value after enable at the lowest and highest trim codes in production | at most 30 | 43.849 | mV | slow_cold code=47 sample 1 | 0 to 43.849 | extracted amp, buffer, core, enable and trim | missed (stretch) |
| Peak of VREF above its final value on the supply ramp | at most 30 | 26.771 | mV | fast_hot sample 10 | 16.243 to 26.771 | extracted amp, buffer, core, enable and trim | met |
| Start-up after enable with 15 % margin on the specification's 3 us | at most 2.55 | 2.775 | us | slow_cold sample 11 | 1.7913 to 2.775 | extracted amp, buffer, core, enable and trim | missed |
| Anti-windup limiter's current in the settled state at -20 C | at most 1 | 0.16783 | nA | slow_cold | 3.4331e-11 to 0.16783 | extracted amp, buffer, core, enable and trim | met |
| Anti-windup limiter's current in the settled state at 85 C | at most 1 | 0.0096966 | nA | slow_cold | 1.7821e-06 to 0.0096966 | extracted amp, buffer, core, enable and trim | met |
| VREF moved by the limiter's settled current at -20 C | at most 100 | 24.399 | uV | slow_cold | 0.011906 to 24.399 | extracted amp, buffer, core, enable and trim | met |
| VREF moved by the limiter's settled current at 85 C | at most 100 | 1.4113 | uV | slow_cold | 0.00068188 to 1.4113 | extracted amp, buffer, core, enable and trim | met |
| Start-up after enable from the model's stages, to within 1 mV of the final value | at most 3 | 2.2472 | us | slow_cold | 1.8797 to 2.2472 | model, blocks of extracted amp, buffer, core, enable and trim | met |
| Peak radio mirror current after enable over its settled value (reported) | no limit | 1.0011 |  | tt sample 1 | 1 to 3.1873 | extracted amp, buffer, core, enable and trim | measured (stretch) |
| Peak of VREF above its final value after a 2 us supply dip to 1.2 V | at most 30 | 424.15 | mV | fast_hot sample 3 | 60.121 to 424.15 | extracted amp, buffer, core, enable and trim | missed (stretch) |
| Recovery from the supply dip, from the supply being back to within 1 mV of the final value | at most 3 | 2.0749 | us | fast_hot sample 16 | 1.1687 to 2.0749 | extracted amp, buffer, core, enable and trim | met |
| Output after the supply dip against the output before it | at most 1 | 0.0002535 | mV | tt sample 11 | 1.45e-06 to 0.0002535 | extracted amp, buffer, core, enable and trim | met |
| Least PSRR from 10 Hz to 30 MHz | at least 20 | -5.4791 | dB | fast_hot sample 4 | -5.4791 to -3.2643 | extracted amp, buffer, core, enable and trim | missed (stretch) |

<!-- end of results -->

The 40 ppm/C stretch goal on the coefficient after trim is met on the 20 samples per corner of this
run only. The trim-yield run of the model that the note "Trim yield on the model" records
(`make yield`, seed 20261220) puts the 99th percentile at 49 to 55 ppm/C and the worst of 1000
draws at 63 to 74 ppm/C over the three corners, so production does not meet it.

The macro's own configuration, `signoff/cockcrowref_macro.toml`, runs start-up after enable, start-up
after the ramp and PSRR at 1 kHz on the whole macro extracted flat, at the three corners without
mismatch, so the wiring between the blocks is held to the specification's limits. It also checks the
macro's DRC, LVS and LEF abstract.

<!-- macro results: written by tools/readme_table.py -->

Figures from `signoff run signoff/cockcrowref_macro.toml` on 2026-12-21, commit 479f716, verdict PASS. Every figure is from the whole macro's layout, extracted flat (capacitance only).

| Row | Limit | Worst | Unit | Where | Range | Source | Status |
|---|---|---|---|---|---|---|---|
| Start-up after enable, to within 1 mV of the final value, whole extracted macro | at most 3 | 2.7316 | us | slow_cold | 1.8731 to 2.7316 | extracted macro | met |
| Start-up after a 10 us supply ramp reaches 1.62 V, to within 1 mV of the final value, whole extracted macro | at most 3 | 2.5642 | us | fast_hot | 1.1483 to 2.5642 | extracted macro | met |
| PSRR at 1 kHz, whole extracted macro | at least 40 | 55.562 | dB | slow_cold | 55.562 to 66.462 | extracted macro | met |

<!-- end of macro results -->

Outside the specification's three corners, `make crossed` runs the benches once without mismatch at
eight crossings of its ranges (slow and cold at 1.98 V, fast and hot at 1.62 V, MOS against passives,
sf and fs). Every block works at each and every locked row is met; the start-up after the supply ramp
at the 1.98 V crossings, 2.948 us at most, has the least margin (doc/design.rst, crossed corners).
After enable VREF peaks 31 to 40 mV above its final value at slow_cold, which the project's stretch
row of 30 mV does not accept. The attempts note (doc/attempts.rst) records the nine attempts of the
soft start and why the overshoot at slow_cold trades against the start-up there. This peak, like
every peak in the datasheet, is measured with the benches' load: the kit's MIM capacitor of
57 x 57 um, two 20/2 um mirror gates and 50 fF of wiring. Its capacitance follows the corner's
capacitor setting and exceeds 5 pF at slow_cold, and a load of exactly 5 pF peaks higher.

## Running it

On a fresh machine with the tools below, from the repository's root:

```
bash .ci/run all     # set up, then the main job: gm/ID tables, operating points, every bench at
                     # every corner, signoff run, this README's table, the trim yield and the
                     # datasheet's plots and tables
bash .ci/run         # set up, then the tests: make test
```

`make test` is the test command. It runs the unit tests, then `signoff run` on each configuration in
`signoff/` (the models configuration, the macro's and one for each drawn block), Magic's DRC on the
five blocks and the macro, and prints `signoff/pending`. On a clean clone of commit 3cac9f7 with an
empty HOME, held to two of this machine's eight cores by `taskset -c 0,1`, `bash .ci/run` ran 96.9
minutes of wall time and 167.7 CPU minutes and stopped with exit 2. Its 294 unit tests passed, the
models configuration's rows gave SIGNOFF OPEN after 72.6 minutes (its one missed binding row, the
2.55 us start-up margin, is on the pending list), and then one of its two planted faults failed to
build after 23.6 more minutes: signoff built both faults side by side, and the kit's PCell library
raced on a temporary file of a fixed name. The macro's and the blocks' configurations and Magic's
DRC did not run in it. Commit 73f55f4 gives each PCell build a temporary folder of its own. On a
clean clone of that commit with an empty HOME on all eight cores, `bash .ci/run` took 30.1 minutes
of wall time and 168.4 CPU minutes and exited 0, with 294 unit tests passed, SIGNOFF OPEN for the
models configuration (the same one missed row, both planted faults caught), SIGNOFF PASS for the
macro and the five blocks, and Magic's DRC passed. A run held to two cores was not repeated on it.
On two cores that is three times the 30 minutes that CI aims at. The models configuration takes
most of it, because each transient of the whole reference runs on five extracted blocks, and the
start-up bench at the end codes adds 30 transients. Before the buffer and the enable were drawn,
on commit e90f1b7, the same CI took 26.1 minutes and 47.7 CPU minutes. The tables above are from the
sign-off run of 479f716 on this machine, whose netlists differ from those of the CI runs' commits in
one comment only.

Longer runs are make targets outside CI: `make corners` (every bench at each corner without
mismatch), `make crossed` (the benches at eight crossings of the specification's ranges), `make
budget` (the error budget by sensitivity), `make yield` (1000 mismatch draws of the model at each
corner through the production trim, recorded in `doc/trim_yield.rst`), `make datasheet` (the
datasheet's plots in `doc/datasheet/`, from the last sign-off run's records) and `make
layout-figures` (the layout pictures in `doc/`). `make all` runs the yield and the datasheet plots
after the sign-off run.

The project needs these tools, which it does not install: ngspice (45), the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`), KLayout (0.30, for the layout pictures) and its Python package in
`$PYTHON_EXE` (default `/opt/eda/bin/python3`, for the kit's PCells), Magic (8.3, for `make
magic-drc`), Netgen (for signoff's LVS), xschem (3.4, for the symbol's test), and
`signoff`, the sign-off command that judges every figure against the locked limits in
`signoff/cockcrowref.limits.toml`. The last line of a `signoff run` is its verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
`.ci/run` installs make, patch, git and Python 3 with venv where they are missing, and gdstk 1.0.2
and matplotlib 3.9.2 from PyPI into `build/venv` for the layout script and the datasheet's plots.
Apart from gdstk, matplotlib and `pya`, the Python code uses the standard library only.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block: `cockcrowref` (top), `_core`, `_amp`, `_trim`, `_buffer`, `_enable`, the macro's xschem symbol and LEF abstract, and `netlist.py`, the netlist reader that the model, the tools and the layout script share |
| `benches/` | ngspice decks, the trim command bench, the figures taken from the decks' records and the measurements they use |
| `layout/` | the gdstk scripts that draw the five blocks and assemble the macro with its LEF abstract, the PCell writer, Magic's DRC and the pictures |
| `model/` | the model (output, noise, start-up, mismatch), its block decks, and the production trim procedure |
| `tools/` | gm/ID tables, operating points, trim-law fit, error budget, corner runs, trim yield, datasheet plots, patch and README writers |
| `signoff/` | the configurations (the models configuration, the macro's and one for each drawn block), the locked limits and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design notes, the model, the trim yield, the review table, failure notes and attempts on open rows |
