"""Liberty and LEF files"""

from anark.formats.liberty_reader import (
    Group,
    LibertyError,
    cell_pg_pins,
    header,
    kit_index,
    kit_table,
    parse_liberty,
    read_liberty,
)
from anark.formats.liberty_writer import check_with_tools, merge_libraries, write_cell_library
