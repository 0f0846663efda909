.. ---------------------------------------------------------------------------
.. design_review.rst  review findings of the plan and how each is covered
.. ---------------------------------------------------------------------------

=========================
moorgainstage design review
=========================

1 Scope
=======

The plan of the macro was read against its requirements before any circuit
was drawn, and each finding was worked through as a concrete case at the
corner where it fails. A second reading of the plan added three cases on the
trim reference, the switching order of the top-plate switch and the output
timing. Each finding is kept below with its failing case, its severity, the fix
that was adopted or the reason for none, and the test or run that covers it.
Figures name the run that produced them. A run named ``sim BENCH CORNER`` is
``signoff sim signoff/moorgainstage.toml BENCH --corner CORNER`` on the
schematic netlist.

2 Findings of the first review
==============================

The findings of the first review are listed in the following table.

DR_TABLE

3 Findings of the second review
===============================

The cases of the second review are listed in the following table.

R2_TABLE

4 Minor findings
================

MINOR
