"""Everything zest-sizer knows about IHP SG13G2: paths, corners, supplies, devices.

No other module hard-codes a kit path, a corner name or a device name.
"""

from __future__ import annotations

import functools
import itertools
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from .errors import PdkError, ToolMissing

PDK_NAME = "ihp-sg13g2"

# Device names as the kit's models and PCells call them.
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RPPD = "rppd"
DEVICES = (NMOS, PMOS, RPPD)

# Kit limits used for snapping sizes.
L_MIN = 0.13e-6
W_FINGER_MIN = 0.15e-6
GRID = 5e-9

# Operating conditions of the receiver (ported from 1.8 V to 1.2 V).
VDD_NOM = 1.2
VDD_SET = (1.08, 1.2, 1.32)
TEMP_NOM = 27.0
TEMP_SET = (-40.0, 27.0, 85.0)

# Corner sections of the kit's libraries (checked against the files by kit_sections()).
MOS_CORNERS = ("mos_tt", "mos_ff", "mos_ss", "mos_fs", "mos_sf")
MOS_SIGNOFF = ("mos_ff", "mos_tt", "mos_ss")
MOS_INFO = ("mos_fs", "mos_sf")
RES_CORNERS = ("res_typ", "res_bcs", "res_wcs")
MOS_LIB = "cornerMOSlv.lib"
RES_LIB = "cornerRES.lib"


def cores() -> int:
    """CPUs this process may run on (taskset / cgroup affinity), not the machine's count."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return os.cpu_count() or 1


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise PdkError("PDK_ROOT is not set", fix=f"export PDK_ROOT=<folder holding {PDK_NAME}> (e.g. /opt/pdk)")
    path = Path(root) / PDK_NAME
    if not (path / "libs.tech" / "ngspice" / "models" / MOS_LIB).is_file():
        raise PdkError(f"{PDK_NAME} not found under PDK_ROOT={root}",
                       fix=f"install the IHP Open PDK so that $PDK_ROOT/{PDK_NAME}/libs.tech exists")
    return path


def models_dir() -> Path:
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def spiceinit_path() -> Path:
    path = pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise PdkError(f"kit .spiceinit missing: {path}", fix="reinstall the ngspice part of the IHP Open PDK")
    return path


def tool_env() -> dict[str, str]:
    """Environment for ngspice, KLayout, kpex and xschem: the kit's .spiceinit reads $PDK."""
    env = dict(os.environ)
    env["PDK"] = PDK_NAME
    env["PDK_ROOT"] = str(pdk_root().parent)
    env["KLAYOUT_PATH"] = str(pdk_root() / "libs.tech" / "klayout")
    return env


# ngspice 45 (built with OpenMP) evaluates devices on 2 threads per process unless told otherwise, whatever
# OMP_NUM_THREADS says.  The runner already runs one ngspice per core; two threads each then oversubscribe the
# cores and OpenMP's spin-waits eat the time: two burst transients side by side on 2 cores took 86 s against
# 2.2 s with one thread each (same results, bit for bit).  Every run folder's .spiceinit therefore adds this.
NGSPICE_THREADS_LINE = "set num_threads=1"


def stage_run_dir(run_dir: Path) -> Path:
    """Create a run folder with the kit's .spiceinit (so ngspice loads the OSDI models), plus one device thread
    per ngspice process (NGSPICE_THREADS_LINE)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    text = spiceinit_path().read_text()
    (run_dir / ".spiceinit").write_text(text.rstrip("\n") + "\n\n* zest-sizer: one device thread per ngspice process "
                                        "(the runner runs one process per core)\n" + NGSPICE_THREADS_LINE + "\n")
    return run_dir


_TOOL_HINTS = {
    "ngspice": "install ngspice 45 (apt-get install ngspice, or build it with OSDI support)",
    "klayout": "install KLayout 0.30 (apt-get install klayout)",
    "magic": "install Magic (apt-get install magic)",
    "openvaf": "install OpenVAF and put openvaf on PATH",
    "xschem": "install xschem (apt-get install xschem)",
}


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise ToolMissing(f"'{name}' is not on PATH", fix=_TOOL_HINTS.get(name, f"install {name}"))
    return path


@functools.lru_cache(maxsize=None)
def kit_sections(lib_file: str) -> frozenset[str]:
    """The .LIB section names a kit library file really has."""
    text = (models_dir() / lib_file).read_text(errors="replace")
    return frozenset(m.group(1).lower() for m in re.finditer(r"^\s*\.lib\s+(\S+)", text, re.I | re.M))


def check_corner_name(name: str) -> str:
    """Return the name if the kit has it (also as a _mismatch section), else raise."""
    lib = MOS_LIB if name.startswith("mos") else RES_LIB
    if name not in kit_sections(lib):
        have = ", ".join(sorted(kit_sections(lib)))
        raise PdkError(f"corner '{name}' is not a section of {lib}", fix=f"use one of: {have}")
    return name


@dataclass(frozen=True, order=True)
class Corner:
    """One PVT point. `mismatch` selects the kit's *_mismatch sections (Monte Carlo)."""

    mos: str = "mos_tt"
    res: str = "res_typ"
    vdd: float = VDD_NOM
    temp: float = TEMP_NOM
    mismatch: bool = False

    @property
    def name(self) -> str:
        mm = "_mm" if self.mismatch else ""
        return f"{self.mos[4:]}_{self.res[4:]}_{self.vdd:.2f}V_{self.temp:+.0f}C{mm}"

    def lib_lines(self) -> str:
        """The .lib lines that select this corner's models."""
        suffix = "_mismatch" if self.mismatch else ""
        mdir = models_dir()
        return (f".lib {mdir / MOS_LIB} {self.mos}{suffix}\n"
                f".lib {mdir / RES_LIB} {self.res}{suffix}\n")

    def validate(self) -> "Corner":
        check_corner_name(self.mos)
        check_corner_name(self.res)
        if not 0.5 <= self.vdd <= 1.5:
            raise PdkError(f"VDD {self.vdd} V is outside the lv devices' range", where=self.name,
                           fix="use 1.08..1.32 V for sg13_lv devices")
        if not -55 <= self.temp <= 150:
            raise PdkError(f"temperature {self.temp} C is outside the models' range", where=self.name)
        return self


TYPICAL = Corner()


def pvt_grid(mos=MOS_SIGNOFF, res=RES_CORNERS, vdd=VDD_SET, temp=TEMP_SET) -> list[Corner]:
    """The full sign-off grid: 3 x 3 x 3 x 3 = 81 corners by default."""
    return [Corner(m, r, v, t) for m, r, v, t in itertools.product(mos, res, vdd, temp)]


# The two extremes CI checks beside typical.
SLOW_HOT = Corner("mos_ss", "res_wcs", 1.08, 85.0)
FAST_COLD = Corner("mos_ff", "res_bcs", 1.32, -40.0)
# The short form of the sign-off that CI runs on every landing: typical and the two extremes.
CI_CORNERS = (TYPICAL, SLOW_HOT, FAST_COLD)


def _section_params(lib_file: str, section: str | None) -> dict[str, float]:
    """Numeric `.param name = value` lines of a kit library (of one .LIB section when given)."""
    text = (models_dir() / lib_file).read_text(errors="replace")
    if section is not None:
        m = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl", text, re.I | re.M | re.S)
        if not m:
            raise PdkError(f"section '{section}' not found in {lib_file}")
        text = m.group(1)
    out = {}
    for m in re.finditer(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.I | re.M):
        out[m.group(1).lower()] = float(m.group(2))
    return out


def rppd_sheet_resistance(res_corner: str = "res_typ") -> float:
    """rppd sheet resistance (ohm/sq) of a cornerRES section, read from the kit."""
    return _section_params(RES_LIB, check_corner_name(res_corner))["rsh_rppd"]


def mos_mismatch(device: str) -> dict[str, float]:
    """Pelgrom-style mismatch coefficients of the kit (per device, 1 sigma):
    'avt' in V*m (sigma(delvto) = avt / sqrt(W L)) and 'abeta' in m (relative mobility)."""
    params = _section_params("sg13g2_moslv_mismatch.lib", None)
    key = {NMOS: "sg13g2_lv_nmos", PMOS: "sg13g2_lv_pmos"}[device]
    # The kit writes sigma = coef / sqrt(W*L*1e12): coef is per um, so scale by 1e-6 to V*m.
    return {"avt": params[f"{key}_delvto_mm"] * 1e-6, "abeta": params[f"{key}_factuo_mm"] * 1e-6}


def cmim_density() -> float:
    """MIM capacitance per area (F/m2) at typical, read from the kit (cap_carea is in F/um2)."""
    return _section_params("cornerCAP.lib", "cap_typ")["cap_carea"] * 1e12
