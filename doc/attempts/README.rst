Recorded attempts
=================

Each file here records one attempt at a row of the specification that is still missed: what was
changed, what was run, the figure that it gave and why it missed. A row is shown out of reach only
after three such attempts, and it then stays in ``signoff/pending`` with its best figure. The files
are named after the row and the attempt's number.

Attempt 1 of a row that the first transistor loop already missed is written from that loop's
recorded figures (``doc/loop.rst`` and the block notes of the commit that landed it).
