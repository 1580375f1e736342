"""Hand-over views of the sized blocks (issue 7): xschem symbol and schematic generated from the design,
Verilog-A behavioural models fitted to the transistor benches (compiled by OpenVAF), and datasheets
generated from the sign-off records.

* :mod:`.xschem`   -- .sym / .sch from the design's device list, headless netlisting, device-by-device
  comparison with the block's CDL.
* :mod:`.vamodel`  -- the LNA model: fit from the transistor benches, Verilog-A text, OpenVAF, the
  same benches run on the model.
* :mod:`.datasheet` -- docs/datasheet/<block>.md and its PNGs from build/<block>/signoff_*.json.
"""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
VIEWS_DIR = ROOT / "views"
def build_views() -> Path:
    """<build>/views: netlists, OSDI, fits and model checks of `zest-sizer views` (see zest_sizer.paths)."""
    from ..paths import build_root
    return build_root() / "views"
