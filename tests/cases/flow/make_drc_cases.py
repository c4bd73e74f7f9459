"""Writes the KLayout DRC report cases drc_*.lyrdb of tests/test_flow_report.py ($PYTHON_EXE, klayout module)."""
import pathlib

import klayout.db as db
import klayout.rdb as rdb

HERE = pathlib.Path(__file__).resolve().parent


def write(name, items, rules=("M2.S.1", "V1.M1.EN.1", "M1.W.1")):
    report = rdb.ReportDatabase("ASAP7 DRC runset")
    report.top_cell_name = "sabspread_logic"
    cell = report.create_cell("sabspread_logic")
    categories = {}
    for rule in rules:
        categories[rule] = report.create_category(rule)
        categories[rule].description = f"{rule} : rule text"
    for rule, count in items.items():
        for _ in range(count):
            item = report.create_item(cell.rdb_id(), categories[rule].rdb_id())
            item.add_value(db.DEdgePair(db.DEdge(0, 0, 0.1, 0), db.DEdge(0, 0.01, 0.1, 0.01)))
    report.save(str(HERE / name))


write("drc_clean.lyrdb", {})
write("drc_items.lyrdb", {"M2.S.1": 2, "V1.M1.EN.1": 1})

# a deck that stopped before its first check, and a report cut short
write("drc_no_categories.lyrdb", {}, rules=())
clean = (HERE / "drc_clean.lyrdb").read_text()
(HERE / "drc_truncated.lyrdb").write_text(clean[:len(clean) // 2])
