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
LOP/LON --> sukhet_loin: coupling C, bias to VCMLO, test hold to VHOLD or VSS (TEST, POL) -+
sukhet_bias: replica of tail and enabled half pair -> VCMRF; quad replica on VCMRF - VTH + margin -> VCMLO (margin by SEL_LIN), VHOLD
```

## Results

The core (transconductor, quad and load switches) is drawn and every bench
simulates it extracted from its layout, capacitance only. The other leaves
are schematics with the estimated wire loads of the routes between them.
"CI run" is `signoff run signoff/sukhet.toml`, as `.ci/run` calls it, and
each figure is the worst over the corners that the row covers, at the
corner named. The netlist column says "extracted core" where the core was
extracted and the rest schematic. signoff's own table writes "schematic"
for such runs, because six leaves are not drawn.

| Row | Limit | Figure | Where | Run | Netlist | State |
|---|---|---|---|---|---|---|
| Conversion gain, code 3, gain setting | 6 to 8 dB | 7.01 dB | tt | CI run, conversion | extracted core | met |
| Conversion gain, every corner | at least 3 dB | 5.06 dB | ff_hot | CI run, conversion | extracted core | met |
| Core alone drawn, conversion gain | at least 3 dB | 5.06 dB | ff_hot | `signoff run signoff/sukhet_core.toml` | extracted core | met |
| Trim span, code 7 over code 0, test mode | at least 3.5 dB | 3.76 dB | ss_cold | CI run, codes | extracted core | met |
| Largest trim step, test mode | at most 0.9 dB | 0.83 dB | ff_hot | CI run, codes | extracted core | met |
| Trimmed gain at 27 C | 7 +/- 1 dB | 7.01 to 7.15 dB | tt, ss | CI run, trim | extracted core | met |
| Trimmed gain over temperature | 7 +/- 3 dB | 6.19 to 8.25 dB | ss_hot, ss_cold | CI run, trim | extracted core | met |
| Prediction error at the trimmed code | +/- 0.5 dB | -0.089 to +0.093 dB | ff, ss | CI run, trim | extracted core | met |
| Untrimmed gain at 27 C (printed) | 6 to 8 dB | 6.00 to 7.76 dB | ff, ss | CI run, trim | extracted core | printed, inside |
| IIP3, linearity setting, trimmed code | at least 0 dBm | 4.31 dBm | ss_cold | CI run, iip3 | extracted core | met, stretch met |
| DSB noise figure estimate | at most 15 dB | 10.74 dB | ss_hot | CI run, noise | extracted core | met |
| Test-mode IF offset, 3-sigma of 30 samples | at most 40 mV | 22.4 mV | tt | CI run, offset | extracted core | met |
| Supply power, linearity setting, code 7 | at most 24 mW | 8.85 mW | tt | CI run, power | extracted core | met |
| Gain over linearity setting (stretch) | at least 10 dB | 11.29 dB | tt | CI run, trim | extracted core | met |
| LO gate peak below VDD, gain setting, code 7 (own row) | at least 0 V | 0.202 V | ss_hot | CI run, gatepeak | extracted core | met |
| LO gate peak below VDD, linearity setting, code 7 (own row) | at least 0 V | 0.033 V | ss_hot | CI run, power | extracted core | met |
| Held quad margin in test mode, code 7 (own row) | at least 0.1 V | 0.217 V | ss_hot | CI run, codes | extracted core | met |
| Pair 1 margin at the RF peak, trimmed code (own row) | at least 0.1 V | 0.165 V | ss_hot | CI run, iip3 | extracted core | met |
| Pair 1 margin at the RF peak, code 7 (own row) | at least 0.1 V | 0.131 V | ss_hot | CI run, iip3 | extracted core | met |
| Replica mirror margin, linearity, code 7 (own row) | at least 0 V | 0.211 V | ss_hot | CI run, power | extracted core | met |
| Model less extracted transistors, conversion gain, trimmed code | +/- 1 dB | +0.43 dB | tt | CI run, model | model and extracted core | met |
| Sequencer testbench, mismatches and unknown outputs | 0 | 0 | | CI run, logic | RTL in Icarus | met |
| Sequencer routed, violations | 0 | 0 | | CI run, flow | sky130hd, slow and fast | met |
| Sequencer setup slack, 5% derate | at least 0 ns | 2.745 ns | slow | CI run, flow | sky130hd, slow and fast | met |
| Sequencer hold slack, 5% derate | at least 0 ns | 0.327 ns | fast | CI run, flow | sky130hd, slow and fast | met |

Both configurations end SIGNOFF PASS, and signoff/pending is empty. The
noise figure is an estimate. ngspice has no periodic noise analysis, so
the bench takes the .noise factor at 45 MHz with the quad held static and
multiplies it by pi^2/8. The headroom rows are taken after the LO gates'
bias has settled (the benches hold the gate bias resistors at 20 kOhm for
the first 80 ns). The two linearity-setting rows at code 7 were closed by
Revision 3 of the plan: the quad moved into isolated p-wells and VCMLO got
a generator of its own (design notes, section "Linearity setting at code
7"). The gatepeak bench prints the wells' capacitance on V1 from the
extraction, 85 fF on V1P and V1N together, and the conversion gain that it
costs at code 3, 0.057 dB at tt. At the corner crossings (`make crossings`,
doc/crossings.rst) every row is met, and only the printed untrimmed gain
lies outside its window. The conversion gain at every code in both
settings at every corner is in doc/code_sweep.rst (`make sweep`), the
gain against LO drive in doc/lo_drive.rst (`make lo-drive`), and the trim
under 30 mismatch samples in doc/mismatch.rst (`make mismatch`).

The datasheet is doc/datasheet.rst, and the tester's trim procedure, with
the waits from the code-step transient through the sequencer at ss_cold
(doc/code_step.rst, `make code-step`), is doc/trim.rst. The Verilog-A
model's long records are doc/model_records.rst (`make model-records`) and
doc/model_trim.rst (`make model-trim`).

## Core layout

![Sukhet core layout](doc/layout.png)

The core is drawn by one Magic script, layout/sukhet_core.tcl, from the
kit's device generators. The ten transconductor units share one row in
common-centroid order with dummies at both ends, pair 1's degeneration
resistors sit side by side between dummies, the quad is a 2 x 2 array with
the LOGP devices on one diagonal and the LOGN devices on the other, and the
four load switches form a row with dummies. The quad's two columns are two
isolated p-wells over one deep n-well, the V1P devices and their dummies in
one and the V1N devices in the other, each well tied to its own V1 net and
ringed by n-well taps at VDD. `make layout` builds it into build/layout, and
`make layout-png` draws doc/layout.png with KLayout.

| Figure | Value | Run |
|---|---|---|
| Core area (sukhet_core.area_um2) | 4686 um^2 | `signoff run signoff/sukhet_core.toml` |
| Core wiring capacitance (sukhet_core.wiring_fF), the quad wells included | 814 fF | `signoff run signoff/sukhet_core.toml` |
| DRC (KLayout deck and Magic's full rules), LVS, extraction | pass | `signoff run signoff/sukhet_core.toml` |

## Test sequencer

rtl/sukhet_seq.sv drives the mixer's CODE, TEST and POL pins from the
tester. While the tester holds test_in high, each rising edge of its strobe
steps the code and the quad polarity, so the tester reads the test-mode
gain of every code in both polarities with one strobe per reading. With
test_in low it passes the programmed code with TEST and POL low.

| Port | Direction | Function |
|---|---|---|
| strobe | in | tester strobe, the rising edge steps |
| rst_n | in | asynchronous reset, active low |
| test_in | in | test mode, from the tester |
| code_in[2:0] | in | programmed trim code |
| code[2:0] | out | CODE[2:0] of the mixer |
| test | out | TEST of the mixer |
| pol | out | POL of the mixer |

| State | Entered by | code | test | pol |
|---|---|---|---|---|
| reset | rst_n low | code_in | 0 | 0 |
| normal | test_in low | code_in | 0 | 0 |
| step k (0 to 15) | test_in high, k strobes since the step was cleared | k / 2 | 1 | k mod 2 |

The step is cleared by reset or by a strobe with test_in low, and after
step 15 the next strobe returns to step 0. A test that is stopped part way
and started again without a clearing strobe goes on from its old step, so
the trim procedure gives a clearing strobe before raising test_in. Reset is
released with the strobe low, because it has no synchroniser.

## Stability and start-up

The mixer has no feedback amplifier and no self-biased block, so it has no
loop to show stable and no start-up state to show left. IREF is sourced into
the pin by the tester or the radio's reference. The bias replica is a
diode-connected mirror fed from that current. The VCMLO generator is an open
stack on copies of the same current: a source follower from VCMRF, two
resistors and a diode-connected quad replica, with a hold branch whose
constant current comes from one more copy. No fix of the corners added a
loop.

## Set-up and use

The project needs ngspice, Magic, netgen, KLayout, OpenVAF, Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, the
SKY130 PDK under `PDK_ROOT`, Tcl 8.6 with tcllib and tcltest, make, and
`signoff`, the project's sign-off command. `make datasheet` installs
gnuplot from Debian's packages when it is missing. Two commands check that
the set-up works:

```
make sim     # conversion bench at tt, code 3, gain setting (builds the layout and the model first)
make test    # tcltest cases of the measurement package
```

| Target | Does |
|---|---|
| `make layout` | the core layout from layout/sukhet_core.tcl into build/layout |
| `make layout-png` | doc/layout.png from the built layout, with KLayout |
| `make signoff` | `signoff run signoff/sukhet.toml`, every bench at every corner |
| `make sweep` | conversion gain at all eight codes in both settings, and the test-mode gain, at every corner, into doc/code_sweep.rst and doc/data/sweep.csv |
| `make iip3-step` | the two-tone bench at four time steps at tt, into doc/iip3_step.rst |
| `make blocks` | the block benches in benches/blocks at tt, by hand |
| `make crossings` | each block's shortest bench and the codes, gatepeak, trim, iip3 and power benches at the corner crossings, into doc/crossings.rst |
| `make lo-drive` | conversion gain and LO gate headroom against LO drive, 9 dB below to 3 dB above 0.4 V per side, at every corner, into doc/lo_drive.rst and doc/data/lo_drive.csv |
| `make mismatch` | the trim bench at tt with 30 fixed-seed mismatch samples, into doc/mismatch.rst |
| `make model` | the Verilog-A model compiled by OpenVAF into build/model |
| `make model-records` | the model bench at every corner, then conversion gain and IIP3 over the codes, P1dB and a 1 us two-tone spectrum on the model, into doc/model_records.rst and doc/data |
| `make model-trim` | the model bench on 30 mismatch samples at tt, then the trim on the model over 1000 draws of their spread, into doc/model_trim.rst |
| `make model-tables` | the logic bench's table of the model at tt, from the last whole run |
| `make code-step` | the sequencer in Icarus through d_cosim driving the mixer at ss_cold, into doc/code_step.rst |
| `make datasheet` | the generated tables of doc/datasheet.rst and doc/trim.rst from the last whole run, and the datasheet's plots |
| `make ci` | `.ci/run`: `make sim` on the bare clone, the tests, the layout and the model, and the sign-off runs of the core and of the whole mixer |

Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, and the design is
not signed off.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit for each block, and the top level `sukhet.spice` with the estimated wire loads |
| model/ | the Verilog-A model and the subcircuit that puts it in the transistors' place |
| rtl/ | the test sequencer |
| layout/ | the Magic script that draws the core |
| benches/ | decks and command benches for each row, the test fixture, block benches, the model's block fixture, the sequencer's testbench and its flow |
| tcl/sukhet/ | the measurement, ngspice session, bench, trim and model packages |
| tests/ | tcltest cases, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet and its plots, design review, design notes, trim procedure, code sweep, code steps, model records, corner crossings, trim under mismatch, time step and CPU time; doc/data holds the recorded tables that the plots read |
| scripts/ | the generators of the recorded pages in doc/, of the datasheet's tables and plots, of the logic bench's table and of the layout picture |
