Sukhet datasheet
================

Sukhet is the receive downconversion mixer of a sub-GHz radio on SKY130 at
1.8 V. It is a double-balanced Gilbert cell that converts 900 MHz RF with an
855 MHz LO to a 45 MHz IF. Three AC-coupled transconductor pairs in a 1:2:2
ratio, a gain and a linearity load resistor per side and a tail current
trimmed by a 3-bit code are chosen by control pins, so one cell has a gain
setting, trimmed to 7 dB, and a linearity setting. A test mode holds the
switching quad static, so a production tester can measure the gain with a
1 MHz tone and no RF source and pick the code that trims it. A small
sequencer steps the code and the quad's polarity on each tester strobe.

Block diagram
-------------

::

   RFP/RFN --+--[switch EN0]--||C1--> pair 1 (1 unit, degenerated) --+
             +--[switch EN1]--||C2--> pair 2 (2 units) ---------------+--> V1P/V1N --> LVT quad --> OUTP/OUTN --> followers --> IFP/IFN
             +--[switch EN2]--||C3--> pair 3 (2 units) ---------------+                  ^              |
                                                                      |                  |       RG or RL per side
   IREF --> tail: base leg + 3 drain-switched binary legs (CODE) -----+                  |       (PMOS switches, SEL_LIN)
   LOP/LON --> coupling C, bias to VCMLO, test hold to VHOLD or VSS (TEST, POL) ----------+
   bias: replica of the tail and the enabled half pair -> VCMRF, quad replica on VCMRF - VTH + margin -> VCMLO, VHOLD

   tester: strobe, rst_n, test_in, code_in --> sukhet_seq --> CODE[2:0], TEST, POL

Pins
----

============ ========= ==========================================================
Pin          Direction Function
============ ========= ==========================================================
VDD, VSS     supply    1.62 to 1.98 V
RFP, RFN     in        RF, held at VSS by a large resistor, AC-coupled inside
LOP, LON     in        LO, AC-coupled inside, 0.4 V peak per side from 50 Ohm
IFP, IFN     out       IF, DC-coupled source followers into 1 kOhm || 1 pF
IREF         in        100 uA sourced into the pin
EN[2:0]      in        pair enables, bit 0 is the 1-unit pair
SEL_LIN      in        0 selects RG, 1 selects RL and the linearity VCMLO margin
CODE[2:0]    in        tail trim code, 3 at the design centre
TEST, POL    in        TEST holds the quad static, POL chooses which gates are high
============ ========= ==========================================================

Every control pin is a plain 1.8 V CMOS input, buffered inside its block.

Settings and control codes
--------------------------

========== ====== ======= ==================================================
Setting    EN     SEL_LIN Use
========== ====== ======= ==================================================
gain       111    0       default, trimmed to 7 dB
linearity  001    1       IIP3 and supply power
test       as set as set  TEST = 1, POL 0 then 1, gain read at 1 MHz
========== ====== ======= ==================================================

The tail current is IBASE (1 + r CODE) with r = 5/41, so each code step
adds about 0.5 to 0.85 dB of gain in the gain setting. A change of EN takes
about 50 us to settle, because the newly connected coupling capacitor
charges through its bias resistor, so the sequencer never changes EN.

Choosing a control word
-----------------------

The gain and linearity settings are two of the 112 valid control words (EN
001 to 111, SEL_LIN 0 or 1, CODE 0 to 7). EN chooses where a word lies
between gain and linearity: four or five units give the most gain and the
lowest NF, pair 1 alone (EN 001) the highest IIP3 at about 12 dB less gain
than all five units at the same code. CODE moves a word in fine steps along
that line, with more gain, IIP3 and power at higher codes. SEL_LIN = 1
costs about 0.8 dB of gain, leaves IIP3 nearly unchanged and raises VCMLO
by 28 to 47 mV, which gives the pairs more saturation margin at the RF peak
(0.23 V against 0.19 V with pair 1 alone at code 7 at tt). The table gives,
for each EN and SEL_LIN, the codes that keep every headroom limit of the
two settings at tt and the range of each figure over them, on the extracted
core with the other leaves schematic. Every word keeps them at tt, and the
words at the extremes of the space keep them at ss_hot and ff_cold
(Performance space, "Extremes at the corners"). Only the two settings are
specified and characterised over every corner, supply and mismatch; the
other words are characterised at tt, and the trim procedure is written for
the gain setting.

.. generated space-choice begin

=== ======= ============ ============ ============ ============ ==========
EN  SEL_LIN Usable codes Gain (dB)    NF (dB)      IIP3 (dBm)   Power (mW)
=== ======= ============ ============ ============ ============ ==========
111 0       0-7          4.8 to 8.9   9.1 to 10.2  -9.2 to -7.6 7.2 to 8.7
110 0       0-7          4.7 to 8.8   9.5 to 10.6  -9.2 to -7.5 7.2 to 8.7
101 0       0-7          3.5 to 7.1   10.6 to 11.5 -7.4 to -5.7 7.2 to 8.7
100 0       0-7          3.2 to 6.6   11.4 to 12.2 -7.1 to -5.1 7.2 to 8.7
011 0       0-7          3.5 to 7.1   10.6 to 11.5 -7.4 to -5.6 7.2 to 8.7
010 0       0-7          3.2 to 6.6   11.4 to 12.3 -7.1 to -5.1 7.2 to 8.7
001 0       0-7          -4.3 to -3.0 15.3 to 15.9 2.4 to 7.2   7.2 to 8.7
111 1       0-7          4.0 to 8.1   9.1 to 10.3  -9.2 to -7.6 7.3 to 8.9
110 1       0-7          3.9 to 8.0   9.5 to 10.6  -9.2 to -7.5 7.3 to 8.9
101 1       0-7          2.7 to 6.3   10.6 to 11.6 -7.4 to -5.7 7.3 to 8.9
100 1       0-7          2.4 to 5.9   11.4 to 12.3 -7.1 to -5.1 7.3 to 8.9
011 1       0-7          2.7 to 6.3   10.6 to 11.6 -7.4 to -5.7 7.3 to 8.9
010 1       0-7          2.4 to 5.8   11.4 to 12.3 -7.1 to -5.1 7.3 to 8.9
001 1       0-7          -5.1 to -3.7 15.5 to 16.1 2.3 to 7.3   7.3 to 8.8
=== ======= ============ ============ ============ ============ ==========

Generated by ``make space`` (benches/space.tcl, scripts/space.tcl).

.. generated space-choice end

Electrical characteristics
--------------------------

VDD 1.62 to 1.98 V, -40 to 85 C, RF from 50 Ohm per side at -30 dBm
available, LO from 50 Ohm per side at 0.4 V EMF peak with 100 ps edges, IF
load 1 kOhm || 1 pF per side, IREF 100 uA.

.. generated characteristics begin

===================================================== ======= ======= ======= ==== ========================
Characteristic                                        Minimum Typical Maximum Unit Netlist
===================================================== ======= ======= ======= ==== ========================
Conversion gain, gain setting, code 3                 5.06    7.01    8.84    dB   extracted core
Trimmed conversion gain at 27 C                       7.01    7.01    7.15    dB   extracted core
Trimmed gain held over -40 to 85 C                    6.19    7.01    8.25    dB   extracted core
Untrimmed conversion gain at 27 C, code 3             6.00    7.01    7.76    dB   extracted core
Test-mode prediction error, trimmed code              -0.089  -0.004  +0.093  dB   extracted core
Trim span, code 7 over code 0                         3.76    4.01    4.23    dB   extracted core
Largest trim step                                     0.74    0.79    0.83    dB   extracted core
Gain over linearity setting, trimmed code             11.29   11.29   11.43   dB   extracted core
IIP3, linearity setting, trimmed code                 4.31    4.88    5.58    dBm  extracted core
DSB noise figure estimate, trimmed code               8.34    9.59    10.74   dB   extracted core
Supply power, linearity setting, code 7               8.85    8.85    8.85    mW   extracted core
Model less transistors, conversion gain, trimmed code +0.43   +0.43   +0.43   dB   model and extracted core
Test-mode IF offset, 3-sigma of 30 samples            -       22.9    -       mV   extracted core
===================================================== ======= ======= ======= ==== ========================

Generated by scripts/datasheet.tcl from `signoff run
signoff/sukhet.toml`. Minimum and maximum are over the five corners (tt,
ss and ff at -40 and 85 C), typical is tt. The offset's line gives the
larger of the mean less and plus three sigma at tt. "Extracted core"
means the core extracted from its layout (capacitance only) with the
other leaves as schematics.

.. generated characteristics end

The noise figure is an estimate. ngspice has no periodic noise analysis,
so the bench takes the .noise factor at 45 MHz with the quad held static and
multiplies it by pi^2/8.

Supply and headroom
-------------------

The supply current and the headroom of the stacks are given per setting at
code 7, the highest tail current. The LO gate peak must stay at or below
VDD, pair 1 must keep 0.1 V over saturation at the RF peak, and the held
quad in test mode 0.1 V over VDSAT.

.. generated headroom begin

===================================================== ======= ======= ======= ====
Figure at code 7                                      Minimum Typical Maximum Unit
===================================================== ======= ======= ======= ====
Supply current, gain setting                          4.23    4.85    5.48    mA
Supply current, linearity setting                     4.28    4.92    5.55    mA
VDD less LO gate peak, gain setting                   202     418     656     mV
VDD less LO gate peak, linearity setting              33      182     444     mV
Held quad VDS less VDSAT, test mode, gain setting     217     511     824     mV
Pair 1 margin at the two-tone peak, linearity setting 130     233     243     mV
Replica mirror VDS less VDSAT, linearity setting      211     423     633     mV
===================================================== ======= ======= ======= ====

Generated by scripts/datasheet.tcl from the codes, gatepeak, power and
iip3 benches' logs in `signoff run signoff/sukhet.toml`, core extracted,
other leaves schematic. Minimum and maximum are over the five corners,
typical is tt. The headroom figures are taken after the LO gates' bias
has settled.

.. generated headroom end

Plots
-----

.. image:: plot_codes.png

Conversion gain over the codes in both settings at every corner. Points are
the transistors (the sweep bench, ``make sweep``, core extracted) and dashed
lines the Verilog-A model (``make model-records``).

.. image:: plot_prediction.png

Test-mode prediction (test-mode gain less 3.92 dB less CFIX) against the
conversion gain at every code and corner, both from the sweep bench at the
corner's own temperature (``make sweep``).

.. image:: plot_spectrum.png

Two-tone IF spectrum of the model, 1 us after settling, linearity setting,
tt (``make model-records``).

.. image:: layout.png

The core layout (``make layout-png``): the transconductor row with dummies,
pair 1's degeneration, the 2 x 2 quad in its two isolated p-wells over deep
n-well, and the load switch row.

.. image:: plot_lo_drive.png

Conversion gain in the gain setting at code 3 against the LO drive, from
9 dB below to 3 dB above the nominal 0.4 V EMF peak per side, at tt and at
the corner with the lowest gain at the weakest drive, ff_hot in the last
record (doc/lo_drive.rst, ``make lo-drive``). At 3 dB below the nominal
drive the gain falls by 0.15 dB at tt and by 0.32 dB at ff_hot.

Model
-----

``model/sukhet.va`` is a Verilog-A model of the whole mixer with the ports
of its transistor top level. OpenVAF compiles it into build/model
(``make model``). It is continuous-time, and its control pins switch
smoothly about VDD/2. Its equations are:

* Transconductor: i_rf = isat tanh(gm v_rf / isat), with v_rf the
  differential voltage at the RF pins. gm, isat and itail are taken per
  code and setting, multilinear in the code bits, so they are exact at each
  code.
* Quad: s = tanh(alo v_lo / VSW), with v_lo the differential voltage at the
  LO pins. In test mode s = +1 for POL = 0 and -1 for POL = 1.
* Load: each output draws itail / 2 plus or minus s i_rf / 2 from rl || cl
  to VDD.
* Follower: each IF pin is driven by af V(OUT) - vsh through ro, into the
  next stage.
* Pins: rin || cin on each RF pin, clo on each LO pin.

The settings are fitted as a whole. Another combination of EN scales gm
and isat by its enabled units, which is not fitted. The model bench
(``benches/model.tcl``) fits every parameter at its own corner from block
runs through the corner's device models, on the extracted core: every leaf
of the mixer in the top level's order, so that a mismatch sample draws the
same devices, with the pair and quad gates driven about the bias
generator's own VCMRF and VCMLO and the core's outputs brought out through
ammeters (``benches/model/blocks.spice``), and the whole mixer in its
fixture for the dividers and pin loads. The gate sweeps are slow ramps in
a transient. It then runs the model in the
same fixture through OSDI and compares it with the transistors at the
trimmed code.

.. generated parameters begin

============= ================================================================================== ============== ==== ===================================================================
Parameter     Meaning                                                                            Value at tt    Unit Block run
============= ================================================================================== ============== ==== ===================================================================
gm_g0 to 7    Transconductance from the RF pins, dI/dV of the quad's output currents (gain)      9.285 to 14.97 mS   held quad, pair gates swept, first-order term, times the RF divider
gm_l0 to 7    Transconductance from the RF pins, dI/dV of the quad's output currents (linearity) 3.272 to 3.832 mS   held quad, pair gates swept, first-order term, times the RF divider
isat_g0 to 7  Compression current of isat tanh(gm v / isat) (gain)                               1.382 to 2.753 mA   same sweep, from its third-order term
isat_l0 to 7  Compression current of isat tanh(gm v / isat) (linearity)                          2.259 to 5.126 mA   same sweep, from its third-order term
itail_g0 to 7 Tail current, the DC of both quad outputs (gain)                                   1.2 to 2.253   mA   same sweep, at zero gate voltage
itail_l0 to 7 Tail current, the DC of both quad outputs (linearity)                              1.208 to 2.262 mA   same sweep, at zero gate voltage
vsw_g0 to 7   Switching voltage of tanh(VLO / VSW) at the quad gates (gain)                      118.9 to 138.3 mV   quad gates swept about VCMLO with the pair gates offset both ways
vsw_l0 to 7   Switching voltage of tanh(VLO / VSW) at the quad gates (linearity)                 118.6 to 138.1 mV   quad gates swept about VCMLO with the pair gates offset both ways
rl_g          Load per side, switch and follower input included (gain)                           391.2          Ohm  test current into OUTP at 45 MHz
rl_l          Load per side, switch and follower input included (linearity)                      353.3          Ohm  test current into OUTP at 45 MHz
cl_g          Load capacitance per side (gain)                                                   211.6          fF   same run
cl_l          Load capacitance per side (linearity)                                              212            fF   same run
af_g          Follower open-circuit gain (gain)                                                  0.8784         -    held quad at 1 MHz, IF over OUT, corrected for the load
af_l          Follower open-circuit gain (linearity)                                             0.8792         -    held quad at 1 MHz, IF over OUT, corrected for the load
ro_g          Follower output resistance (gain)                                                  87.16          Ohm  test current into IFP at 1 MHz
ro_l          Follower output resistance (linearity)                                             85.85          Ohm  test current into IFP at 1 MHz
vsh_g         Follower level shift (gain)                                                        514.2          mV   operating point of the same run
vsh_l         Follower level shift (linearity)                                                   516.3          mV   operating point of the same run
divider_g     RF pins to pair gates, unit-weighted, folded into gm (gain)                        0.9049         -    whole mixer, test mode, 1 MHz
divider_l     RF pins to pair gates, unit-weighted, folded into gm (linearity)                   0.9049         -    whole mixer, test mode, 1 MHz
alo_g         LO pins to quad gates (gain)                                                       0.4664         -    whole mixer, 855 MHz
alo_l         LO pins to quad gates (linearity)                                                  0.4658         -    whole mixer, 855 MHz
rin_g         RF pin load per side, resistance (gain)                                            4.008          kOhm whole mixer, 900 MHz
rin_l         RF pin load per side, resistance (linearity)                                       8.004          kOhm whole mixer, 900 MHz
cin_g         RF pin load per side, capacitance (gain)                                           629.1          fF   whole mixer, 900 MHz
cin_l         RF pin load per side, capacitance (linearity)                                      171.8          fF   whole mixer, 900 MHz
clo_g         LO pin load per side (gain)                                                        184.6          fF   whole mixer, 855 MHz
clo_l         LO pin load per side (linearity)                                                   184.8          fF   whole mixer, 855 MHz
============= ================================================================================== ============== ==== ===================================================================

Generated by scripts/datasheet.tcl from the model bench's log at tt in
`signoff run signoff/sukhet.toml`. Per-code parameters are given at
codes 0 and 7. At tt the model trims to the transistors' code 3 and
reads +0.43 dB against them.

.. generated parameters end

The model carries neither the V1 nodes' share of the RF current at 900 MHz
nor the quad's own IM3, so its conversion gain reads a little above the
transistors' and its IIP3 well above (doc/model_records.rst).

Trim
----

The tester trims the gain setting at 27 C with the quad held, a 1 MHz tone
at the RF pins and no LO (doc/trim.rst gives the procedure and the waits).
For each code it reads the test-mode gain with POL = 0 and POL = 1, takes
the mean of their magnitudes, subtracts 3.92 dB for the switching function
and CFIX = 0.58 dB, and programs the code whose prediction is nearest
7.0 dB.

Test sequencer
--------------

``rtl/sukhet_seq.sv`` steps CODE and POL through 0+, 0-, 1+ ... 7- on each
rising edge of the tester's strobe while test_in is high, and passes the
programmed code with TEST and POL low otherwise. Its ports and states are in
the README.

.. generated sequencer begin

=========================================== ===== ==== =============================
Figure                                      Value Unit Run
=========================================== ===== ==== =============================
Testbench mismatches and unknown outputs    0     -    Icarus, benches/logic
Routing and antenna violations              0     -    stock OpenROAD flow, sky130hd
Worst setup slack, slow and fast, 5% derate 2.745 ns   same flow
Worst hold slack, slow and fast, 5% derate  0.327 ns   same flow
=========================================== ===== ==== =============================

Generated by scripts/datasheet.tcl from `signoff run
signoff/sukhet.toml`.

.. generated sequencer end

I/Q pair
--------

The pair (``sukhet_iq``) puts two of these mixers, unchanged, on one
quadrature LO divider (``sukhet_lodiv``) for a quadrature receiver. The RF
pins are shared, and so are EN, SEL_LIN, CODE, TEST and POL, so one trim
code sets both paths.

::

   LO2P/LO2N --||-- master latch (tracks on LO2P) --> 4 x CMOS driver --||-- LOP/LON of mixer I --> IFIP/IFIN
   (1.71 GHz)       slave latch  (tracks on LO2N) --> 4 x CMOS driver --||-- LOP/LON of mixer Q --> IFQP/IFQN
   RFP/RFN --------------------------------------------------------------------> RF pins of both mixers

============ ========= ==============================================================
Pin          Direction Function
============ ========= ==============================================================
VDD, VSS     supply    the two mixers, 1.62 to 1.98 V
VDDLO        supply    the divider and its drivers, at the level of VDD
RFP, RFN     in        RF of both mixers
LO2P, LO2N   in        LO at twice 855 MHz, AC-coupled inside, 0.3 V peak per side from 50 Ohm
IFIP, IFIN   out       IF of mixer I
IFQP, IFQN   out       IF of mixer Q
IREF_I       in        100 uA sourced into the pin, mixer I
IREF_Q       in        100 uA sourced into the pin, mixer Q
IREF_D       in        100 uA sourced into the pin, the divider
EN, SEL_LIN  in        as the mixer, shared
CODE, TEST   in        as the mixer, shared. TEST also stops the divider and parks its drivers
POL          in        as the mixer, shared
============ ========= ==============================================================

The master latch gives I and the slave Q, so I leads Q by a quarter of the
LO period whatever state the divider starts in. Each latch output reaches
one LO pin through a CMOS driver and a 167 fF series capacitor, which
divides the driver's rail-to-rail square with the mixer's 185 fF pin load
and 15 fF of route to about 0.41 V peak per side at 1.8 V. The swing
follows VDD. The figures below are from the iq bench at every corner (gain
setting, the code that trims both paths at 27 C), the divider bench at
1.5, 1.71 and 2.0 GHz, the pair's power deck and 30 fixed-seed mismatch
samples at tt.

.. generated iq begin

======================================================== ======= ======== ======= ====
Characteristic                                           Minimum Typical  Maximum Unit
======================================================== ======= ======== ======= ====
Image rejection, gain setting, trimmed code              90.8    90.8     103.3   dB
I/Q phase error                                          +0.0003 +0.0027  +0.0027 deg
I/Q gain imbalance                                       -0.0001 +0.0003  +0.0003 dB
Conversion gain of each path, trimmed at 27 C            7.03    7.03     7.15    dB
Prediction error of each path, shared code               -0.142  -0.021   +0.150  dB
Conversion gain of each path at the corner's temperature 6.14    7.03     8.21    dB
Divider start-up after the pulse                         1.17    1.17     1.17    ns
VDD less LO gate peak, gain setting                      281     490      667     mV
Pair 1 margin at the RF peak, gain setting               199     279      307     mV
Hold level less operating gate peak                      -21     8        41      mV
Largest gate DC less VCMLO in the window                 4.9     5.7      6.8     mV
Largest LO pin DC less VSS in the window                 0.3     0.7      1.0     mV
Divider frequencies that fail, of 1.5, 1.71 and 2.0 GHz  0       0        0       -
Divider and drivers supply power, LO2 at 1.71 GHz        -       3.96     -       mW
Pair supply power, linearity setting, code 7             -       21.67    -       mW
Image-to-wanted ratio under mismatch, mean plus 3 sigma  -       5.13e-04 -       -
Image rejection under mismatch, 30 samples               32.4    -        51.8    dB
Phase error under mismatch, sigma                        -       0.648    -       deg
Gain imbalance under mismatch, sigma                     -       0.154    -       dB
======================================================== ======= ======== ======= ====

Generated by scripts/iq_datasheet.tcl from `signoff run
signoff/sukhet_iq.toml`, both mixers with their cores extracted
(capacitance only) and the other leaves and the divider as schematics.
Minimum and maximum are over the five corners, typical is tt (the
smaller of the two paths where a line has two). The mismatch lines are
from 30 fixed-seed samples at tt, and the power lines from tt alone.

.. generated iq end

.. image:: plot_iq.png

The image rejection at the corners comes from the pair's symmetry alone
and reads far above its 40 dB row. Under mismatch it falls to the level
that the two mixers' own gain mismatch and the divider's phase mismatch
leave, which the mismatch rows hold at 25 dB or more.

Stability and start-up
----------------------

The mixer has no feedback amplifier and no self-biased block, so there is
no loop to show stable and no start-up state to leave. IREF is sourced into
the pin by the tester or the radio's reference. The bias replica is a
diode-connected mirror fed from that current, and the VCMLO generator is an
open stack on copies of the same current.

The I/Q pair adds two loops. The divider's latches regenerate by design,
and the divider bench starts them with a current pulse into the master
latch in both signs at 1.71 GHz and at 1.5 and 2.0 GHz in one sign, at
every corner, and prints the start-up time. The first stage of each LO
driver is an inverter biased at its own trip level by a 100 kOhm feedback
resistor, a one-stage loop whose dominant pole is the resistor with the
100 fF coupling capacitor. The lodrive block bench (``make blocks``) drives
a current into its input node and finds the transimpedance flat at the
feedback resistor up to 0.10 to 0.16 GHz, with 0.42 dB of peaking at the
most (at ss), so the loop is well damped.
It was run at tt and, by hand with the same deck, at ss and ff (27 C, 1.62
and 1.98 V), so the other temperatures are not covered.
