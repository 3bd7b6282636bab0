Design notes
============

Each block keeps its notes in its own folder under ``blocks/``, beside its schematic, floorplan,
benches and tests. The notes here cover the whole project.

======================================= ===================================================================
Document                                Contents
======================================= ===================================================================
``blocks/agc_stage/notes.rst``          the forward-AGC IF stage: circuit, pins, benches, results, layout
``blocks/agc_couple/notes.rst``         the interstage network between two stages, its budget and bench
``doc/design_review.rst``               the review findings and how each was closed
``doc/primitives.rst``                  the size of every primitive, written by ``doc/primitives.py``
======================================= ===================================================================
