Design review: cases and how the design answers them
=====================================================

The plan (``architecture.md`` of the specification's owner) was reviewed before design work,
by reading it against the requirements and the kit's model files (R1 to R12); a second
reading of the plan found four more cases (S1 to S4). Each row names the failing case, its
severity, the fix as built in this landing (or the reason for none) and the run or test that
covers it, with the figure that run gave. Runs are ``signoff sim signoff/sumwell.toml BENCH
--corner C`` or the ``signoff run`` of this landing (the schematic, with junction areas and
estimated wire loads); FIGURES_NOTE

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 34 30

   * - id
     - failing case
     - severity
     - fix as built
     - covered by (figure)
REVIEW_ROWS
