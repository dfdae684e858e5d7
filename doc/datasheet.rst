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
   LOP/LON --> coupling C, bias to VCMLO, test hold (TEST, POL) -------------------------+
   bias: replica of the tail and the enabled half pair -> VCMRF, divider VCMRF to VDD -> VCMLO (tap by SEL_LIN)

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
SEL_LIN      in        0 selects RG, 1 selects RL and the linearity VCMLO tap
CODE[2:0]    in        tail trim code, 3 at the design centre
TEST, POL    in        TEST holds the quad static, POL chooses which gates are high
============ ========= ==========================================================

Every control pin is a plain 1.8 V CMOS input, buffered inside its block.

Settings and control codes
--------------------------

========== ===== ======= ===================================================
Setting    EN    SEL_LIN Use
========== ===== ======= ===================================================
gain       111   0       default, trimmed to 7 dB
linearity  001   1       IIP3 and supply power
test       as set as set TEST = 1, POL 0 then 1, gain read at 1 MHz
========== ===== ======= ===================================================

The tail current is IBASE (1 + r CODE) with r = 5/41, so each code step
adds about 0.5 to 0.85 dB of gain in the gain setting. A change of EN takes
about 50 us to settle, because the newly connected coupling capacitor
charges through its bias resistor, so the sequencer never changes EN.

Electrical characteristics
--------------------------

VDD 1.62 to 1.98 V, -40 to 85 C, RF from 50 Ohm per side at -30 dBm
available, LO from 50 Ohm per side at 0.4 V EMF peak with 100 ps edges, IF
load 1 kOhm || 1 pF per side, IREF 100 uA.

.. generated characteristics begin

.. generated characteristics end

The noise figure is an estimate. ngspice has no periodic noise analysis,
so the bench takes the .noise factor at 45 MHz with the quad held static and
multiplies it by pi^2/8.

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
pair 1's degeneration, the 2 x 2 quad and the load switch row.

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
runs through the corner's device models, on the extracted core: the core,
tail, bias, load and followers with the pair and quad gates driven about
the bias generator's own VCMRF and VCMLO and the core's outputs brought out
through ammeters (``benches/model/blocks.spice``), and the whole mixer in
its fixture for the dividers and pin loads. It then runs the model in the
same fixture through OSDI and compares it with the transistors at the
trimmed code.

.. generated parameters begin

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
and CFIX = 0.44 dB, and programs the code whose prediction is nearest
7.0 dB.

Test sequencer
--------------

``rtl/sukhet_seq.sv`` steps CODE and POL through 0+, 0-, 1+ ... 7- on each
rising edge of the tester's strobe while test_in is high, and passes the
programmed code with TEST and POL low otherwise. Its ports and states are in
the README.

.. generated sequencer begin

.. generated sequencer end

Stability and start-up
----------------------

The mixer has no feedback amplifier and no self-biased block, so there is
no loop to show stable and no start-up state to leave. IREF is sourced into
the pin by the tester or the radio's reference. The bias replica is a
diode-connected mirror fed from that current, and VCMLO is a resistive
divider.
