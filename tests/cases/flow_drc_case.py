"""Writes flow_drc_3.lyrdb, three DRC markers in the format of KLayout's report database."""

import sys

import klayout.db as db
import klayout.rdb as rdb

database = rdb.ReportDatabase("SKY130 DRC runset")
database.top_cell_name = "sar_ctrl"
cell = database.create_cell("sar_ctrl")
markers = {
    "m1.2": [db.DBox(10, 10, 10.1, 10.2)],
    "li.3": [db.DBox(20, 5, 20.1, 5.1), db.DBox(30, 5, 30.1, 5.1)],
    "m2.1": [],
}
for name, boxes in markers.items():
    category = database.create_category(name)
    for box in boxes:
        item = database.create_item(cell.rdb_id(), category.rdb_id())
        item.add_value(db.DPolygon(box))
database.save(sys.argv[1] if len(sys.argv) > 1 else "tests/cases/flow_drc_3.lyrdb")
