.. ============================================================================
.. rings.rst : datasheet of the substrate and n-well rings
.. ============================================================================

=====
Rings
=====

``ring_psub`` is a closed p+ substrate ring and ``ring_nwell`` a closed n+
ring inside an n-well ring. Each is drawn as one annulus per layer around a
clear box, with a single row of contacts on the centre line of the diffusion.
The p+ ring is the usual tie of an nfet group to ``VSS``, and the n-well ring
ties a well to ``VDD``. Every side is filled with contacts at the kit's contact
pitch, so no two neighbouring contacts are further apart than 0.34 um and the
ring has no spot far from a contact. The generator places the ring around any
clear box that a caller gives, and the cells ``ring_psub_N`` and
``ring_nwell_N`` draw it around a square of N um.

A ring cell also holds the device whose body it ties, so that LVS can judge
the tie. ``ring_psub_N`` holds an nmos strip and ``ring_nwell_N`` a pmos strip
in an n-well that fills the clear box. Each strip is drawn by the row
primitive with one device of two fingers (1.0 um by 0.13 um) and a dummy
finger at each end, centred in the clear box. Its source, dummies and dummy
gates are wired to the ring's Metal1, and it has no tie of its own, so its body
reaches the ring net only through the substrate or the well and the ring's
contacts. The device lies wholly inside the clear box, and the ring's outer
edge is still the cell's outline. The strip's Activ and its gate and rail
lines keep 0.31 um to the clear box (the pSD spacing of the p+ ring, and the
NWell enclosure of a pmos in the n-well ring), which takes a clear box of at
least 2.96 um. A smaller ring cell is refused. At 3 um both kinds were clean in
DRC and LVS in run ring-least-20261223 (``signoff run --only drc,lvs`` on a
scratch configuration of ``ring_psub_3`` and ``ring_nwell_3``).

Each ring is returned with a promise, which records the annulus of every layer
and the band of contacts of every side. The build writes the promises of a cell
beside its layout, and the ring check compares every ring of every built cell
with its own promise, because extraction cannot see whether a ring is closed.


1 Ports
=======

A ring cell has the ports given in the table below. The ring net is labelled
on the ring's Metal1 at the lower left of the bottom side, the gate on the left
end of the gate line above the strip and the drain on its own diffusion strip.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 52

   * - Port
     - Direction
     - Layer
     - Description
   * - ``VSS``
     - supply
     - Metal1
     - ``ring_psub_N``, the p+ tie of the substrate and the nmos source
   * - ``VDD``
     - supply
     - Metal1
     - ``ring_nwell_N``, the n+ tie of the n-well and the pmos source
   * - ``G``
     - input
     - Metal1
     - gate of the enclosed device
   * - ``D``
     - inout
     - Metal1
     - drain of the enclosed device

A ring drawn inside another primitive is not labelled by the generator. The
primitive joins it to its own rail and labels the net.


2 Layers and rules
==================

The widths are taken from the kit's rule values and are given in the table
below. The diffusion holds one contact with the contact enclosure on both
sides, and Metal1 lies exactly over the diffusion.

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 40

   * - Layer
     - Ring
     - Width (um)
     - Rule
   * - Activ
     - both
     - 0.30
     - contact 0.16 (Cnt.a) with 0.07 of Activ around it (Cnt.c)
   * - Cont
     - both
     - 0.16 square
     - one row at a pitch of 0.34 (Cnt.a plus the 0.18 spacing of Cnt.b)
   * - Metal1
     - both
     - 0.30
     - over the Activ ring, which covers the contact enclosure of M1.c and M1.c1
   * - pSD
     - ``psub``
     - 0.36
     - 0.03 around the p+ tie (pSD.c1)
   * - NWell
     - ``nwell``
     - 0.78
     - 0.24 around the n+ tie (NW.e)

The ring is 0.36 um wide for ``psub`` and 0.78 um wide for ``nwell``, measured
from the clear box to the outer edge of pSD or NWell. The contacts sit on a
track along the middle of the diffusion. Each corner holds one contact, which
counts to the bottom or the top side, and every side runs a whole number of
pitches from corner to corner. The contact pitch is exactly the least that
Cnt.b allows, so a side whose length is not a multiple of 0.34 um cannot be
filled. The generator therefore grows the clear box in each direction to the
next whole number of pitches, by less than 0.34 um, and splits the growth
between the two sides on the 5 nm grid. The clear box must be at least as wide
as the spacing rule of the outer layer (0.31 um for pSD and 0.62 um for NWell).


3 Sizes
=======

The ring cells are built at clear sizes of 4, 8 and 16 um. The area check
sets a hand estimate beside the area that signoff reports, and fails a cell
whose area is more than 10 % away from it, unless the cell stands in the
pending list at its ratio. The estimate is the clear size plus
the ring width on each side, so ``ring_psub_4`` is estimated at
4 + 2 x 0.36 = 4.72 um a side. It leaves out the growth to whole pitches, which
the drawn cells show as their whole excess over the estimate. The table below
gives the clear box after growth, the outer size, signoff's area and the
estimate from run areaest-20261223 (``signoff run signoff/primitives.toml``,
then ``python -m jiatap.checks.area`` on its report).

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 16 14 12 12

   * - Cell
     - Clear box (um)
     - Outer size (um)
     - Area, signoff (um2)
     - Estimate (um2)
     - Ratio
     - Contacts
   * - ring_psub_4
     - 4.06
     - 4.78
     - 22.848
     - 22.28
     - 1.026
     - 52
   * - ring_psub_8
     - 8.14
     - 8.86
     - 78.5
     - 76.04
     - 1.032
     - 100
   * - ring_psub_16
     - 16.30
     - 17.02
     - 289.68
     - 279.56
     - 1.036
     - 196
   * - ring_nwell_4
     - 4.32
     - 5.88
     - 34.574
     - 30.91
     - 1.118
     - 60
   * - ring_nwell_8
     - 8.06
     - 9.62
     - 92.544
     - 91.39
     - 1.013
     - 104
   * - ring_nwell_16
     - 16.22
     - 17.78
     - 316.13
     - 308.35
     - 1.025
     - 200

``ring_nwell_4`` misses its estimate. Its 4 um clear box grows by 0.32 um to
whole pitches in both directions, which takes the cell 11.8 % over. The miss
stands in the pending list at a ratio of 1.118 and in the tests as a listed
miss. The area check fails if the cell's ratio moves by more than 1 % from the
listed one, or if the cell no longer misses.

Every ring cell is clean on the kit's DRC deck and gives an extracted netlist
in the same run.


4 Use in other primitives
=========================

A primitive draws a ring with ``ring(route, tech, kind, inner, net, name)``,
where ``inner`` is the clear box that its devices need. The functions of the
generator are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Function
     - Result
   * - ``ring(route, tech, kind, inner, net, name)``
     - draws the ring of kind ``psub`` or ``nwell`` into ``route.cell`` and
       returns its promise (``name``, ``kind``, ``net``, ``inner``,
       ``outer`` and ``as_dict()``)
   * - ``outer(tech, kind, inner)``
     - the outer box that ``ring`` will draw, for placement before drawing
   * - ``fit(tech, kind, inner)``
     - the clear box after growth to whole pitches
   * - ``width(tech, kind)``
     - the ring's width, or the wider of the two kinds when no kind is given

The primitive returns the promise in its details (``{"rings": [promise]}``),
so the build writes it for the ring check. Two rings may share a wall, in
which case each promise holds the shared wall and the contacts on it.


5 Ring check
============

The ring check (``python -m jiatap.checks.ringcheck build/gds CELL ...``, run
by ``make test`` as ``make ringcheck``) reads every cell's layout and
promises. It proves for every promised ring that:

* every promised layer covers its annulus, with nothing missing
* the layer within the annulus is one closed loop with exactly one hole
* nothing else of the layer lies within the layer's spacing rule of the
  annulus, except a wire that joins the ring and leaves that margin (a strap
  to a device, or a well drawn over the clear box)
* every contact on the track is a 0.16 um square on the centre line
* neighbouring contacts along the track, corners included, are at most one
  pitch apart.

Each ring is compared with its own annulus, so a wall shared by two abutted
rings cannot go missing unseen, although the two rings without it still form
one closed loop (Design review, section 1, finding 13). A cell named as a ring
cell that promises no ring fails, and so does a missing or unreadable layout
or promise. Every fault is printed on a line of its own, and the last line
says ``ring check passed for N rings in M cells`` or names the cells that
failed.

The tests draw rings apart from the generator. A contact gap of 0.345 um on a
side or around a corner fails and a gap of exactly the pitch passes. A missing
side, a missing corner contact, two abutted rings without their shared wall, a
stray shape beside the ring, a missing or garbled layout and a garbled or
incomplete promise all fail. Every ring cell, and a ring around an uneven
clear box, passes.

The planted fault ``ring_segment`` leaves the left side of ``ring_psub_8``
out of the drawing and keeps its promise whole. Signoff applies it to a copy
of the project, rebuilds the layouts and runs ``make ringcheck``, which must
fail with ``ring_psub_8: Metal1 of ring ring_psub_8 is not one closed loop``.
It did in run rings-20261223.


6 LVS
=====

The kit's LVS treats a ring's tie as a wire, so a ring can only be judged
through the body of a device that it encloses. The schematic of a ring cell
(written by ``xschem/rings.py``) holds the enclosed device with its body on the
ring net, and the two end dummies with every terminal on the ring net. The
extracted body then matches only if the ring's contacts join the substrate or
the well to the ring's Metal1.

All six ring cells passed DRC and LVS in run ring-cells-20261223
(``signoff run signoff/primitives.toml`` on the tree of commit c0ae2c1,
SIGNOFF PASS with 18 of 18 LVS items and both planted faults caught). In run ring-tie-probe-20261223 the same build was repeated in a
scratch copy with every contact of the six ring cells left out, and LVS
failed for each of them. The p+ rings gave "port VSS lacks 1 sg13_lv_nmos
body" with the nmos body on a net named ``untied_substrate``, and the n-well
rings gave "port VDD lacks 1 sg13_lv_pmos body" with the body on the well
alone.

The planted fault ``ring_untied`` keeps that case in the sign-off. It leaves
out every contact of the ring of ``ring_psub_4`` and must fail the LVS item of
that cell. The tests check that each ring cell's gate and drain are labelled
on Metal1 apart from the ring net, that the strip lies inside the clear box,
that no Activ inside the clear box is a tie of the ring's own type, and that
the schematic puts the body on the ring net.
