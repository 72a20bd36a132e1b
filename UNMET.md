# Figures not yet met

The one list of figures not yet met: figure, limit, measured value. Only a test of a
figure listed here may be xfail (strict). No release while it has a row.

| figure | limit | measured | command that prints it |
|---|---|---|---|
