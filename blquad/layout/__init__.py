"""Layout foundation: kit rules as data (tech.yaml), gdstk device generators (devices),
the kit DRC/LVS glue (verify) and the generators' test cells (testcells)."""
