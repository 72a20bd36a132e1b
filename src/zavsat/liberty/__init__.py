"""Liberty files: the shipped file's header (header.py), the writer of one file per use
corner (writer.py), a reader of Liberty groups (reader.py), and every entry type written
checked against the independent reference (entries.py). Reads the characterised cells and
the shipped header; writes the Liberty file and the entry gates."""
