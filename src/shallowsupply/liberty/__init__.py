from .library import CELL_LIMIT, split, subset
from .parser import Attr, Complex, Group, LibertyError, Quoted, parse, read_library
from .table import Table, lookup_template
from .writer import dumps, table_lines, write_library
