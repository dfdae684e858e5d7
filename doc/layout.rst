Layout
======

Every leaf of the mixer is drawn by a short Magic script in layout/, from
the kit's device generators, and layout/sukhet.tcl places the drawn leaves
and joins them with straight wires. ``make layout`` builds all of them into
build/layout, the leaves first, and nothing of it is committed.

.. image:: layout_mixer.png

The whole mixer (``make layout-png``). From the bottom: sukhet_rfin with
the RF pins at its lower corners, the tail, the core, the load, the IF
followers, sukhet_loin with the LO pins at its upper edge, and sukhet_bias
turned upside down so that its pins face the stack.

Floor plan
----------

The leaves stand in one column on the P/N axis, so every leaf with P and N
halves is centred on it and its P and N routes are mirror images: RF at the
bottom, LO and bias at the top, IF between them. The tail is the exception.
It has no P and N halves, and it sits off the axis so that its TAIL pin lies
straight under the core's TAIL track. The bias sits above the LO input,
turned over, so that VCMLO and VHOLD reach the LO input and the control
lines reach the bias without crossing a leaf.

Wires run vertically on metal 4 and horizontally on metal 5, in bands
between the leaves. No leaf uses metal 4 or 5 except for its MIM
capacitors, and no wire of the top level crosses a capacitor. The core
labels its ports on metal 2 at the left end of each net's track. A port
that shares its track with no other net is carried left on metal 2 to a
column of via stacks outside the core. TAIL, OUTP, OUTN and the four load
nets are taken up to metal 4 by a via on the metal 3 drop that lands at the
left end of their tracks. VDD and VSS run on metal 4 spines on both sides,
joined below and above the stack by metal 5 straps, and each leaf's supply
pins reach the nearest spine.

The core takes every gate port on its left side, so the N routes are not
mirror images of the P routes. LOGN's metal 5 wire is about 60 um longer
than LOGP's, and each of G1N, G2N and G3N crosses the whole RF input on
metal 5 from its right-hand pin. The extraction of the whole mixer (``signoff
extract signoff/sukhet_top.toml sukhet``, the sum of the capacitors on each
net) gives:

=========== ============ ============
Nets        P side (fF)  N side (fF)
=========== ============ ============
LOGP, LOGN  99.7         101.1
G1P, G1N    124.0        141.1
G2P, G2N    185.9        199.5
G3P, G3N    180.9        188.7
OUTP, OUTN  106.0        104.3
V1P, V1N    155.6        155.1
=========== ============ ============

With pair 1's 1 pF coupling capacitor, G1N's extra 17 fF gives its gate
about 1.5 % less RF than G1P's. Pairs 2 and 3, on 2 pF, differ by 0.7 % and
0.4 %. Taking
the core's N gate ports out on its right side would make the routes
mirror images. The isolation figures in the datasheet include this
asymmetry.

Leaves
------

================= ===========================================================
Leaf              Drawing and matching
================= ===========================================================
sukhet_rfin       switches, capacitors and 2 MOhm gate resistors in rows
                  mirrored about the P/N axis, pair 1 next to the axis and
                  pairs 2 and 3 outside it; each 2 MOhm resistor is 41
                  segments of 50 um, each 2 pF capacitor two halves
sukhet_core       as before (design notes, "Drawing the core")
sukhet_load       D, RGP, RLP, RLN, RGN, D in one orientation, 5.73 um wide,
                  mirrored about the axis, dummies at VSS
sukhet_tail       base, legs and the reference diode as 79 single-finger units
                  of 16/0.5 in one point-symmetric common-centroid array of four
                  rows, with a dummy at each row end and one spare, and the
                  drain switches in 10 um fingers in a row beside the array
sukhet_loin       coupling capacitors and 1 MOhm resistors (32 segments each)
                  mirrored about the axis, each hold and lift switch under its
                  own resistor, the TEST and POL logic on the axis between them
sukhet_bias       replica stack beside its mirror, mirror input and output,
                  XHREFP and XHSRC, XHREF and XHSINK side by side, four 1.8 pF
                  capacitors in one row; the quad replica in its own isolated
                  p-well, 3.4 um from the nearest outside diffusion
sukhet_ifbuf      followers and sinks each as two halves in P N N P rows with
                  dummies at the ends
================= ===========================================================

Each leaf has a configuration of its own, signoff/LEAF.toml (kind analog),
which holds that leaf alone to DRC, LVS and a row of the project's own at
the five corners, and the drawn top has signoff/sukhet_top.toml, which
holds the whole mixer to DRC, LVS and the conversion row at every corner.

.. generated areas begin

============ ==================================================== ==========
Cell         Contents                                             Area (um2)
============ ==================================================== ==========
sukhet_rfin  RF input switches, coupling capacitors and gate bias 36274
sukhet_core  transconductor, switching quad and load switches     4686
sukhet_load  gain and linearity load resistors                    928
sukhet_tail  tail DAC and reference diode                         8601
sukhet_loin  LO coupling, gate bias and test-mode hold            5977
sukhet_bias  replica bias, VCMLO and hold level                   27508
sukhet_ifbuf IF source followers                                  1069
sukhet       the whole mixer, leaves and routes                   234592
============ ==================================================== ==========

Generated by scripts/layout_page.tcl from the lvs figures of `signoff
run signoff/sukhet_top.toml`. The leaves fill 36 % of the whole mixer's
bounding box.

.. generated areas end

Ports
-----

.. generated pins begin

======= ====== ======= ======
Port    Layer  x (um)  y (um)
======= ====== ======= ======
RFP     metal4 -137.10 0.50
RFN     metal4 137.10  0.50
LOP     metal5 -161.20 540.04
LON     metal5 161.20  540.04
IFP     metal5 -161.20 433.98
IFN     metal5 161.20  433.98
IREF    metal5 115.00  543.44
EN0     metal5 -67.60  546.64
EN1     metal5 -69.20  549.84
EN2     metal5 -70.80  553.04
SEL_LIN metal5 -72.40  565.84
CODE0   metal5 -42.76  556.24
CODE1   metal5 -40.76  559.44
CODE2   metal5 -38.76  562.64
TEST    metal5 -161.20 437.58
POL     metal5 -161.20 440.78
VDD     metal4 -156.00 -2.50
VSS     metal4 -150.00 -2.50
======= ====== ======= ======

Generated by scripts/layout_page.tcl from the port labels of
build/layout/sukhet.mag, which layout/sukhet.tcl builds. The origin is
on the P/N axis, at the lower edge of sukhet_rfin, whose RF pins are the
bottom ones.

.. generated pins end

Simulating the drawn mixer
--------------------------

signoff/sukhet.toml and signoff/sukhet_iq.toml list the top level sukhet
with its layout, and the seven leaves with theirs. We read the netlist of
the power bench's run at tt in the CI run of ``signoff run
signoff/sukhet.toml`` (``build/signoff/sukhet/spec/power/tt/cells.spice``):
it holds one subcircuit, sukhet, extracted flat from the top level with
every leaf, 970 devices (626 of them MOS fingers) and 2033 capacitors, and
no subcircuit of a leaf. So this form simulates the whole mixer extracted,
capacitance only, and signoff notes no leaf as simulated from its
schematic. A leaf's inner net is named INSTANCE_NET there (xcore_v1p), and
the benches find it, and every device that they read or alter, by its
connections (``sukhet::netlist``).

The model bench's block runs take each leaf alone. Its configuration lists
the leaves beside the top level, so the run's netlist holds each leaf
extracted from its own layout as well.
