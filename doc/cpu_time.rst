CPU time
========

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
codes       103.7     test-mode .ac at eight codes, operating points, an
                      84.7 ns LO transient with the gate bias settled,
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
