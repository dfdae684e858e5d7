# Sukhet

Sukhet is the receive downconversion mixer of a sub-GHz radio on SKY130 at
1.8 V. It is a double-balanced Gilbert cell that converts 900 MHz RF with an
855 MHz LO to a 45 MHz IF. Control pins choose the transconductor width, the
load resistor and the tail current, so one cell has a gain setting (trimmed
to 7 dB) and a linearity setting. A test mode holds the switching quad
static, so a production tester can measure the gain with a 1 MHz tone and no
RF source, and pick the tail code that trims it.

```
RFP/RFN --+--[NMOS switch EN0]--||C1--> pair 1 (1 unit, degenerated) --+
          +--[NMOS switch EN1]--||C2--> pair 2 (2 units) ---------------+--> V1P/V1N --> LVT quad --> OUTP/OUTN --> IF followers --> IFP/IFN
          +--[NMOS switch EN2]--||C3--> pair 3 (2 units) ---------------+                   ^            |
             sukhet_rfin               sukhet_core                      |                   |        RG or RL per side      sukhet_ifbuf
                                                                        |                   |        (sukhet_load, PMOS
IREF --> sukhet_tail: base leg + 3 drain-switched binary legs (CODE) ---+                   |         switches by SEL_LIN)
LOP/LON --> sukhet_loin: coupling C, bias to VCMLO, test hold (TEST, POL) ------------------+
sukhet_bias: replica of tail and enabled half pair -> VCMRF; divider VCMRF to VDD -> VCMLO (tap by SEL_LIN)
```

## Results

Every figure is from the schematic with estimated wire loads, by the run
named beside it. The rows marked as extracted in the specification are only
met on the schematic so far, because the core is not drawn yet. "CI run" is
`signoff run signoff/sukhet.toml`, as `.ci/run` calls it.

| Row | Limit | Figure | Where | Run | Netlist | State |
|---|---|---|---|---|---|---|
| Conversion gain, code 3, gain setting | 6 to 8 dB | 7.15 dB | tt | CI run, conversion | schematic | met |
| Conversion gain, every corner | at least 3 dB | 5.28 dB | ff_hot | CI run, conversion | schematic | met |
| Trim span, code 7 over code 0, test mode | at least 3.5 dB | 1.86 dB | ss_hot | CI run, codes | schematic | open |
| Largest trim step, test mode | at most 0.9 dB | 0.925 dB | ff_cold | CI run, codes | schematic | open |
| Trimmed gain at 27 C | 7 +/- 1 dB | 6.61 to 7.15 dB | ff to tt | CI run, trim | schematic, extracted pending | met on the schematic |
| Trimmed gain over temperature | 7 +/- 3 dB | 5.28 to 8.52 dB | ff_hot, ff_cold | CI run, trim | schematic, extracted pending | met on the schematic |
| Prediction error at the trimmed code | +/- 0.5 dB | 0.20 dB | ff_cold | CI run, trim | schematic, extracted pending | met on the schematic |
| Untrimmed gain at 27 C (printed) | 6 to 8 dB | 6.61 to 7.96 dB | ff, ss | CI run, trim | schematic | printed |
| IIP3, linearity setting, trimmed code | at least 0 dBm | 5.30 dBm | ff_cold | CI run, iip3 | schematic | met, stretch met |
| DSB noise figure estimate | at most 15 dB | 13.61 dB | ff_hot | CI run, noise | schematic | met |
| Test-mode IF offset, 3-sigma of 30 samples | at most 40 mV | 30.0 mV | tt | CI run, offset | schematic | met |
| Supply power, linearity setting, code 7 | at most 24 mW | 8.06 mW | tt | CI run, power | schematic | met |
| Gain over linearity setting (stretch) | at least 10 dB | 12.68 dB | ff_cold | CI run, trim | schematic | met |
| Model against extracted gain | +/- 1 dB | none | | not built | | open |
| Sequencer bench, routing and slack | 0 failures, 0 violations, no negative slack | none | | not built | | open |

The noise figure is an estimate. ngspice has no periodic noise analysis, so
the bench takes the .noise factor at 45 MHz with the quad held static and
multiplies it by pi^2/8. The conversion gain at every code in both settings
is in doc/code_sweep.rst (`make sweep`), and every open item is listed with
its reason in signoff/pending, which CI prints.

## Set-up and use

The project needs ngspice, the SKY130 PDK under `PDK_ROOT`, Tcl 8.6 with
tcltest, make, and `signoff`, the project's sign-off command. Two commands
check that the set-up works:

```
make sim     # conversion bench at tt, code 3, gain setting
make test    # tcltest cases of the measurement package
```

| Target | Does |
|---|---|
| `make signoff` | `signoff run signoff/sukhet.toml`, every bench at every corner |
| `make sweep` | conversion gain at all eight codes in both settings at tt, into doc/code_sweep.rst |
| `make iip3-step` | the two-tone bench at four time steps at tt, into doc/iip3_step.rst |
| `make blocks` | the block benches in benches/blocks at tt, by hand |
| `make ci` | `.ci/run`, the tests and the whole sign-off run |

Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, and the design is
not signed off.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit for each block, and the top level `sukhet.spice` with the estimated wire loads |
| benches/ | decks and Tcl command benches for each row, the test fixture, block benches |
| tcl/sukhet/ | the measurement, ngspice session, bench and trim packages |
| tests/ | tcltest cases and their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes, trim procedure, code sweep, time step and CPU time |
| scripts/ | the generator of the recorded pages in doc/ |
