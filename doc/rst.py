"""Pieces shared by the generators of the reference documents."""
import re
from pathlib import Path


def table(rows):
    """A list-table, the first row its header."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def printed(path):
    """The 'name = number' figures a bench or post script printed."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = ([-+0-9.eE]+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise ValueError(f"{path} prints no figure")
    return figures
