"""Characterisation and views of the kr_hd cells.

Every figure comes from the project's own ngspice runs on Magic RC-extracted netlists
(``extract.py``), driven by ``engine.py``; ``liberty.py``, ``verilog.py`` and
``datasheet.py`` write the views; ``verify.py`` holds the checks the tests run.
Conditions are stated in ``docs/characterisation.md``.
"""
