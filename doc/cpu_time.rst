CPU time
========

We time the whole CI with ``/usr/bin/time -v .ci/run`` in a fresh clone
with an empty HOME on this project's build machine (8 cores, 23 GB), the
machine otherwise idle. Each bench's own wall time, CPU time and peak
memory at tt, four benches at once, is in doc/bench_time.rst (``make
cpu-time``). That page was made before the mixer's conversion transients
moved from 5 to 20 ps, so its trim, gatepeak, conversion and model figures
are for 5 ps. The conversion deck at 20 ps then took 33.7 CPU s at tt
alone (``time signoff sim signoff/sukhet.toml conversion --corner tt``),
against 101.2 s on that page.

The CI now
----------

The whole CI, ``.ci/run`` in a fresh clone of the commit that went back to
the pair on every core and the mixer on half as many (8 and 4 runs at once
on this machine), with an empty HOME and the machine otherwise idle, took
44 min 57 s of wall time and 296.2 CPU min (17607 s user, 164 s system),
and exited 0. The tcltest cases gave 374 passed and 0 failed, and every
configuration ended SIGNOFF PASS. signoff printed these stage times:

=============== ========== ======== ============================================
Configuration   Spec (s)   Faults   Other stages (s)
                           (s)
=============== ========== ======== ============================================
each leaf       5 to 30    25       pex 2 to 5, lvs 2 to 6, drc 5 to 12
                           (tail)
sukhet_core     100        22       pex 4, lvs 4, drc 11
sukhet_top      333        none     pex 166, lvs 166, drc 87
sukhet          2442       204      lock 0
sukhet_iq       2078       8        lock 0
=============== ========== ======== ============================================

That is 24 minutes and 82 CPU minutes less than before the pair's review,
but over the 40 minutes on eight cores and the 240 CPU minutes that CI must
fit, and over the aims of 30 minutes and 200 CPU minutes, so the item stays
in signoff/pending. The mixer's configuration is now the longer one. Its
power and gatepeak benches keep 5 ps and 80 ns (doc/mixer_settle.rst), and
its last minutes run the power bench at four corners with the other cores
idle. The pair's 30 mismatch samples cost about 200 CPU s each on a loaded
machine, of which about 39 s is the kit's model load. The run before it,
of the commit that put both configurations on every core (16 runs on 8
cores), took 43 min 19 s and 322.1 CPU min, because the runs slowed each
other.

The first CI after the pair's review, in a fresh clone of the commit that
ran the divider bench on the divider alone, gave the trim search a save
list and set the pair's 20 ps step and 40 ns hold and the mixer's 20 ps
conversion step, took 43 min 2 s of wall time and 281.7 CPU min (16735 s
user, 167 s system), and exited 0 with every configuration at SIGNOFF
PASS. The leaves, the core and the drawn top took 2 to 24 s of spec each
(272 s for the top, with pex and lvs at 109 s and drc at 78 s), the pair's
configuration 1997 s of spec on eight runs at once and 10 s of faults, and
the mixer's 2334 s of spec on four and 189 s of faults. The pair ended
after about 35 minutes and the mixer's last 8 minutes left half of the
cores idle.

In a pair run the kit's models take about 39 s to load, the trim search
22 s and the settled transient with its operating point 126 s, with the
machine idle (one mismatch sample at tt, from a copy of the iq_mismatch
bench that printed the time of each step, not kept). Loading is the
same for every run of the pair and is paid in each of the 36 runs that
load it (iq at five corners, iq_power once and 30 mismatch samples).

The core alone drawn
--------------------

Each bench was run alone at tt with ``signoff sim signoff/sukhet.toml BENCH
--corner tt`` on this project's build machine (8 cores), one ngspice thread
for each run and the seven benches started together. The core is extracted
from its layout, so every run carries its 257 finger devices and their
wiring capacitance. The times are user plus system CPU of the whole
command, which leaves out the SKY130 library load that ``signoff run`` pays
once for each corner.

=========== ========= ===================================================
Bench       CPU (s)   Work
=========== ========= ===================================================
iip3        124.0     trim search, two-tone transients of 300 ns at 20 ps
                      (80 ns of gate bias settling first), at the trimmed
                      code and at code 7
trim        95.1      trim search, four conversion transients
noise       7.5       trim search, one .noise point
codes       6.6       test-mode .ac at eight codes, operating points
gatepeak    75.2      an 84.7 ns LO transient with the gate bias settled,
                      two conversion transients for the wells' cost
conversion  27.1      one conversion transient, operating point
offset      41.9      30 mismatch samples, two operating points each
power       71.0      one 124.5 ns transient with the gate bias settled,
                      operating point
model       106.9     block runs at 16 codes, the whole mixer's pin runs,
                      trim search and one conversion transient, then the
                      model's trim and 17 transients
logic       1.3       Icarus compile and run of the sequencer testbench
flow        75.8      the stock OpenROAD flow on the sequencer, two cores
=========== ========= ===================================================

The codes bench once held the LO transient and the two conversion
transients that the gatepeak bench now runs; it took 103.7 s in the table's
first timing and 79.2 s when timed again just before the split. After
the split the codes and gatepeak benches were timed with
``/usr/bin/time`` around ``signoff sim signoff/sukhet.toml BENCH --corner
tt``, the two together beside one run of the pair's iq_mismatch bench.
Their figures are the same as before the split.

The iip3, codes and power benches were timed again after the quad moved
into its wells and the headroom figures were taken with the gate bias
settled, four at a time with the lodrive bench, with ``/usr/bin/time``
around ``signoff sim`` at tt. The lodrive bench (``make lo-drive`` only)
took 513.6 s, seven drive levels of one conversion transient and one
settled LO transient each. The trim, noise, conversion and offset benches
were not timed again after the change.

The model, logic and flow benches were timed later, with
``/usr/bin/time`` around ``signoff sim`` at tt, while other runs shared the
machine. The flow's figure counts both of its cores. The model bench runs
at tt only in ``signoff run``, because its row is typical alone.

The sweep bench (``make sweep`` only) was not timed again after the core
was drawn. On the schematic core it took 110 s at tt.

The performance space
---------------------

The space bench runs in ``make space`` only, outside CI. The whole target,
timed with ``/usr/bin/time -v make space``, took 54 min 24 s of wall time
and 351.8 min of CPU time (21025 s user, 83 s system, 646% of one core):
14 runs of eight words each at tt on eight cores, then the three words at
the extremes at ss_hot and ff_cold, six runs of one word on the same eight
cores. Its 118 word runs cost about 179 s of CPU each with eight runs
sharing the machine, each word an operating point, one conversion
transient of 102.2 ns at 5 ps with the gate bias held for the first 80 ns,
a test-mode operating point and one .noise point, and two or three
two-tone transients of 300 ns at 20 ps. One word alone, timed while the
bench was written, took about 130 s. The gnuplot step at the end of the
target did not run in the timed run (gnuplot was not installed) and was
run on its own afterwards; it takes 0.1 s.

The I/Q pair
------------

The pair's benches were timed at tt with ``/usr/bin/time`` around
``signoff sim signoff/sukhet_iq.toml BENCH --corner tt``, both mixers'
cores extracted and the other leaves and the divider schematic. The iq,
divider and iq_power benches ran together, the machine otherwise idle;
iq_mismatch ran on two of its fixed-seed samples, one after the other
(``--samples 2 -j 1``), beside the codes and gatepeak benches.

=========== ========= ===================================================
Bench       CPU (s)   Work
=========== ========= ===================================================
iq          131.9     trim search on the pair in test mode, one
                      conversion transient of 106.7 ns at 10 ps with the
                      bias resistors held for the first 80 ns
divider     143.2     the pair's divider and drivers, four transients:
                      1.5 and 2.0 GHz with one sign of the start-up
                      kick, 1.71 GHz with each sign, edges counted
iq_power    96.8      one 44.5 ns transient of the whole pair in the
                      linearity setting at code 7
iq_mismatch 202.5     two samples of the 30, about 100 s each, each a
                      trim search and one conversion transient as the iq
                      bench
=========== ========= ===================================================

An earlier timing of the iq, divider and iq_power benches, four runs at
once on a machine busy with other runs, gave 253.6, 258.7 and 179.9 s:
the same work costs up to twice the CPU time when every core is loaded,
as it is in ``signoff run``.

In ``signoff run`` the pair takes 41 runs: iq and divider at five corners,
iq_power at tt, and iq_mismatch on its 30 samples at tt, which alone costs
some 50 CPU minutes on an idle machine and more on a loaded one.

The whole mixer drawn
---------------------

With every leaf drawn, every bench of the mixer and of the pair simulates
the whole mixer extracted flat, and each run carries its 626 MOS fingers
and about 2,000 wiring capacitors (twice that in the pair). A run of the
mixer's benches holds 0.5 to 1.1 GB, and a run of the pair about 2.3 to 2.7 GB
(``ps`` while the runs went on).

The whole CI, ``.ci/run`` in a fresh clone of the commit that drew the
tail, the IF followers and the bias with fewer fingers, with an empty HOME
(``make sim`` on the bare clone, the tcltest cases, ``make layout`` and
``make model``, then ``signoff run`` on the six leaves' configurations,
signoff/sukhet_core.toml, signoff/sukhet_top.toml, signoff/sukhet.toml and
signoff/sukhet_iq.toml), took 56 min 11 s of wall time and 359.5 min of
CPU time (21267 s user, 300 s system). Its run of the pair failed: during
its first minutes our own isolation, mismatch and crossing runs shared the
machine, memory ran out, and the kernel ended six of the pair's ngspice
runs (the iq bench at four corners and two iq_mismatch samples). The pair's
configuration now runs on six cores (``signoff run -j 6``). signoff printed
these stage times:

=============== ========== ======== ============================================
Configuration   Spec (s)   Faults   Other stages (s)
                           (s)
=============== ========== ======== ============================================
each leaf       1 to 5     12       pex 1 to 2, lvs 1 to 3, drc 4 to 6
                           (tail)
sukhet_core     29         12       pex 2, lvs 2, drc 6
sukhet_top      65         none     pex 8, lvs 9, drc 34
sukhet          732        225      lock 0
sukhet_iq       1824       350      lock 0
=============== ========== ======== ============================================

The wall time was 1.25 times the CPU time divided by eight.

The whole CI again, in a fresh clone of the commit that clears ngspice's
save list around each transient, with an empty HOME and the machine
otherwise idle, took 69 min 17 s of wall time and 378.6 min of CPU time
(22504 s user, 213 s system), and exited 0. The tcltest cases gave 363
passed and 0 failed, and every configuration ended SIGNOFF PASS. signoff
printed these stage times:

=============== ========== ======== ============================================
Configuration   Spec (s)   Faults   Other stages (s)
                           (s)
=============== ========== ======== ============================================
sukhet_rfin     2          none     pex 2, lvs 2, drc 6
sukhet_load     1          none     pex 1, lvs 1, drc 3
sukhet_tail     4          12       pex 2, lvs 3, drc 6
sukhet_loin     6          none     pex 1, lvs 1, drc 5
sukhet_bias     5          none     pex 2, lvs 2, drc 7
sukhet_ifbuf    5          none     pex 1, lvs 1, drc 5
sukhet_core     27         12       pex 2, lvs 2, drc 7
sukhet_top      72         none     pex 7, lvs 8, drc 36
sukhet          677        226      lock 0
sukhet_iq       2666       339      lock 0
=============== ========== ======== ============================================

The wall time is 1.46 times the CPU time divided by eight, over the aim
of 1.3. The pair's stages cost it: they take 50 of the 69 minutes, and
run on six cores because each of their runs holds about 2.7 GB, so two
cores stand idle through them. Its faults stage reruns the divider bench
at five corners on five cores. The mixer's spec stage and the six leaves'
and the core's short stages keep the machine nearly full.

The ``make isolation``, ``make mismatch``, ``make crossings`` and ``make
p1db`` runs for this change were made beside each other and partly beside
the CI runs, and were not timed.

The CI with the core alone drawn
--------------------------------

The whole CI, ``.ci/run`` in a fresh clone of the commit that added the
widened LO drivers and their time step record, with an empty HOME (``make
sim`` on the bare clone, the tcltest cases, ``make layout`` and ``make
model``, then ``signoff run`` on signoff/sukhet_core.toml,
signoff/sukhet.toml and signoff/sukhet_iq.toml), took 27 min 13 s of wall
time and 184.1 min of CPU time (10852 s user, 196 s system), the machine
otherwise idle. Every configuration ended SIGNOFF PASS. signoff printed
these stage times:

=============== ========== ======== ============================================
Configuration   Spec (s)   Faults   Other stages (s)
                           (s)
=============== ========== ======== ============================================
sukhet_core     26         3        pex 2, lvs 2, drc 5
sukhet          280        70       lock 0
sukhet_iq       1036       194      lock 0
=============== ========== ======== ============================================

The mixer's faults stage took 348 s of a CI run of 13 min 38 s before the
codes bench gave its transients to the gatepeak bench (that run's figures
as the design review's finding RV-20 gives them), and 70 s in this one; the planted
tail_weights fault is caught by trim_step, a row of the codes bench, which
is rerun at every corner. The pair's planted fault is caught by
divider_range, a row of the divider bench. The wall time is 1.18 times the CPU time divided by
eight, and stays well inside CI's 120-minute limit. The datasheet's
generated tables and plots, made again from this run's folders, are
identical to those made from the whole runs in the working tree before it.

The CI before the pair
----------------------

The whole CI, ``.ci/run`` in a fresh clone with an empty HOME (``make sim``
on the bare clone, the tcltest cases, ``make layout`` and ``make model``,
then ``signoff run`` on signoff/sukhet_core.toml and on
signoff/sukhet.toml, the four planted faults of the mixer included), took
13 min 15 s of wall time and 59.7 min of CPU time on the last run, with a
single-thread model record sharing the machine for its first two
minutes. Its values.csv is identical to that of the whole run made in the
working tree before it. Before the quad moved into its wells it took
6 min 41 s and 36.0 min, and the difference is mostly the settled gate
bias: the longer two-tone transients of the iip3 bench, the codes bench's
settled LO transient and its two conversion transients for the wells'
cost, and the power deck's longer transient, each paid again by the
planted faults, which rerun their rows at every corner. Before the model,
logic and flow benches were added it took 4 min 7 s and 22.6 min.
