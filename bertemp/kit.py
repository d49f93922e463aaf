# ----------------------------------------------------------------------------
# kit.py    Paths of the kit's standard cells
# ----------------------------------------------------------------------------

import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"

STDCELL_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"
STDCELL_VERILOG = [STDCELL / "verilog" / "sg13g2_udp.v", STDCELL / "verilog" / "sg13g2_stdcell.v"]

LIBERTY = {
    "typ":  STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": STDCELL / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": STDCELL / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
