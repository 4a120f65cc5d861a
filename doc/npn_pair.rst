.. ============================================================================
.. npn_pair.rst : datasheet of the matched npn13G2 pair
.. ============================================================================

=========
npn pair
=========

``npn_pair`` is a matched pair of npn13G2 HBTs for the input stages of the
next release's charge-sensitive amplifier and discriminator. Each device is
one instance of the kit's SG13_dev PCell ``npn13G2`` with ``Nx`` emitters of
0.07 um x 0.9 um. Device B is the mirror image of device A about the vertical
axis between them, so the two devices, their collector and base straps and
the emitter join are the same shapes reflected. One p+ substrate ring on
``VSS`` closes the pair, and the emitters of both devices are joined on
Metal2 across the axis.

Three cells are built, ``npn_pair_1``, ``npn_pair_2`` and ``npn_pair_4``,
named after the emitter count of each device. The kit's PCell takes 1 to 10
emitters, and the generator refuses any other count.


1 Ports
=======

The ports are labelled on metal in the top cell, inside the ring, as listed in
the table below. The level above reaches the Metal2 ports through Via2 from
Metal3, which crosses the ring freely.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 58

   * - Port
     - Direction
     - Layer
     - Description
   * - ``CA``, ``CB``
     - inout
     - Metal2
     - collectors of devices A and B, strapped over the PCell's collector strip
   * - ``BA``, ``BB``
     - input
     - Metal2
     - bases of devices A and B, strapped over the PCell's base strip
   * - ``E``
     - inout
     - Metal2
     - emitters of both devices, joined across the axis
   * - ``VSS``
     - supply
     - Metal1
     - substrate ring, and the substrate terminal of both devices


2 Device and layout
===================

2.1 Device
----------

The PCell draws its emitters in one row at a step of 1.85 um, with the
collector contact above them, the base contact below them and the emitter
plate on Metal2 over all of them. It also draws its own p+ wall without
contacts, so its outline is 6.70 um + 1.85 um for each further emitter by
7.11 um, of which the wall and its spacing take 4.85 um of the width and most
of the height.

The schematics (``xschem/npn_pair_*.sch``, written by ``xschem/npn_pairs.py``)
hold one kit symbol ``npn13G2.sym`` for each device, with its substrate pin on
``VSS``. The symbol passes ``Nx`` to the kit's model subcircuit as its own
parameter (``XQA CA BA E VSS npn13G2 Nx=4``), which scales the transistor's
currents and capacitances. Magic reads the PCell's emitters as one device
with its emitter length and width exchanged, which signoff mends, so LVS
matches two devices and six ports in every cell.

2.2 Placement
-------------

The two devices are placed side by side with their outlines abutting on the
axis. A 2x2 common-centroid array was not chosen for three reasons. A device
of one emitter cannot be split. A split device costs a second PCell outline,
so for ``Nx`` = 4 the core grows from 24.50 um x 7.11 um (174 um2) to
17.10 um x 14.22 um (243 um2). Two devices of two emitters are also not the
model of one device of four, because the model scales its junction
capacitances with powers of ``Nx`` other than one. Side by side, a gradient
across the pair in y acts on both devices alike, and a gradient in x acts on
centroids one outline apart (6.70 um for ``Nx`` = 1, 12.25 um for ``Nx`` = 4).
The wiring is mirrored exactly, which is what the collector capacitance row
depends on.

2.3 Wiring and ring
-------------------

A Metal2 strap lies over the whole length of each collector and base strip of
the PCell, joined to it by a row of Via1 at the kit's via pitch, and is
labelled at its end next to the axis. The emitter plates of both devices are
joined by Metal2 across the axis, where ``E`` is labelled. The p+ ring keeps
0.31 um from the PCells' outlines, which are their own p+ walls, so that the
two implants keep their spacing after the ring's clear box is grown to whole
contact pitches. The ring's promise is written beside the layout for the ring
check.

The area check sets a hand estimate beside signoff's area and fails a cell
more than 10 % away from it. The estimate takes two PCell outlines side by
side (6.70 um by 7.11 um at Nx = 1 and 1.85 um for each further emitter) and
adds 0.31 um of clearance and the ring width of 0.36 um on every side. The
table below gives the size of each cell, the estimate and the ratio from
run areaest-20261223 (``signoff run signoff/primitives.toml``, then
``python -m jiatap.checks.area`` on its report).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
     - Estimate (um2)
     - Ratio
   * - npn_pair_1
     - 14.98
     - 8.52
     - 127.6
     - 124.6
     - 1.025
   * - npn_pair_2
     - 18.72
     - 8.52
     - 159.5
     - 155.8
     - 1.024
   * - npn_pair_4
     - 25.86
     - 8.52
     - 220.3
     - 218.3
     - 1.009

The drawn cells exceed the estimate only by the ring's growth to whole contact
pitches. The test of the estimate works ``npn_pair_4`` by hand.

All three cells are clean in DRC, LVS and extraction (run npn-20261223). They
are extracted with capacitance only, because Magic's resistance extraction
writes no resistor for them (signoff: "the resistance extraction of
npn_pair_1 failed ... Magic wrote no resistor") and signoff gives npn13G2
wiring no resistance in any case. The extracted wiring is 3.52 fF, 5.80 fF
and 10.70 fF in all for the three cells.


3 Collector-emitter limit
=========================

The SG13G2 Process Specification (Rev. 1.2), section 3.1 "npn13g2", gives the
breakdown voltages in the table below for an emitter of 0.07 um x 0.9 um.
BVCEO is extrapolated from the part of the V_CE(I_C) characteristic at
J_C = 0.3 to 0.75 mA/um2 (same document, section 4, condition A.p).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Parameter
     - Name
     - Minimum (V)
     - Target (V)
   * - Collector-emitter breakdown
     - NPN13G2_BVCEO
     - 1.4
     - 1.6
   * - Collector-base breakdown
     - NPN13G2_BVCBO
     - 3.8
     - 4.8
   * - Emitter-base breakdown
     - NPN13G2_BVEBO
     - 1.0
     - 1.6

Every use of the pair must keep V_CE under the minimum of 1.4 V. A collector
at ``VDD`` (1.2 V) with its emitter on ``VSS`` stays 0.2 V under it. Note that
the kit's model card carries ``vce_max = 1.6``, the target value, so ngspice
warns only above 1.6 V and a bias between 1.4 and 1.6 V passes unnoticed in
simulation.

The bench holds V_CE at 0.9 V, which is 0.5 V (36 %) under the minimum, with
V_CB at 0.19 V. It prints the largest V_CE of its devices, and if any of them
reaches 1.4 V it prints the imbalance as 100 %, so a bench changed past the
limit fails its row.


4 Figures
=========

The npn bench drives the extracted ``npn_pair_4`` with the emitters and
``VSS`` at 0 V, both bases at 0.71 V and both collectors at 0.9 V, from ideal
sources. Each collector's capacitance is the imaginary part of its source
current at 100 MHz, with a 1 V AC signal on that collector alone, divided by
the angular frequency. Every other terminal is held by its DC source. It
includes the device's own junction and diffusion capacitance and the extracted
wiring. The frequency is set by the model's self-heating network, whose pole
lies near 30 MHz at four emitters. A frequency sweep of one device at the
bench's bias (tt, 27 C, run npn-device-20261223) read 11.25 fF below 1 MHz,
10.91 fF at 100 MHz and 10.88 fF up to 100 MHz with self-heating turned off,
so the thermal share at 100 MHz is 0.03 fF and the same on both collectors. A
lone npn13G2 of four emitters at the same bias gives the device's own share.
The figure is the magnitude of C_A - C_B over the mean of the two, in percent.

The table below gives the figures at tt, 27 C (run npn-20261223). The locked
row is judged at tt, 27 C only, because the capacitor corners scale both
collectors alike.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - A
     - B
     - Limit
   * - Collector capacitance (fF)
     - 13.149
     - 13.149
     -
   * - Device share, lone npn13G2 (fF)
     - 10.910
     - 10.910
     -
   * - Wiring share (fF)
     - 2.239
     - 2.239
     -
   * - Collector current (uA)
     - 21.52
     - 21.52
     -
   * - V_CE (V)
     - 0.9
     - 0.9
     - under 1.4
   * - Imbalance (%)
     - 0
     -
     - at most 2

Each collector's wiring share is also summed from the capacitors of the
extracted netlist by ``benches/npn_caps.py``, which counts every capacitor
with one end on the collector net or its pieces and leaves out the devices.
On the netlist that ``signoff run`` extracts and the bench simulates
(``build/signoff/primitives/netlists/npn_pair_4.spice``) it gives 2.2390 fF
for each collector (1.411 fF to ``E``, 0.757 fF to ``VSS``, 0.067 fF to its
base and 0.004 fF to the other collector), which agrees with the bench to the
four digits that the bench prints (run npn-20261223, repeated in run
rowdocs-20261223). The build does not make ``build/extracted/npn_pair_4.spice``.
``signoff extract signoff/primitives.toml npn_pair_4`` writes it on request,
and in run rowdocs-20261223 it was the same netlist. The script's window is
2 % of the summed value, so a factor of two leaves it, and so do swapped
collectors whenever they differ by more than 2 %.
