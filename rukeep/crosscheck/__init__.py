"""The independent check of the Liberty views (python -m rukeep.crosscheck).

It shares no code with the characteriser (rukeep/characterise/, rukeep/benches/simulate.py, liberty.py's
writer): its own decks (sim.py, bench.py), stimulus and measurements (measure.py, wave.py),
read through rukeep.libread / rukeep.expr / rukeep.library only.  compare.py turns the
Liberty text and the measured points into faults; report.py writes reports/crosscheck.md."""
