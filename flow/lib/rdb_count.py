"""Count the items of a KLayout report database (lyrdb): prints JSON
{"count": N, "rules": {rule: n, ...}} in first-seen order of the rules.
Usage: python rdb_count.py file.lyrdb [more.lyrdb ...] (counts are summed)."""
import json
import sys

import klayout.rdb as rdb

rules = {}
total = 0
for path in sys.argv[1:]:
    db = rdb.ReportDatabase("")
    db.load(path)
    for item in db.each_item():
        name = db.category_by_id(item.category_id()).name()
        rules[name] = rules.get(name, 0) + 1
        total += 1
print(json.dumps({"count": total, "rules": rules}))
