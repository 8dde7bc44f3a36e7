.. ----------------------------------------------------------------------------
.. template.rst   row of sg13g2_stdcell in numbers
.. ----------------------------------------------------------------------------

=========================
Row template in numbers
=========================

1. Scope
========

arithcells cells sit in the rows of the IHP SG13G2 standard cell library,
sg13g2_stdcell. This note gives the row of that library in numbers: the
height, the site, the supply rails, the ties, the n-well and the pSD
implant, all in um.

2. Source of the numbers
========================

The numbers were made by ``$PYTHON_EXE scripts/rowfacts.py`` on 2026-12-22
against the kit in ``$PDK_ROOT/ihp-sg13g2``, with the default inputs:

- GDS: ``libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds``
- LEF: ``libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef``

The script measures the cells sg13g2_inv_1, sg13g2_xor2_1, sg13g2_mux2_1
and sg13g2_fill_1. It takes the site from the LEF SITE CoreSite and the
cell sizes from the LEF SIZE lines. It stops with a one-line error, and a
non-zero exit, if an input is missing or unreadable, if a cell or layer is
missing, or if the four cells disagree on any number. On this run the four
cells agreed and their widths were whole numbers of sites matching the LEF.

3. Layers
=========

The script reads the following GDS layers.

========== ============ ===========================================
Layer      GDS number   Used for
========== ============ ===========================================
prBoundary 189/4        cell height and width
Metal1     8/0          VSS and VDD rails
Activ      1/0          substrate and well ties
pSD        14/0         implant over the substrate tie and pMOS
Cont       6/0          tie contacts
NWell      31/0         n-well
========== ============ ===========================================

4. Row facts
============

The table below lists each fact under its name in ``magic/template.tcl``.
A band is the range in y over which the layer covers the full cell width.
Heights are measured from the bottom of the cell boundary.

============== ========== ========= ==================================================
Name           Layer      Value/um  Meaning
============== ========== ========= ==================================================
height         prBoundary 3.780     cell height
site           LEF        0.480     CoreSite width
rail_vss_lo    Metal1     -0.220    VSS rail, bottom
rail_vss_hi    Metal1     0.220     VSS rail, top
rail_vdd_lo    Metal1     3.560     VDD rail, bottom
rail_vdd_hi    Metal1     4.000     VDD rail, top
subtie_lo      Activ      -0.150    substrate tie, bottom
subtie_hi      Activ      0.150     substrate tie, top
subtie_psd_lo  pSD        -0.180    pSD over the substrate tie, bottom
subtie_psd_hi  pSD        0.180     pSD over the substrate tie, top
psd_side       pSD        0.070     pSD past each cell edge in x
welltie_lo     Activ      3.630     well tie, bottom
welltie_hi     Activ      3.930     well tie, top
cont_size      Cont       0.160     tie contact, square side
cont_first     Cont       0.160     left edge of the first tie contact
cont_pitch     Cont       0.480     tie contact pitch, one per site
nwell_side     NWell      0.240     n-well past each cell edge in x
nwell_lo       NWell      1.750     n-well, bottom
nwell_hi       NWell      4.170     n-well, top
psd_lo         pSD        1.760     pSD over the pMOS, bottom
psd_hi         pSD        3.600     pSD over the pMOS, top
============== ========== ========= ==================================================

The rails and the ties are centred on the cell edges at y = 0 and
y = height, so each is shared with the abutting row. Both ties carry their
contacts at the same x positions, centred in the tie.

5. Use in the layouts
=====================

``magic/template.tcl`` holds the same numbers in its ``row`` array. Its
``draw_row`` procedure draws the rails, the ties with their contacts, the
n-well and the boundary for a cell of N sites from them. The pSD band over
the pMOS row is written into the saved layout by ``end_cell`` in
``magic/draw.tcl``, as ``doc/layout.rst`` explains.
``tests/test_template.py`` holds the two sets equal: it runs
``scripts/rowfacts.py`` and compares every value with the ``row`` array to
0.001 um, and fails on a name missing from either side.

6. Tests
========

``$PYTHON_EXE tests/test_template.py``, run from the repository root on
2026-12-22, passed all five cases:

- the measured values equal the ``row`` array, 21 of 21;
- a missing GDS path makes the script fail;
- the garbled file ``tests/cases/template/garbled.gds`` makes the script fail;
- a copy of the four kit cells, written by the test, passes;
- the same copy with the sg13g2_fill_1 VSS rail moved up by 0.005 um makes
  the script fail on disagreement.
