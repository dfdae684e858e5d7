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
0    test_in   test_in, code 3 to 0 0    0   11.29               -0.012            0.0            10.4            8.5
1    strobe 1  POL 0 to 1           0    1   11.29               -0.621            0.1            0.1             0.1
2    strobe 2  code 0 to 1          1    0   12.04               -0.640            0.1            8.1             6.1
3    strobe 3  POL 0 to 1           1    1   12.04               -0.544            0.1            0.1             0.1
4    strobe 4  code 1 to 2          2    0   12.71               -0.568            0.1            9.0             7.2
5    strobe 5  POL 0 to 1           2    1   12.71               -0.467            0.1            0.1             0.1
6    strobe 6  code 2 to 3          3    0   13.29               -0.490            0.1            7.0             5.5
7    strobe 7  POL 0 to 1           3    1   13.29               -0.420            0.1            0.1             0.1
8    strobe 8  code 3 to 4          4    0   13.82               -0.445            0.1            8.1             7.0
9    strobe 9  POL 0 to 1           4    1   13.82               -0.367            0.1            0.1             0.1
10   strobe 10 code 4 to 5          5    0   14.28               -0.388            0.1            5.9             5.1
11   strobe 11 POL 0 to 1           5    1   14.28               -0.335            0.1            0.1             0.1
12   strobe 12 code 5 to 6          6    0   14.71               -0.359            0.1            6.7             6.2
13   strobe 13 POL 0 to 1           6    1   14.71               -0.302            0.1            0.1             0.1
14   strobe 14 code 6 to 7          7    0   15.08               -0.321            0.1            4.6             4.8
15   strobe 15 POL 0 to 1           7    1   15.08               -0.280            0.1            0.1             0.1
16   strobe 16 code 7 to 0, wrap    0    0   11.29               -0.113            5.2            18.6            42.4
==== ========= ==================== ==== === =================== ================= ============== =============== =============

The longest time to 0.1 dB after a strobe is 5.2 us, at step 16. Within
the pass from 0+ to 7-, code steps take at most 0.1 us and POL steps at
most 0.1 us, and the wrap from 7- to 0+ takes 5.2 us. To 0.01 dB, code
steps take up to 9.0 us, POL steps up to 0.1 us and the wrap 18.6 us.

Time step
---------

The run above takes a 10 ns time step. The same run at 5 ns moves the
final gain of any step by at most 0.0003 dB, its time to 0.1 dB by at
most 0.2 us and its time to 0.01 dB by at most 0.1 us.

This page is generated by ``make code-step`` with scripts/code_step.tcl from
``signoff sim`` of the codestep bench (benches/codestep.tcl) at ss_cold, core
extracted (capacitance only) and the other leaves schematic.
