"""Liberty files: the writer of one file per use corner (writer.py), a reader of Liberty
groups (reader.py), and every entry type written checked against the independent reference
(entries.py). Reads the characterised cells and the shipped header (libheader.py); writes
the Liberty file and the entry gates."""
