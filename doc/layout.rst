.. ---------------------------------------------------------------
.. layout.rst  The drawn kombuf core
.. ---------------------------------------------------------------

kombuf layout
=============

1. Floorplan
------------

The core is drawn by ``make layout`` (layout/kombuf.py), which places
the kit's PCells, made by KLayout one at a time, with gdstk and writes
each leaf and the core to build/gds/. The summing network lies at the
bottom and the detector above it, with the detector's SP and SN inputs
facing the network's SP and SN outputs across a 2.5 um gap. The output
stage and the extractor stacks lie above the detector. Ccm covers the
network and the detector as four MIM units with their Metal5 bottom
plates at VSS, so the plates shield what lies under them from CMC on
TopMetal1. The leaves use Metal1 and Metal2, but for the summing
network's lead capacitors C3 and C4, two 11.6 um MIM squares left of
the plates, whose SP and SN tracks run on Metal4. The routing between
leaves uses Metal3 and Metal4 under the plates.

The MIM array starts at core x = 8.61 um, so that the vertical gap
between its units (x = 66.35 to 68.35 um) is centred on the detector's
axis at x = 67.35 um, which is also the line midway between the
network's SP and SN outputs. Both detector chains therefore see the
same plate above them. layout/kombuf.py asserts this alignment. The
plates leave the network's left 8 um uncovered (the left dummy and the
first units of the IN and FB arms), where no CMC plate lies either. The
array ends at x = 126.09 um, so the CMC and OUT risers at x = 123 and
125.5 um run under the plates, and CMC drops from TopMetal1 to Metal3
at x = 129.09 um, clear of the bottom plates.

.. image:: layout.png
   :width: 60 %

The picture leaves out TopMetal1 and the MIM layers, which would hide
the core. It is written by ``$PYTHON_EXE doc/layout_png.py``.

The leaves are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Cell
     - Size
     - Contents
   * - kombuf_sum
     - 125.5 x 68.5 um
     - 56 rhigh units of 0.5 x 61.67 um at a 1.8 um pitch in one row,
       with a dummy at each end, and C3 above C4 left of the row
   * - kombuf_det
     - 108 x 27 um
     - first stages in common centroid, stages 2 to 4 of the two chains
       as mirror images
   * - kombuf_cmx
     - 122 x 119 um
     - four 57.74 um MIM units (5 pF each) and the NOR and AND stacks
   * - kombuf_out
     - 44 x 7.5 um
     - push-pull stacks and their dummy, each stack on shared diffusion

2. Matching
-----------

The summing network holds R3 and R4 in nine ABBA groups and R1 and R2
in five, in the row ``D 4 3 3 4 ... 2 1 1 2 ... D``. Each group of four
holds both arms of its pair about one centre, so R1 shares its centroid
exactly with R2 and R3 with R4, and a linear gradient moves a on both
sides alike. The arms were halved to 10 and 18 units of 0.2 MOhm for
this, because two equal sets of an odd count in one row differ in
centroid by one pitch. The script asserts a zero centroid residue.

The two first-stage inverters form one NMOS row and one PMOS row, each
dummy, A, B, B, A, dummy, where A is chain P and B is chain N. Each
half is two fingers with the drain between them, so every row ends on
its source rail and the dummies tie drain, gate and source to it. The
schematic carries the same halves as separate instances (w = 0.3 um,
ng = 2 for the NMOS and w = 0.6 um, ng = 2 for the PMOS), so that LVS
compares like with like and the mismatch run draws one sample for each
half. The drain joins of p1 and n1 run 8 um above the gates, where
Magic's 8 um coupling window no longer reaches the other chain's gates,
and both are 50.6 um long, so the chains see the same Miller load.

3. Shielding
------------

SP and SN run side by side on Metal2 from the network to the detector,
with VSS lines on both sides and between them over their whole length.
From the lead capacitors, whose bottom plates (Metal5) are SP and SN
and whose top plates IN and FB, each summing node reaches Metal4 and
runs right over the network's top VSS rail to its Metal2 riser, SP for
82 um from 11 um left of its drop and SN for 69 um, with a Metal4 VSS
line between the two tracks and a Metal2 VSS plate under both; the Ccm
bottom plates cover them from x = 8 um on. C4's plate reaches its track
through a Metal5 strip right of C3's, which crosses over the SP track
once, as the SN track crosses SP's riser. The kit's cap_cmim puts
55 mOhm in series with its top plate, which on a megohm node stalled
the det bench's DC sweeps, so the top plates sit on the driven side.
SP's track reaches past its drop so that SP carries more capacitance
than SN, as DN, one stage later than DPB, needs: the detector's skew
moves by about 1.5 ns a femtofarad of difference at ss (layout/sum.py).
The two capacitors are the same cell one above the other.
No full-swing net (DP, DPB, DN, DNB) crosses the network or the gap.
They leave the detector at its top edge and reach the output stage and
the extractor on Metal3 and Metal4 tracks above the detector.

The Metal5 bottom plates reach 0.6 um beyond each MIM, so over the
vertical gap they leave a slot 0.8 um wide (x = 66.95 to 67.75 um)
above the middle VSS shield between SP and SN. Under the gap lie, from
the bottom: the SN end units of R4 and R2 in the network, the SP and
SN runs with their shields, the meeting point of the two inner B halves
of the detector's first stage, the Metal3 and Metal4 tracks, and part
of the extractor stacks. A Metal5 strap 10 um high and a TopMetal1 strap
2 um high cross the gap at y = 88.61 um, over the middle of the
detector. The horizontal gap (y = 57.74 to 59.74 um) lies over the
resistor row.

4. Checks and coupling
----------------------

Every drawn cell has an analog configuration in signoff/ with DRC, LVS,
extraction and one row from its own block bench. The kit's main DRC
deck ran LU.b and the wide-line spacing rules (M1.e, M1.f, M2.e to
M5.f, TM2.bR) on the core, as its log shows, so no measurement of the
project's own stands in for them.

The table below gives the core's area and the capacitance of SP and SN
from the core's extraction, printed by ``python3 doc/coupling.py``
after ``make pex`` and ``signoff run signoff/kombuf_core.toml`` on the layout of commit
449c918. A figure of 0.000 fF is
below 1 aF.

=============  =========  =========
Quantity       SP side    SN side
=============  =========  =========
core area      17433 um2
DP to SP, SN   0.000 fF   0.000 fF
DPB to SP, SN  0.000 fF   0.000 fF
DN to SP, SN   0.000 fF   0.000 fF
DNB to SP, SN  0.000 fF   0.000 fF
p1 to SP, SN   0.463 fF   0.000 fF
n1 to SP, SN   0.015 fF   0.497 fF
CMC to SP, SN  0.008 fF   0.013 fF
VSS to SP, SN  35.245 fF  32.412 fF
VDD to SP, SN  4.217 fF   4.289 fF
CMC to p1, n1  0.004 fF   0.004 fF
SP to SN       2.237 fF
=============  =========  =========

With the gap on the axis, CMC reaches the two first-stage outputs
through the same 4 aF. On the layout of commit 3737416, whose gap lay
8.6 um left of the axis, the same command on its extraction gave 5 aF to p1 against
14 aF to n1, and 1 aF to SP against 9 aF to SN. VSS to SP and SN was
5 aF higher on each side, the other coupling rows were the same, and
the core area was 15013 um2. The core grew 4.4 um wider when the CMC
drop moved right with the array, and 17.5 um more with the lead
capacitors left of the network. On the layout of commit 89fbd9e,
before them, VSS reached SP through 15.0 fF and SN through 12.8 fF,
and SP reached SN through 0.95 fF. With the Metal4 tracks over their
VSS plate and the capacitors' plates these rose to the figures above;
which part of the layout gives the rise of SP to SN was not separated.

The full-swing nets reach SP and SN through less than 1 aF, against the
1 fF that would move SN by 8.6 mV. The largest terms are each first
stage's own gate-to-drain wiring, about 0.44 fF on each side, which
the first stage's gain multiplies onto SP and SN. SP carries 2.8 fF
more to VSS than SN, against 204 fF of C3 and about 370 fF of the
node's own load.

The extraction holds 58 nodes that reach no device terminal, and
signoff ties each to ground through 1e15 Ohm (its Rfloat lines). They
are not metal. Magic extracts the body of every rhigh unit (the 56 arm
units and the two dummies) as a node of its own, of type xres, which
carries the body's capacitance to the substrate and to its neighbours
(about 6.7 fF and 0.56 fF a unit). The kit's rhigh model already
splits the body's capacitance to the substrate between the unit's two
ends, so only the bodies' coupling to their neighbours and to the
wires above them is left out of the simulation. A body can't be tied
in the layout without shorting its unit.
