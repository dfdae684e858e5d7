Design notes
============

These notes keep each failure that we met while building the first whole
mixer, with its cause and its fix, and the places where the circuit departs
from the architecture. Figures are from the schematic with estimated wire
loads. Where a figure came from a one-off run that is not kept in the
project, the note says so.

Failures and fixes
------------------

RF enable switch terminals
   The first cut of ``sukhet_rfin`` listed the enable switch terminals out of
   the kit's drain, gate, source, body order, so the RF path did not pass
   through the switch channel and the conversion gain was far below the
   budget. The instances were rewritten in kit order, and every MOS line in
   the project now follows it.

Pair width and VCMRF
   With 8 um pair units the replica put VCMRF so high that the tail and the
   enable switches lost their margin at code 7. The units were widened to
   12 um at L = 0.15 um, which lowers the VGS at the same current and keeps
   gm/ID near 13 in the gain setting.

Quad width
   A 10 um quad had too little gm at code 7. The V1 nodes swung with the RF
   current and the held quad in test mode sat in triode, so the test-mode gain
   did not follow the conversion gain. The quad devices are now 40 um.

VCMLO tap too low
   The first divider put VCMLO too low for the linearity setting, and pair 1
   ran into triode at the RF peak. The divider was made stiffer (about
   100 kOhm in all) and the linearity tap moved to 0.75 of the way from VCMRF
   to VDD. The iip3 bench prints the pair's margin at every corner.

Load switch resistance at ss_hot
   The PMOS load switches added enough resistance at ss_hot to move the gain
   and the output level. They are now 150 um wide, about 30 Ohm at ss and
   85 C.

Replica source rising with the code
   With the replica's common source returned through a plain resistor, SREP
   rose by about 190 mV from code 0 to code 7 and took that headroom from the
   load. SREP is now fed from a divider, so it moves about 90 mV over the
   codes.

Quad in triode at the LO peak
   The sweep bench showed, at tt, a conversion gain that peaked at code 5
   (7.69 dB) and fell to 7.51 dB at code 7, while the test-mode gain still
   rose by 0.63 dB over the same codes. The prediction was then 1.25 dB above
   the conversion gain at code 7, against 0.04 dB at code 3. The cause was the
   gain tap at 0.65 of the way from VCMRF to VDD, which put VCMLO at 1.56 V.
   The LO peak then took the quad gates to 1.94 V, and at code 7 the quad's
   VDS fell to 21 mV. Test mode held the high gate at VCMLO, so it never saw
   the LO peak. The gain tap is now 0.35 of the way, and the held-high gate
   goes to VDD, as the architecture has it. At the LO peak the switching quad
   and the held quad now sit at nearly the same gate voltage. The prediction
   now lies 0.19 to 0.22 dB above the conversion gain at every code at tt. The
   change costs test-mode span (3.75 to 3.55 dB at tt, 3.86 to 3.44 dB at
   ff_hot) and raises the first step at ff_cold from 0.89 to 0.92 dB. Both
   rows are listed as open. The before figures are from ``make sweep`` and the
   codes bench at tt on the old circuit. The after figures are from the same
   two runs on the new one (doc/code_sweep.rst). The divider value was chosen
   from one-off runs of test mode and conversion at codes 0, 3, 5 and 7 at
   tt, ss_hot and ff_cold, on tap fractions from 0.25 to 0.65. Those runs are
   not kept.

Supply in a control block
   The power deck first used ``{vdd}`` inside ``.control``, where ngspice does
   not substitute parameters. It now takes the supply voltage by a ``meas``
   of ``v(vdd)``.

Source names in an interactive session
   In the noise bench, ``noise ... VRF1`` failed in the piped ngspice session
   until the source was written in lower case. The benches now use lower case
   names in typed commands.

A session reply spilling into the next command
   The tests of the ngspice session showed that a command which failed left
   the rest of its reply in the pipe, where the next command read it. Unknown
   commands and unknown vectors in ``print`` were not caught either. The
   session now reads every reply to its marker before it raises the error, and
   both messages are caught.

A conversion record without the RF tone
   The conversion gain took any non-zero 900 MHz component as the input, so a
   record with the RF and IF pins exchanged gave a plausible gain. The RF tone
   must now carry more than half the peak at the RF pins.

Open at the corners
-------------------

The test-mode span and the first step miss their rows at some corners (see
the pending list). The exponent of gain against tail current falls with the
code at every corner, from about 0.7 near code 0 to 0.3 to 0.5 at code 7,
while the step and span rows together need it between 0.55 and 0.7. At
ss_hot the follower sink is left 0.06 V of margin at code 7 and the last step
turns negative. One variant was tried on the circuit before the quad change:
a stiffer SREP divider (XRSREPLO l = 0.8 um, XRSREPHI l = 16.5 um) raised the
span from 2.13 to 2.77 dB at ss_hot and from 2.94 to 3.09 dB at ss_cold. It
fell short of 3.5 dB and was not applied. Those runs were one-off runs of the
codes bench and are not kept. The corners are closed in the next stage.

Departures from the architecture
--------------------------------

* The quad stays in the common p-well. Pair 1's saturation margin at the RF
  peak in the linearity setting is 0.18 V at ss_cold and 0.13 V at ss_hot,
  above the 100 mV at which the architecture moves the quad to an isolated
  well.
* CFIX is 0.19 dB, not the budgeted 0.4 dB (doc/trim.rst).
* The gain setting's VCMLO tap is 0.35 and the linearity tap 0.75 of the way
  from VCMRF to VDD.
* A sweep bench records the conversion gain at every code in both settings.
  It has no row, so ``signoff run`` leaves it out, and ``make sweep`` runs it
  at tt.

Kit checks
----------

* res_high_po makes thermal noise in .noise. A 10.1 kOhm resistor gives
  12.95 nV/rtHz at 1 MHz and 27 C, 1.00 times 4kTR (``make blocks``, the
  resnoise bench at tt).
