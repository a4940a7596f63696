# cockcrowref

cockcrowref is a trimmed 600 mV reference hard macro on IHP SG13G2 for an impulse-radio UWB
transceiver. The radio sleeps between packets, so the reference is enabled for every burst and must
be within 1 mV of its final value 3 us after EN rises. It runs from 1.62 to 1.98 V over -20 to 85 C
and drives 5 pF of bias-mirror gates. The core is a Banba current-mode bandgap with a 1:8 npn13G2
pair. It has no start-up injector: the error amplifier's input pair is built 22:18 in width, so the
zero-current state is not an equilibrium. A 6-bit trim of the PTAT resistor at 27 C sets the output.

```
  EN --1k--> enable --ENB------------------------------> amplifier tail gate
               |  power-down: MIRG to VDD; AO, D, A, B and VREF to VSS
               v
   TA --> (+)
          amplifier --AO--> NMOS driver, 50k degeneration --> PMOS master (3 units) --MIRG
   TB --> (-)                                                                       |
        +-----------------------+--------------------------+----------------+------+
        | I                     | I                        | I              | 4.2 I
        A                       B                          VC               buffer tail
   Q1 (4 units) || R1a-TA-R1b   Q2 (32 units) || R2a-TB-R2b R3 --> buffer --> VREF -- 5 pF
                                 | emitters
                                 R0 fixed
                                 |
   TRIM[5:0] ------------------> six rppd segments, each shorted by an NMOS switch, to VSS
```

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| EN | input | high enables; low is power-down with VREF at VSS |
| TRIM5..TRIM0 | input | static trim code, 1 shorts that segment, code 32 is mid-code |
| VREF | output | 600 mV after trim, into 5 pF |

## Results

The table is written by `make readme` from the last sign-off run. A row stays open until it is met
on every corner and mismatch sample; the open rows and parts not yet built are in `signoff/pending`.

<!-- results: written by tools/readme_table.py -->
<!-- end of results -->

## Running it

On a fresh machine with the tools below, from the repository's root:

```
bash .ci/run all     # set up, then the main job: gm/ID tables, operating points, every bench at
                     # every corner, signoff run, and this README's table
bash .ci/run         # set up, then the tests: make test
```

`make test` is the test command. It runs the unit tests, then `signoff run` on each configuration
in `signoff/`, and prints `signoff/pending`.

The project needs these tools, which it does not install: ngspice (45), the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off command that judges every figure
against the locked limits in `signoff/cockcrowref.limits.toml`. The last line of a `signoff run` is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list. `.ci/run` installs make, patch, git and Python 3 where they are missing. The
Python code uses the standard library only.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block: `cockcrowref` (top), `_core`, `_amp`, `_trim`, `_buffer`, `_enable` |
| `benches/` | ngspice decks, the trim command bench and the figures taken from the decks' records |
| `model/` | the production trim procedure |
| `tools/` | gm/ID tables, operating points, trim-law fit, corner runs, patch and README writers, measurements |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes, the review table, failure notes and attempts on open rows |
