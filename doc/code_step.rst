Code steps through the sequencer
================================

The test sequencer (rtl/sukhet_seq.sv) runs in Icarus inside ngspice
through d_cosim and drives CODE[2:0], TEST and POL of the transistor
mixer. Its outputs go through DAC bridges with 100 ps edges between 0 V
and the supply, then through 1 kOhm to the pins. The mixer is in the
gain setting (EN = 111, SEL_LIN = 0, each through 1 kOhm from DC), IREF
is 100 uA, the LO pins are terminated in 50 Ohm with no LO, and each IF
pin is loaded by 1 kOhm in parallel with 1 pF. The tester's 1 MHz tone
of 28.3 mV differential EMF peak is driven from 50 Ohm per side. The run
is at ss_cold (ss devices, 1.62 V, -40 C, high resistors and high
capacitors) with the core extracted from its layout (capacitance only)
and the other leaves as schematics.

The tester pulses rst_n low, releases it, asserts test_in with code_in =
3 and then gives 16 strobes, so the sequencer steps from 0+ through 7-
and wraps to 0+. A strobe that changes the code is followed by 60 us,
and one that changes POL alone by 20 us. Every edge falls on a peak of
the tone, where a switching glitch shows most.

The IF amplitude is the 1 MHz component of IFP - IFN over one period, in
windows that start every 100 ns from the edge. The final value is the
last whole period before the next strobe, and the gain is that amplitude
over the tone at the RF pins in the same period. The time to 0.1 dB runs
from the edge to the start of the first window after which every window
stays within 0.1 dB of the final value, so it is the wait before a
one-period measurement, and 0.0 us means that the period that starts at
the edge is already within 0.1 dB. The bench fails a step that has not
stayed settled for at least as long again before the next strobe, and it
checks the sequencer's code, TEST and POL at the end of every step. The
first-period column is the window that starts at the edge, against the
final value, and the 0.01 dB column shows the slow tail inside the 0.1
dB band. The gate lag is the largest distance after the first period
between VCMRF, which the bias replica moves with the code, and the
common mode of pair 2's gates, which follows it through the 2 MOhm gate
resistors.

Steps
-----

==== ========= ==================== ==== === =================== ================= ============== =============== =============
Step Event     Change               Code POL Test-mode gain (dB) First period (dB) To 0.1 dB (us) To 0.01 dB (us) Gate lag (mV)
==== ========= ==================== ==== === =================== ================= ============== =============== =============
0    test_in   test_in, code 3 to 0 0    0   11.17               -0.014            0.0            12.6            15.4
1    strobe 1  POL 0 to 1           0    1   11.17               -0.076            0.0            0.1             0.0
2    strobe 2  code 0 to 1          1    0   11.91               -0.113            0.1            10.7            10.6
3    strobe 3  POL 0 to 1           1    1   11.91               -0.077            0.0            0.1             0.0
4    strobe 4  code 1 to 2          2    0   12.58               -0.119            0.1            11.6            13.3
5    strobe 5  POL 0 to 1           2    1   12.58               -0.078            0.0            0.1             0.0
6    strobe 6  code 2 to 3          3    0   13.15               -0.107            0.1            9.9             10.2
7    strobe 7  POL 0 to 1           3    1   13.15               -0.079            0.0            0.1             0.0
8    strobe 8  code 3 to 4          4    0   13.69               -0.126            0.1            13.0            19.9
9    strobe 9  POL 0 to 1           4    1   13.69               -0.080            0.0            0.1             0.0
10   strobe 10 code 4 to 5          5    0   14.14               -0.102            0.1            8.6             9.7
11   strobe 11 POL 0 to 1           5    1   14.14               -0.081            0.0            0.1             0.0
12   strobe 12 code 5 to 6          6    0   14.55               -0.105            0.1            9.5             12.2
13   strobe 13 POL 0 to 1           6    1   14.55               -0.083            0.0            0.1             0.0
14   strobe 14 code 6 to 7          7    0   14.90               -0.099            0.0            7.5             9.4
15   strobe 15 POL 0 to 1           7    1   14.90               -0.084            0.0            0.1             0.0
16   strobe 16 code 7 to 0, wrap    0    0   11.17               +0.138            8.9            21.9            85.6
==== ========= ==================== ==== === =================== ================= ============== =============== =============

The longest time to 0.1 dB after a strobe is 8.9 us, at step 16. Within
the pass from 0+ to 7-, code steps take at most 0.1 us and POL steps at
most 0.0 us, and the wrap from 7- to 0+ takes 8.9 us. To 0.01 dB, code
steps take up to 13.0 us, POL steps up to 0.1 us and the wrap 21.9 us.

Time step
---------

The run above takes a 10 ns time step. The same run at 5 ns moves the
final gain of any step by at most 0.0003 dB, its time to 0.1 dB by at
most 0.0 us and its time to 0.01 dB by at most 0.2 us.

This page is generated by ``make code-step`` with scripts/code_step.tcl from
``signoff sim`` of the codestep bench (benches/codestep.tcl) at ss_cold, core
extracted (capacitance only) and the other leaves schematic.
