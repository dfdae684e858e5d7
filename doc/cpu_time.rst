CPU time
========

Each bench was run alone at tt with ``signoff sim signoff/sukhet.toml BENCH
--corner tt`` on this project's build machine (8 cores), one ngspice thread
for each run. The times are user plus system CPU of the whole command, which
leaves out the SKY130 library load that ``signoff run`` pays once for each
corner.

=========== ========= ===================================================
Bench       CPU (s)   Work
=========== ========= ===================================================
iip3        12.9      trim search, two-tone transient of 220 ns at 20 ps
trim        29.4      trim search, four conversion transients
noise       2.2       trim search, one .noise point
codes       2.1       test-mode .ac at eight codes, one operating point
conversion  8.1       one conversion transient, operating point
offset      14.9      30 mismatch samples of one operating point
power       7.5       one conversion transient
sweep       110.1     sixteen conversion transients (``make sweep`` only)
=========== ========= ===================================================

``signoff run signoff/sukhet.toml`` in the working tree took 41.6 s of
wall time and 291 s of CPU time, and the sweep bench is not part of it.

The whole CI, ``.ci/run`` in a fresh clone with an empty HOME (the tcltest
cases, then ``signoff run signoff/sukhet.toml``), took 41.0 s of wall time
and 279 s of CPU time.
