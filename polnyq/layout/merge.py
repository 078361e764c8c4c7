"""Merging per-cell GDS files into one library."""

import klayout.db as kdb


def merge(out_path, paths, top=None):
    merged = kdb.Layout()
    merged.dbu = 0.001
    for path in paths:
        part = kdb.Layout()
        part.read(str(path))
        for cell in part.top_cells():
            if merged.has_cell(cell.name):
                raise ValueError(f"{path}: cell {cell.name} is already in the merged library")
            target = merged.create_cell(cell.name)
            target.copy_tree(cell)
    if top:
        holder = merged.create_cell(top)
        for cell in list(merged.top_cells()):
            if cell.cell_index() != holder.cell_index():
                holder.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
    merged.write(str(out_path))
