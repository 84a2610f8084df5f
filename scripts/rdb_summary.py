# ----------------------------------------------------------------------------------------------
# rdb_summary.py  prints the violations of a KLayout report database
# ----------------------------------------------------------------------------------------------
import sys

import klayout.rdb as rdb

database = rdb.ReportDatabase("")
database.load(sys.argv[1])
count = 0
for category in database.each_category():
    items = list(database.each_item_per_category(category.rdb_id()))
    if not items:
        continue
    count += len(items)
    print(f"{category.name()} {len(items)}  {category.description[:80]}")
    for item in items[:8]:
        for value in item.each_value():
            print(f"    {str(value)[:150]}")
print(f"{count} violations")
sys.exit(1 if count else 0)
