"""Tables as pandas DataFrames: written to CSV the way Python's csv module writes them
(minimal quoting, CRLF line ends, floats to six significant digits, None as an empty cell)
and to Markdown as a pipe table, each cell as it stands."""
from __future__ import annotations

from pathlib import Path

import pandas as pd


def table(rows: list, columns: list[str] | None = None) -> pd.DataFrame:
    """Rows (dicts, or lists under columns) as a DataFrame that keeps every value as given:
    no conversion of a column's type, so None stays None and an int stays an int."""
    return pd.DataFrame(rows, columns=columns, dtype=object)


def _csv_cell(x):
    return f"{x:.6g}" if isinstance(x, float) else x


def write_csv(path: Path, frame: pd.DataFrame) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    frame.map(_csv_cell).to_csv(path, index=False, lineterminator="\r\n")
    return path


def markdown(frame: pd.DataFrame) -> list[str]:
    """A pipe table: the header, its rule and one line per row, each cell as str."""
    cols = [str(c) for c in frame.columns]
    return (["| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
            + ["| " + " | ".join(str(x) for x in row) + " |" for row in frame.itertuples(index=False)])
