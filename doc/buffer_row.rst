.. ============================================================================
.. buffer_row.rst : datasheet of the shared-diffusion buffer row
.. ============================================================================

==========
Buffer row
==========

``buffer_row`` is a row of N current-starved delay stages for the delay line of the
fine-stage TDC. Every stage is a current-starved inverter (pmos, switch nfet at the
output, starving nfet at the rail with gate ``VBN``), a restoring inverter and a small
tap inverter that drives the tap strap. An input replica stage and an end load stage
give every tap the same neighbours. The row is drawn on three shared-diffusion strips,
each one multi-finger SG13_dev PCell: the pmos strip, the 0.13 um nfet strip and the
starving nfets on a strip of their own. It is built at 4, 16 and 32 stages.


1 Ports
=======

The ports are labelled on metal in the top cell, as listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - Port
     - Direction
     - Layer
     - Description
   * - ``IN``
     - input
     - Metal1
     - input of the replica stage, rising edge starved
   * - ``TAP1`` .. ``TAPN``
     - output
     - Metal2
     - complement of stage k's output, one identical strap per stage
   * - ``VBN``
     - input
     - Metal1
     - gate of every starving nfet
   * - ``VDD``, ``VSS``
     - supply
     - Metal1
     - 1.2 V rail with the n-well tie, ground rail with the substrate tie

A rising edge at ``IN`` is delayed by the starved pull-down of every stage, so every
tap falls one stage delay after the previous one. The falling edge at ``IN`` is not
starved.


2 Devices
=========

Each strip holds one finger width and one gate length, so the devices of one stage
differ only in their finger counts. The table below gives the default sizes
(``BufferRowParams``).

.. list-table::
   :header-rows: 1
   :widths: 18 16 14 14 38

   * - Device
     - Strip
     - Finger (um)
     - Fingers
     - Role
   * - MP1, MNS
     - pmos, nfet
     - 0.6, 0.6
     - 1, 1
     - starved inverter (MNS is the switch at the output)
   * - MNB
     - starving
     - 2.0 (L 0.895)
     - 2
     - starving nfet at the rail, gate ``VBN``
   * - MP2, MN2
     - pmos, nfet
     - 0.6, 0.6
     - 2, 1
     - restoring inverter
   * - MP3, MN3
     - pmos, nfet
     - 0.6, 0.6
     - 1, 1
     - tap inverter
   * - MPL, MNL, MNI
     - pmos, nfet
     - 0.6, 0.6
     - 1 each
     - isolation fingers with their gates on the rails

A stage takes five gate pitches (2.55 um) on the 0.13 um strips. The starving pair
fills the same pitch, so its gate length follows from the row's (0.895 um at
L = 0.13 um) and every stage of every strip lines up. An isolation finger is placed
where two private nets meet, and it is drawn in the schematic as well, so LVS matches
device for device. Each strip ends in one dummy finger tied to its rail.


3 Layout
========

The pmos and nfet gates that share a net are joined by poly between the strips, and
two Metal1 bands there carry the inverted node and the stage output to the gates.
Metal2 joins the pmos and nfet drains and the starved node to the starving pair. The
tap strap is one Metal2 shape placed N + 2 times at the stage pitch. The bias line runs
under the starving strip with a contact on every starving gate. The ground rail lies
between the nfet strip and the starving strip over a substrate tie that runs the whole
row, and the supply rail lies above the pmos strip over an n-well tie.

The table below gives the size of each cell and the shared-diffusion estimate that
``make test`` prints beside signoff's area (run primitives-20261222).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
     - Estimate (um2)
   * - buffer_row_4
     - 18.85
     - 6.95
     - 131.0
     - 131.6
   * - buffer_row_16
     - 49.45
     - 6.95
     - 343.7
     - 346.1
   * - buffer_row_32
     - 90.25
     - 6.95
     - 627.2
     - 632.1


4 Figures
=========

The row bench drives the extracted 32-stage row (RC extraction) with ``VBN`` at 0.9 V
and 2 fF on every tap. The table below gives its figures (run primitives-20261222).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Stage delay (ps)
     - Tap spread (%)
     - Limit (%)
   * - tt, 27 C
     - 73.5
     - 0.056
     - 2
   * - ss, -40 C
     - 87.3
     - 0.049
     - 2
   * - ff, 125 C
     - 61.3
     - 0.062
     - 2

The row bench times the starved edge from tap 1 to tap 32, so 31 stage delays enter
the spread. Tap 0 of the replica stage carries no sampler load in the bench and is
not used.


5 Floor of the stage
====================

The stage study (run stage-study-20261222) simulated the schematic stage at all nine
corners. With the starving nfet fully on (``VBN`` at 1.2 V) the stage still takes
55.9 ps at ff, -40 C, 71.6 ps at tt, 27 C and 92.8 ps at ss, 125 C, and at the row
bench's bias only 3 to 5 % of the delay is set by the starving current. The row
therefore delays well and evenly, but its delay can be trimmed over a few percent
only. The consequence for the TDC's LSB row is recorded in the design review,
section 3.
