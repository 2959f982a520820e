"""Liberty views of the library: per-cell descriptions (``describe``), batched ngspice
characterisation on extracted netlists (``sim``, ``measure``, ``constraints``), the writer
(``writer``) and the driver (``run``: ``python -m sorouteloop.views.liberty``)."""
