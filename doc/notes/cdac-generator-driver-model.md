# CDAC plate drivers on the shared schematic writer

When the CDAC generator was moved onto cells/gen/sheet.py, the header (MHEAD) and the sixteen plate-driver pull-ups (MPDR, MPDS) first came out as pfet_01v8_hvt. The old writer gave a bare PMOS the svt model and kept hvt for logic gates only, while the new gate helpers default to hvt pull-ups, and the port copied that default. The netlist comparison against the committed schematic showed the model change on exactly those 17 devices. They are now placed with pfet_01v8 named explicitly, and the regenerated netlist of volcas_cdac is byte-identical to the one before the move.
