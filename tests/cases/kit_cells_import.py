import importlib
from pathlib import Path

import ihp
import ihp.cells.stdcells  # flagged
import ihp.cells.stdcells as kit_cells  # flagged
from ihp.cells.stdcells import sg13g2_inv_1  # flagged
from ihp.cells import stdcells  # flagged
from ihp.cells import (
    stdcells as kit,  # flagged
)
from ihp import cells

module = importlib.import_module("ihp.cells.stdcells")  # flagged
inverter = __import__("ihp.cells.stdcells", fromlist=["sg13g2_inv_1"])  # flagged
buffer = cells.stdcells.sg13g2_buf_1()  # flagged
nand = ihp.cells.stdcells.sg13g2_nand2_1()  # flagged
kit_gds = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")  # flagged
# Cells are placed from SG13G2_STDCELL.GDS  # flagged
