"""The NOR-type TCAM array: netlist, pattern files and the transistor-level write-then-search test."""
MAX_ROWS = 16
MAX_COLS = 16
