Wire loads
==========

No analog cell is drawn on ASAP7, so a doubled wire load stands in for layout. Every local net of
the cells carries a capacitor of ``{cw}``, and every bench deck sets the estimated value of 0.15 fF
with its own ``.param cw=`` line. ``make wireload`` runs the specification's rows twice, once at the
estimated load and once at twice it, and prints how far each row's worst figure lies from its
limit in both runs.

The run
-------

``stofrac/wireload.py`` copies the work tree into ``build/wireload/tree``. The copy holds the tracked
files and the untracked files that git does not ignore, as they stand, so that new decks take part
before they are committed. In the copy every bench deck's ``.param cw=`` is set to twice the
estimated value, and the decks must agree on that value beforehand. ``make build`` then runs in the
copy. The command benches build their decks in Python, and take the wire load from
``STOFRAC_WIRE_LOAD``, which the script sets to the doubled value for the run in the copy.

Both runs are ``signoff run signoff/stofrac.toml --only spec``, side by side, each on half of the
machine's cores. The one at the estimated load runs in the project root with ``STOFRAC_WIRE_LOAD``
unset, as in CI. Only the spec check runs because the lock check reads ``../shared``, which the copy
has not got beside it.

=========  ============================  =========  ========================
run        folder                        wire load  root
=========  ============================  =========  ========================
estimated  ``build/wireload/estimated``  0.15 fF    the project
doubled    ``build/wireload/doubled``    0.3 fF     ``build/wireload/tree``
=========  ============================  =========  ========================

After both runs every deck that ran under each run's ``spec`` folder is read. A deck is a file with
an analysis or a ``.control`` block, and it must set ``cw`` and only to the value of its run. A deck
that did not fails the whole target, because its figures do not belong to the run.

The table
---------

The figures come from each run's ``spec/values.csv``. For every ``[[spec]]`` row of the
configuration and its limits file the table gives the limit, the worst figure of each run with the
corner or sample where it fell, the margin and the move of the margin. The margin is the distance
to the nearest limit in the row's unit, positive inside the limit. The worst figure is the one of
least margin, which for a two-sided row can lie on either side. The margin is also given as a
share of that limit, except where the limit is zero or the unit is logarithmic (dBc). The move is
the margin at the doubled load less the margin at the estimated load, so a negative move means
that the doubled load takes margin away. A row that has no figure in a run is printed as such.

The table does not judge pass or fail, which is the sign-off command's job. The target exits with
an error when a run left no ``values.csv``, when a value in it can't be read, or when the deck
check fails. The table is printed and written to ``build/wireload/table.md``, and its figures go
in the README's table of results with the commit of the run.

Running it
----------

.. code-block:: sh

   make wireload
   make wireload ESTIMATED=build/signoff/stofrac

The second form reads a finished run at the estimated load, for example the last sign-off run,
and only runs the doubled half, on all cores. The finished run is checked before the doubled one
starts. ``--jobs`` of ``python3 -m stofrac.wireload`` sets the cores of both runs together.

The whole target has not been timed. At the estimated load one half adds up to about 146
CPU-minutes (the CPU time table of the README), and its longest job is the loop bench at ss at
about 31 CPU-minutes. With both halves on eight cores the target should take 40 to 60 minutes,
and the doubled load can only lengthen the runs.
