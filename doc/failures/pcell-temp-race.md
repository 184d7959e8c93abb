# Two builds drawing at once removed each other's PCell file

- Seen: on 2026-12-27 a `make wake`, started on a second clone beside a CI run that was drawing its leaves,
  failed in `make gds` inside KLayout's Python, whose module file had gone; started again alone, it ran through.
- Cause: the kit's PCell library (sg13g2_pycell_lib) writes its preprocessed modules to a file of fixed name in
  `tempfile.gettempdir()`, so every build on the machine shares that path, and one build's clean-up removed the
  file the other was reading.
- Fix: layout/kit.py runs each PCell in KLayout's Python with TMPDIR set to a private temporary folder of its
  own, removed when the PCell is drawn. `make gds` from an empty PCell cache gave the same polygons and labels in
  every leaf as before. Two builds drawing at once were not run again after the fix.
