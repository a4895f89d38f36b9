import csv
import os
from pathlib import Path


def write_csv(path, note, columns, rows):
    """Write rows under a comment line and a header, through a spare file so that a reader never sees half a table."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_suffix(".tmp")
    with open(spare, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        writer.writerows(rows)
    os.replace(spare, path)
